# Avdyn

Avdyn is a small standard-cell library of Dual Mode Logic (DML) gates for the IHP SG13G2 process. A DML gate is a static CMOS gate with one extra clocked transistor, so it works as an ordinary static gate while its clock is held and as a fast dynamic gate while the clock runs (see "Multimode Dual Mode Logic for run-time PVT compensation (brief)", Section II). The cells are generated from a symbolic stick source by the project's own C++ tool `avdyn` and checked against the PDK's DRC and LVS. The PDK is read from `$PDK_ROOT/ihp-sg13g2`. This release contains six gates, avd_nor2a_1 (Type-A unfooted NOR2), avd_nand2b_1 (Type-B unheaded NAND2), avd_nor2af_1 (Type-A footed NOR2), avd_nand2bh_1 (Type-B headed NAND2), and avd_nor2a_2 and avd_nand2b_2 at twice the drive, and the double-height cells avd_dcoseg8 (one clock segment of the oscillator, eight DML stages), avd_tapdh_1 (tap) and avd_filldh_1, _2 and _4 (fill). Their pins, legal inputs and device sizes are given in the datasheet under doc/.

## Requirements

You need the following tools on your PATH or in the variables named here:

- `signoff`, the project's sign-off tool
- cmake 3.16 or later and g++ with C++17
- Boost 1.74 or later with the Graph and Polygon headers
- KLayout, and a Python interpreter that imports its `klayout` module, named by `PYTHON_EXE`
- Magic and netgen, which `signoff` runs for extraction and LVS
- ngspice
- OpenROAD-flow-scripts in `$FLOW_HOME` with its ihp-sg13g2 platform, and the Yosys and OpenROAD that it runs, for the routed block

Set `PDK_ROOT` so that `$PDK_ROOT/ihp-sg13g2` is the PDK. `PYTHON_EXE` has no default. Without it, `make unit`, `make test` and `make template` stop at once with "PYTHON_EXE is not set; set it to a Python that imports klayout".

The specification's limits in signoff/avdyn.limits.toml and signoff/avdyn_static.limits.toml are locked copies of the project's shared lock folder, which lies beside the repository in ../shared/lock. `signoff run` compares the copies with it and fails its `lock` check if they differ, and `signoff lock` shows the difference. Copy a changed lock in with `rsync -rl --exclude pending ../shared/lock/ .` and never edit the copies.

## Building and testing

Run `make` to build the generator, the GDS and LEF of every cell under build/, the extracted netlists, the Liberty at the tt and ss corners, the Verilog models (build/views) and the routed block (build/block). Characterisation runs one ngspice process per table, as many at once as the machine has cores (`make JOBS=N` sets another count). It is described in doc/characterisation.md.

The block in block/ is placed and routed by OpenROAD-flow-scripts with `make block`, which writes build/block/6_final.odb and build/block/6_final.gds. `make block-test` checks that the route logs give every pin an access point and report no violation after detailed routing, that the synthesised and routed netlists hold the Avdyn instances that the RTL names, and that no buffer inserted by the flow drives a CLK pin. It then reads build/block/6_final.odb with `openroad -python` and checks that every signal pin of every Avdyn instance carries the antenna figures of build/lef/avdyn.lef (the gate area of an input, the diffusion area of an output). doc/integration.md gives the lines that you add to your own design to use Avdyn.

Run `make test` to run the unit tests, the build, the tests of the built cells (`make built-tests`), the block test and two whole `signoff` runs, followed by the pending list. The first run, `signoff run signoff/avdyn.toml`, judges the library as it is used, with the DML gates in dynamic mode. It also runs the gates testbench (benches/gates.sp) at tt and ss, which compares a chain of the DML gates with a chain of the PDK's gates (see the datasheet). The second, `signoff run signoff/avdyn_static.toml`, judges the same gates in static mode alone, with CLK held at its static level, so that both edges of every data arc and the internal energy are simulated again (see doc/characterisation.md). The second runs even when the first fails. The list is printed whether `signoff` passes or not. When a run fails, you see its report with each failed item, then the pending list, and `make test` exits with the status of the first run that failed.

Only a last line of `SIGNOFF PASS` from `signoff` means the library is signed off, in each of the two runs. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending with its reason, so read that list before you rely on a cell.

The tests of the built cells check the pins in the GDS and LEF of every cell and simulate the extracted netlists. The pin check, scripts/pin_check.py, runs under `PYTHON_EXE` on build/gds/CELL.gds and build/lef/CELL.lef. It traces each pin's net from its labels through Metal1, Via1 and Metal2, and it fails unless the following hold:

- the PORT of each pin covers exactly its own net on all three layers, and OBS covers exactly the metal of the nets that no label names
- no rectangle of the LEF is narrower than M1_a, V1_a or Mn_a of the kit's rule table
- a Via1 pad of V1_a + 2 x V1_c1 by V1_a + 2 x V1_c (0.29 x 0.21 um), centred at each signal pin's label, lies inside the pin's Metal1 and is at least M1_b (0.18 um) from all other Metal1

A pad that misses fails unless signoff/pending lists it as `plan:pins:CELL:PIN`, and a listed pad that passes fails until its row is removed.

To rebuild only the generator and the layouts, run `make layouts`. To lay out a few cells, run `make cells CELLS_ONLY="avd_nor2a_1 avd_nor2af_1"`, which writes their GDS and LEF and leaves the library LEF alone. The faults of signoff/avdyn.toml do this, so that the copy that `signoff` makes routes only the cells that a fault changes. The generator is build/cmake/bin/avdyn, and it finds its cell template in build/cmake/share/avdyn. `cmake --install build/cmake --prefix DIR` installs both, after which the tool runs from any folder. After a change that moves the layouts or the figures, run `make views` to copy the rebuilt library LEF, Liberty and Verilog over views/avdyn.lef, views/avdyn_tt.lib, views/avdyn_ss.lib, views/avdyn.v and the DCO control cells' views/avdyn_dco_*, because `signoff` compares the committed views with the ones it has just built.

The stick source format and the checks that the generator makes on it are described in doc/stick.md.

## Repository

| folder | contents |
|---|---|
| src/ | the C++ generator `avdyn` |
| cells/ | stick source and CDL schematic of each cell |
| tech/ | the cell template measured from the PDK |
| views/ | committed LEF, Liberty, Verilog, and the SDC lines and track script for users |
| block/ | RTL, SDC and flow configuration of the routed block |
| scripts/ | KLayout Python and Tcl scripts |
| signoff/ | the `signoff` configuration, the locked limits and the pending list |
| benches/ | the testbenches that `signoff` runs for the specification, and their scripts |
| tests/ | unit tests, test inputs (cases), files from elsewhere (fixtures) and fault patches (faults) |
| doc/ | user guide, datasheet and design review record |
