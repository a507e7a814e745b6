# CI time

CI runs `bash .ci/run`, which installs the packages and then runs `make test`. The table gives the measured wall time of each step of `make test` in a fresh clone, on a machine with 8 cores, once with all 8 cores and once held to 2 cores with `taskset -c 0,1`. The 2-core figures therefore come from the same processors and memory; a machine that has only 2 cores may differ. The package step is left out because its time depends on what the machine already holds (3.8 s in one run on this machine, where every package was already installed).

## Release R1, first issue (central cells)

| step | command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| C++ build and unit tests | `make unit` | 27.2 | 34.3 |
| cells, GDS and LEF | `make layouts` | 0.5 | 0.6 |
| extraction | `make extract` | 1.7 | 1.5 |
| whole sign-off run with two faults | `signoff run signoff/avdyn.toml` | 73.7 | 83.1 |
| total | | 103.1 | 119.5 |

Most of the sign-off run is the two faults (65 s on 8 cores, 66 s on 2 cores). The router fault configures and compiles a fresh CMake tree inside the copy that `signoff` makes, and each fault runs the drawn checks again. DRC and abutment take 8 s each on 8 cores and 14 to 17 s on 2 cores. The C++ build is bound by a few large translation units (Boost.JSON and Boost.Graph), so it gains little from more cores.

A second `make test` in the same clone took 40.2 s on 8 cores, because the faults then took 22 s. The fresh-clone figures above are the ones that CI sees.

## Release R1, generator repair

This issue added the stick source checks and their cases, the width sweep (123 layouts of the two cells), two long-strip routes (160 and 200 gates) and the test of the `signoff` make target. `make unit` now builds the generator first and then the tests, and runs them with `ctest -j`.

| step | command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| C++ build and unit tests | `make unit` | 65.7 | 110.5 |
| cells, GDS and LEF | `make layouts` | 0.7 | 0.8 |
| extraction | `make extract` | 2.7 | 3.1 |
| whole sign-off run with two faults | `signoff run signoff/avdyn.toml` | 108.8 | 165.0 |
| total | | 177.9 | 279.4 |

The longest unit tests are the router's (26.7 s, most of it the 160- and 200-gate strips), the template script (15.0 s) and the width sweep (13.6 s), all on 2 cores. The faults took 95 s on 8 cores and 118 s on 2 cores, and DRC with abutment 24 s and 79 s. The whole `bash .ci/run` on a fresh clone with 8 cores took 3 min 45 s, packages included.

The 60-minute limit still leaves ample room. Characterisation, the routed block and the DCO testbench add the largest steps in later issues.

## Release R1, characterisation of the central cells

This issue added `avdyn char` and `avdyn verilog`, their unit tests, the characteriser's failure runs and the second-method test of the tt Liberty. The sign-off run now also reads the Liberty and simulates the logic and the arcs at tt and ss. The steps were timed one by one in a fresh clone of commit 27d3c61 with the commands of the Makefile.

| step | command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| C++ build and unit tests | `make unit` | 87.3 | 136.7 |
| cells, GDS and LEF | `make layouts` | 0.7 | 0.8 |
| extraction | `signoff extract` | 2.1 | 2.2 |
| characterisation, 2 cells at 2 corners, 24 decks | `avdyn char` | 8.0 | 32.0 |
| Verilog models | `avdyn verilog` | 0.0 | 0.0 |
| tests of the built cells | `make built-tests` | 4.2 | 4.6 |
| whole sign-off run with two faults | `signoff run signoff/avdyn.toml` | 145.2 | 190.1 |
| total | | 247.5 | 366.4 |

Characterisation runs 24 ngspice processes: 16 delay tables of 49 points each, and one capacitance and one leakage deck for each cell and corner. They take 61 s of processor time in all, so the step scales with the number of cores. The liberty, logic and arcs checks of the sign-off run take about 10 s, and the faults 127 s on 8 cores and 144 s on 2. During part of the 2-core sign-off run, other work ran on the remaining six cores of the machine.

## Release R1, routed block

This issue added the block, which OpenROAD-flow-scripts synthesises, places and routes with `make block`, the block test and its cases, the routed check of the sign-off run and a third fault. The fault routes the block again inside the copy that `signoff` makes. The steps were timed one by one in a fresh clone of commit bc3d673 with the commands of the Makefile.

