# Avdyn build

CELLS := avd_nor2a_1 avd_nand2b_1
JOBS ?= $(shell nproc)
SIGNOFF ?= signoff

BUILD := build
AVDYN := $(BUILD)/cmake/bin/avdyn
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)

.PHONY: all layouts extract tool unit views test signoff template python clean

all: layouts extract

# Build the generator alone
tool:
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/cmake --target avdyn -j $(JOBS)

# Generate every cell's GDS and LEF, and the library LEF
layouts: tool
	$(AVDYN) layout --out $(BUILD) --library-lef $(BUILD)/lef/avdyn.lef $(CELLS:%=cells/%.stick)

# Extract the netlists that characterisation simulates
extract: layouts
	$(SIGNOFF) extract signoff/avdyn.toml $(CELLS)

# Refuse to go on without the KLayout Python
python:
	@test -n "$(PYTHON_EXE)" || { echo "make: PYTHON_EXE is not set; set it to a Python that imports klayout (see README)" >&2; exit 1; }

# Measure the kit's template again; the committed file must not change
template: python
	$(PYTHON_EXE) scripts/measure_template.py --out $(BUILD)/sg13g2_template.json
	cmp $(BUILD)/sg13g2_template.json tech/sg13g2_template.json

# Build the tests with the generator and run them
unit: tool python
	cmake --build $(BUILD)/cmake -j $(JOBS)
	cd $(BUILD)/cmake && ctest --output-on-failure -j $(JOBS)

# Copy the rebuilt views over the committed ones
views: layouts
	cp $(BUILD)/lef/avdyn.lef views/avdyn.lef

# Unit tests, the build, a whole sign-off run and the open list
test: unit all
	@$(MAKE) --no-print-directory signoff

# Print the open list whatever the sign-off run says, then pass its status on
signoff:
	@status=0; $(SIGNOFF) run signoff/avdyn.toml || status=$$?; \
	echo "Open items (signoff/pending):"; \
	grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'; \
	exit $$status

clean:
	rm -rf $(BUILD)
