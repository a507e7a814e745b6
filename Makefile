# Avdyn build

CELLS := avd_nor2a_1 avd_nand2b_1
JOBS ?= $(shell nproc)
SIGNOFF ?= signoff

BUILD := build
AVDYN := $(BUILD)/cmake/bin/avdyn
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
STICKS := $(CELLS:%=cells/%.stick)

# Corners of the specification: name, process, supply, temperature and the kit's Liberty of the same corner
CORNERS := tt,tt,1.2,25,sg13g2_stdcell_typ_1p20V_25C ss,ss,1.08,125,sg13g2_stdcell_slow_1p08V_125C
VIEWS := avdyn_tt.lib avdyn_ss.lib avdyn.v

.PHONY: all layouts extract char verilog tool unit built-tests views test signoff template python clean

all: layouts extract char verilog

# Build the generator alone
tool:
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/cmake --target avdyn -j $(JOBS)

# Generate every cell's GDS and LEF, and the library LEF
layouts: tool
	$(AVDYN) layout --out $(BUILD) --library-lef $(BUILD)/lef/avdyn.lef $(STICKS)

# Extract the netlists that characterisation simulates
extract: layouts
	$(SIGNOFF) extract signoff/avdyn.toml $(CELLS)

# Characterise the extracted netlists at every corner, one ngspice process per table
char: extract
	rm -rf $(BUILD)/char
	$(AVDYN) char --jobs $(JOBS) $(CORNERS:%=--corner %) --out $(BUILD)/views $(STICKS)

# Verilog models whose delays come from the tt Liberty
verilog: char
	$(AVDYN) verilog --liberty $(BUILD)/views/avdyn_tt.lib --out $(BUILD)/views/avdyn.v $(STICKS)

# Refuse to go on without the KLayout Python
python:
	@test -n "$(PYTHON_EXE)" || { echo "make: PYTHON_EXE is not set; set it to a Python that imports klayout (see README)" >&2; exit 1; }

# Measure the kit's template again; the committed file must not change
template: python
	$(PYTHON_EXE) scripts/measure_template.py --out $(BUILD)/sg13g2_template.json
	cmp $(BUILD)/sg13g2_template.json tech/sg13g2_template.json

# Build the tests with the generator and run those that need no built cell
unit: tool python
	cmake --build $(BUILD)/cmake -j $(JOBS)
	cd $(BUILD)/cmake && ctest --output-on-failure -j $(JOBS) -LE built

# Tests that simulate the extracted netlists
built-tests: extract
	cd $(BUILD)/cmake && ctest --output-on-failure -L built

# Copy the rebuilt views over the committed ones
views: layouts verilog
	cp $(BUILD)/lef/avdyn.lef views/avdyn.lef
	cp $(VIEWS:%=$(BUILD)/views/%) views/

# Unit tests, the build, the tests of built cells, a whole sign-off run and the open list
test: unit all built-tests
	@$(MAKE) --no-print-directory signoff

# Print the open list whatever the sign-off run says, then pass its status on
signoff:
	@status=0; $(SIGNOFF) run signoff/avdyn.toml || status=$$?; \
	echo "Open items (signoff/pending):"; \
	grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'; \
	exit $$status

clean:
	rm -rf $(BUILD)