| step | command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| C++ build and unit tests | `make unit` | 73.0 | 149.0 |
| cells, GDS and LEF | `make layouts` | 0.7 | 0.7 |
| extraction | `signoff extract` | 1.9 | 2.3 |
| characterisation | `avdyn char` | 7.8 | 28.3 |
| Verilog models | `avdyn verilog` | 0.0 | 0.0 |
| tests of the built cells | `make built-tests` | 4.0 | 4.2 |
| block flow | `make block-flow` | 120.6 | 186.5 |
| block test | `make block-test` | 0.6 | 0.5 |
| whole sign-off run with three faults | `signoff run signoff/avdyn.toml` | 312.6 | 357.9 |
| total | | 521.2 | 729.4 |

The detailed router takes most of the block flow. The routed check of the sign-off run, DRC and LVS of the block's GDS, took 23 s on 8 cores and 62 s on 2. The faults took 288 s and 295 s, most of it the block flow in the copy, and they run beside the other checks. The 2-core run was made after the 8-core one, with the other six cores idle. The limit of 60 minutes leaves room for the DCO testbench and the larger blocks of later releases.


## Release R1, characteriser bound and static-mode sign-off

This issue bounded every characterisation transient by its count of time points, added a crawling netlist to the characteriser's failure runs and the bound's unit tests, and added a second whole sign-off run, `signoff run signoff/avdyn_static.toml`, which judges the DML gates in static mode alone. The steps were timed one by one in a fresh clone of commit 13d750b with the commands of the Makefile. The 2-core run was made after the 8-core one, with the other six cores idle.

| step | command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| C++ build and unit tests | `make unit` | 66.5 | 117.4 |
| cells, GDS and LEF | `make layouts` | 0.6 | 0.5 |
| extraction | `signoff extract` | 1.7 | 1.6 |
| characterisation | `avdyn char` | 7.4 | 20.3 |
| Verilog models | `avdyn verilog` | 0.0 | 0.0 |
| tests of the built cells | `make built-tests` | 3.8 | 2.8 |
| block flow | `make block-flow` | 111.8 | 159.8 |
| block test | `make block-test` | 0.5 | 0.6 |
| whole sign-off run with three faults | `signoff run signoff/avdyn.toml` | 275.7 | 288.3 |
| whole sign-off run in static mode | `signoff run signoff/avdyn_static.toml` | 25.5 | 44.6 |
| total | | 493.5 | 635.9 |

The crawling netlist reaches the bound of 100,000 time points in its first deck, and the characteriser's failure runs took 8.5 s on 8 cores and 8.4 s on 2. Characterisation took 7.4 s on 8 cores against 7.8 s in the previous table, and both Liberty files were rebuilt byte for byte. The static-mode run repeats the drawn checks and the routed check of the block, because `signoff` needs the layouts, the LEF and a routed block in every configuration of a cell library. Its logic and arcs checks took 11 and 12 s on 8 cores and 34 and 41 s on 2, beside the other checks. It has no faults, so it adds far less than the main run. The limit of 60 minutes still leaves room for the DCO testbench and the larger blocks of later releases.

## Release R1, footed and headed gates

This issue added avd_nor2af_1 and avd_nand2bh_1 to the library, to both `signoff` configurations and to the first two stages of the block, with the foot-contact fault. The LEF now carries antenna figures, and `make block-test` reads them back from the routed database. The steps were timed one by one in a fresh clone of commit 804d304 with the commands of the Makefile. The 2-core run was made after the 8-core one. Its characterisation step ran while another job used the other six cores, so it was timed again alone on the same two cores, which gave 70.3 s against 69.6 s. The table gives the first figure.

| step | command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| C++ build and unit tests | `make unit` | 55.2 | 115.1 |
| cells, GDS and LEF | `make layouts` | 0.5 | 0.5 |
| extraction | `signoff extract` | 1.7 | 1.7 |
| characterisation | `avdyn char` | 21.6 | 69.6 |
| Verilog models | `avdyn verilog` | 0.0 | 0.0 |
| tests of the built cells | `make built-tests` | 2.3 | 4.1 |
| block flow | `make block-flow` | 63.5 | 89.9 |
| block test | `make block-test` | 1.0 | 1.2 |
| whole sign-off run with four faults | `signoff run signoff/avdyn.toml` | 116.4 | 178.8 |
| whole sign-off run in static mode | `signoff run signoff/avdyn_static.toml` | 19.7 | 45.2 |
| total | | 281.9 | 506.1 |

