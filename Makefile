# Avdyn build

CELLS := avd_nor2a_1 avd_nand2b_1
JOBS ?= $(shell nproc)
PYTHON_EXE ?= python3
SIGNOFF ?= signoff

BUILD := build
AVDYN := $(BUILD)/cmake/avdyn
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)

.PHONY: all layouts extract tool unit views test template clean

all: layouts extract

# Build the generator
tool:
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/cmake -j $(JOBS)

# Generate every cell's GDS and LEF, and the library LEF
layouts: tool
	$(AVDYN) layout --out $(BUILD) --library-lef $(BUILD)/lef/avdyn.lef $(CELLS:%=cells/%.stick)

# Extract the netlists that characterisation simulates
extract: layouts
	$(SIGNOFF) extract signoff/avdyn.toml $(CELLS)

# Measure the kit's template again; the committed file must not change
template:
	$(PYTHON_EXE) scripts/measure_template.py --out $(BUILD)/sg13g2_template.json
	cmp $(BUILD)/sg13g2_template.json tech/sg13g2_template.json

unit: tool
	cd $(BUILD)/cmake && ctest --output-on-failure

# Copy the rebuilt views over the committed ones
views: layouts
	cp $(BUILD)/lef/avdyn.lef views/avdyn.lef

# Unit tests, the build, a whole sign-off run and the open list
test: unit all
	$(SIGNOFF) run signoff/avdyn.toml
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

clean:
	rm -rf $(BUILD)