Characterisation grew from 7.4 to 21.6 s on 8 cores and from 20.3 to 69.6 s on 2, because the library has twice the cells and the two new cells have CLK arcs with three side states each. The unit tests now include the antenna cases of the block test (about 13 s) and a width sweep of four cells. The main sign-off run and the block flow took less time than in the previous table, and the cause was not looked into. At 506 s on 2 cores, CI stays far below the limit of 60 minutes.

## Release R1, gates testbench and sizing study

This issue added the gates testbench, which the main `signoff` run simulates at tt and ss, its second-method check in `make built-tests`, the sizing study's helper tests and the zero-delay chain test of the Verilog models. It also narrowed the series networks of every cell to 0.15 um. The steps were timed one by one in a fresh clone of commit e069ad5 with the commands of the Makefile. The 2-core run was made after the 8-core one, with the other six cores idle.

| step | command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| C++ build and unit tests | `make unit` | 64.0 | 112.4 |
| cells, GDS and LEF | `make layouts` | 0.6 | 0.5 |
| extraction | `signoff extract` | 1.4 | 1.6 |
| characterisation | `avdyn char` | 22.4 | 65.9 |
| Verilog models | `avdyn verilog` | 0.0 | 0.0 |
| tests of the built cells | `make built-tests` | 28.8 | 25.5 |
| block flow | `make block-flow` | 61.5 | 63.4 |
| block test | `make block-test` | 1.1 | 1.0 |
| whole sign-off run with four faults and the gates testbench | `signoff run signoff/avdyn.toml` | 129.6 | 162.1 |
| whole sign-off run in static mode | `signoff run signoff/avdyn_static.toml` | 18.2 | 42.6 |
| total | | 327.6 | 475.0 |

The gates testbench took 44 s of the main run on 2 cores (its spec check), and its second-method check 23 s of the built-cell tests, because it runs the bench once more with `signoff sim`. The sizing study itself is not part of CI. It takes about 3 minutes on 6 jobs with the command in doc/sizing.md. At 475 s on 2 cores, CI stays far below the limit of 60 minutes.

## Release R1, poly jogs, pin shapes and double drives

This issue added poly jogs and a poly rule check to the expander, a pin cover to the LEF writer with its tests, and the cells avd_nor2a_2 and avd_nand2b_2, which also sit in the block. The steps were timed one by one in a fresh clone of commit 273ad25 with the commands of the Makefile. The 2-core run was made after the 8-core one, with the other six cores idle. During the 8-core characterisation step a unit test ran on one core beside it.

| step | command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| C++ build and unit tests | `make unit` | 60.3 | 118.8 |
| cells, GDS and LEF | `make layouts` | 0.6 | 0.7 |
| extraction | `signoff extract` | 1.3 | 2.5 |
| characterisation | `avdyn char` | 27.9 | 92.0 |
| Verilog models | `avdyn verilog` | 0.0 | 0.0 |
| tests of the built cells | `make built-tests` | 26.5 | 30.2 |
| block flow | `make block-flow` | 57.8 | 72.4 |
| block test | `make block-test` | 1.0 | 1.0 |
| whole sign-off run with four faults and the gates testbench | `signoff run signoff/avdyn.toml` | 120.7 | 188.6 |
| whole sign-off run in static mode | `signoff run signoff/avdyn_static.toml` | 17.6 | 50.8 |
| total | | 313.7 | 557.0 |

Characterisation grew from 65.9 to 92.0 s on 2 cores with the two _2 cells, and the sign-off runs grew with their drawn and model checks. At 557 s on 2 cores, CI stays far below the limit of 60 minutes.

## Release R2 start, double-height template, tap and fill

This issue added the double-height template, the generator's cells without strips, and the cells avd_tapdh_1, avd_filldh_1, avd_filldh_2 and avd_filldh_4, which `signoff` judges with the gates. The steps were timed one by one in a fresh clone of commit 27b484b with the commands of the Makefile. The 2-core run was made after the 8-core one, with the other six cores idle. In both runs the same steps took longer than in the previous table without a change that explains it: the C++ build and unit tests took 78.7 s on 8 cores against 60.3 s, and the block flow, whose inputs only gained four LEF macros, 77.7 s against 57.8 s. The machine was slower during these runs, so the growth of each step is not all due to this change.

| step | command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| C++ build and unit tests | `make unit` | 78.7 | 179.5 |
| cells, GDS and LEF | `make layouts` | 0.9 | 0.9 |
| extraction | `signoff extract` | 2.0 | 3.1 |
| characterisation | `avdyn char` | 31.9 | 113.9 |
| Verilog models | `avdyn verilog` | 0.0 | 0.0 |
| tests of the built cells | `make built-tests` | 35.9 | 39.7 |
| block flow | `make block-flow` | 77.7 | 90.0 |
| block test | `make block-test` | 1.3 | 1.4 |
| whole sign-off run with four faults and the gates testbench | `signoff run signoff/avdyn.toml` | 212.0 | 260.5 |
| whole sign-off run in static mode | `signoff run signoff/avdyn_static.toml` | 24.9 | 63.7 |
| total | | 465.3 | 752.7 |

At 753 s on 2 cores, CI stays far below the limit of 60 minutes.

## Release R2, DCO slice

This issue added avd_dcoseg8, the generator's double-height cells with devices, the router's Via1 and Metal2, their unit tests, the slice testbench with its second method, and the slice's checks in both sign-off runs. The steps were timed one by one in fresh clones with the commands of the Makefile: the 8-core column on commit 96d207d and the 2-core column on commit f1f2150, which holds the same cells and views and two more router tests. The 2-core run was made after the 8-core one. While it ran, a second task used up to two of the other six cores.

| step | command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| C++ build and unit tests | `make unit` | 198.8 | 356.0 |
| cells, GDS and LEF | `make layouts` | 128.9 | 114.5 |
| extraction | `signoff extract` | 2.4 | 5.1 |
| characterisation | `avdyn char` | 188.3 | 513.8 |
| Verilog models | `avdyn verilog` | 0.0 | 0.0 |
| tests of the built cells | `ctest -L built` | 73.1 | 53.3 |
| block flow | `make block-flow` | 108.8 | 75.2 |
| block test | `make block-test` | 1.4 | 1.0 |
| whole sign-off run with four faults and the gates testbench | `signoff run signoff/avdyn.toml` | 349.1 | 340.7 |
| whole sign-off run in static mode | `signoff run signoff/avdyn_static.toml` | 54.1 | 71.5 |
| total | | 1104.9 | 1531.1 |

The slice sets most of the growth. Its layout is routed on one core in about 2 minutes, and the unit tests route it once more (the pins test, 129 s on 8 cores and 148 s on 2). The two faults that build the layouts again route it in the copy as well. Its 24 characterisation decks take about 12 minutes of processor time, because the slow edge of eight stages needs the long settling window, so characterisation grew from 114 to 514 s on 2 cores. The tests of the built cells were timed as `ctest -L built` alone, because `make built-tests` run on its own routes the cells again, which `make test` does only once. At about 26 minutes on 2 cores, CI stays within the limit of 60 minutes.

## Release R2, pins from the built cells and faults of one cell

This issue replaced the pins unit test of every committed cell, which routed every stick source again, with a check of the GDS and LEF that `make layouts` writes (scripts/pin_check.py, run by `make built-tests`). It also made the two faults that changed layouts lay out only the cells that show them, with `make cells CELLS_ONLY=...`. The foot contact fault lays out avd_nor2af_1. The router fault configures and compiles the generator in a fresh CMake tree as before and then lays out avd_nor2a_1. Under that patch each of the six single-height cells has M1.b errors in the kit's DRC, so one cell is enough. The slice keeps its clean layout in the copy.

The changed steps were timed one by one on 2 cores with `taskset -c 0,1`, on a machine with 8 cores where other jobs used some of the other six. The earlier figures come from commit 6d9a423 with the same build folder, and the later ones from this issue's commits.

| step | command | before (s) | after (s) |
|---|---|---|---|
| pins of every committed cell | `ctest -R pins`, then `ctest -R pin_check_built` | 106.9 | 0.4 |
| cases of the pin check | `ctest -R pin_check_cases` | | 8.5 |
| build step of foot_contact_removed | `make -o tool layouts`, then `make -o tool cells CELLS_ONLY=avd_nor2af_1` | 102.6 | 0.1 |
| build step of router_m1b_short | `rm -rf build/cmake && make layouts`, then `... make cells CELLS_ONLY=avd_nor2a_1` | 152.2 | 52.9 |
| faults check | `signoff run signoff/avdyn.toml --only faults` | 230 | 144 |

The router fault's build step is now the compilation of the generator alone. The faults check is now bound by the block flow of clk_net_dont_touch_removed, which runs beside the others. A whole `make test` was not timed in this issue.

## Release R2, pin access and the slices in the block

This issue put each pin's own Via1 and Metal2 into its LEF port, gave the single-pad pins of avd_dcoseg8 a via landing with a way out, and placed two slices and two taps in the block, whose test now reads the route logs as well. The pins of the built cells are checked from their GDS and LEF after `make layouts`, so the unit tests route no cell, and each fault lays out only the one cell that it changes (`make cells`). The steps were timed one by one in fresh clones with the commands of the Makefile: the 8-core column on commit a6033e2 and the 2-core column on commit d9658c5, held to 2 cores with `taskset -c 0,1` and `JOBS=2`. The 2-core run was made after the 8-core one, with the other six cores idle. Commit d9658c5 differs from a6033e2 only in two recorded cases of the slice's second method, which failed in the 8-core run's unit step and pass in the 2-core run.

| step | command | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| C++ build and unit tests | `make unit` | 84.0 | 179.7 |
| cells, GDS and LEF | `make layouts` | 104.4 | 108.3 |
| extraction | `signoff extract` | 1.4 | 3.3 |
| characterisation | `avdyn char` | 114.7 | 382.1 |
| Verilog models | `avdyn verilog` | 0.0 | 0.0 |
| tests of the built cells | `ctest -L built` | 24.7 | 49.1 |
| block flow | `make block-flow` | 83.3 | 81.7 |
| block test | `make block-test` | 1.5 | 1.7 |
| whole sign-off run with four faults and the gates testbench | `signoff run signoff/avdyn.toml` | 126.9 | 169.3 |
| whole sign-off run in static mode | `signoff run signoff/avdyn_static.toml` | 28.3 | 66.3 |
| total | | 569.2 | 1041.5 |

The unit tests dropped from 356 s to 180 s on 2 cores, because the pins test no longer routes every cell. The faults no longer route the slice in the copy that `signoff` makes: the router fault compiles the tool and lays out avd_nor2a_1 alone, and the foot contact fault lays out avd_nor2af_1 alone. The block with the slices took 82 s on 2 cores. The slice is still routed once, in `make layouts`, in about 100 s on one core. Characterisation took 382 s on 2 cores against 514 s in the previous table, and the cause was not looked into. At about 17 minutes on 2 cores, CI stays within the limit of 60 minutes.

## Release R2, the DCO control cells

This issue added avd_dcoctl, avd_dcoclk4 and avd_dcomode, their own Liberty and Verilog, a testbench for each, and the control tests. A whole CI run (`CI=true HOME=$(mktemp -d) bash .ci/run` in a fresh clone of commit dae14bc, held to 6 cores with `taskset -c 0-5`) passed in 1407 s. The new steps were timed one by one on commit dae14bc with the other work of the machine on other cores: the layouts on one core (`taskset -c 6`), because `avdyn layout` routes one cell at a time, and the rest on 2 cores (`taskset -c 6,7`).

| step | command | time (s) |
|---|---|---|
| avd_dcoctl, routed in the first pass | `avdyn layout cells/avd_dcoctl.stick`, one core | 96.8 |
| avd_dcoclk4 | `avdyn layout cells/avd_dcoclk4.stick`, one core | 10.5 |
| avd_dcomode, 30 failed rounds, then routed in the second pass with lengthened landings | `avdyn layout cells/avd_dcomode.stick`, one core | 379.1 |
| characterisation of the control cells, tt and ss | `avdyn char --jobs 1 --library avdyn_dco`, one core | 61.6 |
| the control testbenches, checked and compared by a second method | `ctest -R "^control_check$\|^control_second_method$"`, 2 cores | 158.1 |
| whole sign-off run, with the three cells in every drawn check | `signoff run signoff/avdyn.toml`, 2 cores | 273.5 |

Added to the 2-core table of the pin access issue (1041.5 s), the new layouts (486.4 s), characterisation (61.6 s, one core), control tests (158.1 s) and the longer sign-off run (104.2 s more than its 169.3 s) give about 1852 s, or 31 minutes, within the limit of 60 minutes. avd_dcomode's layout is the largest single step, because the router spends 30 rounds before it lengthens the short landings that the cell needs.
