# Characterisation

The Liberty views views/avdyn_tt.lib and views/avdyn_ss.lib are written by `avdyn char` from the project's own ngspice runs on the netlists that `signoff extract` writes to build/extracted. The Verilog models in views/avdyn.v are written by `avdyn verilog` from the stick sources and the tt Liberty. The DCO control cells, which a testbench judges, go into a library of their own, views/avdyn_dco_tt.lib, views/avdyn_dco_ss.lib and views/avdyn_dco.v, because the static-mode sign-off configuration reads the gates' Liberty and must find no cell in it that it cannot judge. `make` runs both, and `make views` copies the results over the committed files. `signoff` compares the committed views with the rebuilt ones.

## Running it

```
avdyn char --corner tt,tt,1.2,25,sg13g2_stdcell_typ_1p20V_25C \
           --corner ss,ss,1.08,125,sg13g2_stdcell_slow_1p08V_125C \
           --out build/views cells/avd_nor2a_1.stick cells/avd_nand2b_1.stick \
           cells/avd_nor2af_1.stick cells/avd_nand2bh_1.stick cells/avd_nor2a_2.stick cells/avd_nand2b_2.stick
avdyn verilog --liberty build/views/avdyn_tt.lib --out build/views/avdyn.v cells/avd_nor2a_1.stick \
              cells/avd_nand2b_1.stick cells/avd_nor2af_1.stick cells/avd_nand2bh_1.stick \
              cells/avd_nor2a_2.stick cells/avd_nand2b_2.stick
```

Each corner gives its name, the model section of cornerMOSlv.lib (mos_tt, mos_ss), the supply in volts, the temperature in degrees Celsius and the PDK's Liberty of the same corner. The corners are those of the specification. `avdyn char` stops if the PDK's Liberty was written for another supply or temperature.

| option | default | meaning |
|---|---|---|
| `--netlists DIR` | build/extracted | extracted netlists, one CELL.spice each |
| `--lef DIR` | build/lef | cell LEF, whose SIZE gives the Liberty area |
| `--work DIR` | build/char | one folder for each deck |
| `--out DIR` | build/views | written Liberty, LIBRARY_CORNER.lib |
| `--library NAME` | avdyn | library name, the start of the file name and of the Liberty library's name |
| `--jobs N` | number of cores | ngspice processes at once |
| `--ngspice PATH` | ngspice | the simulator |

Every deck is written to its own folder, build/char/CORNER/CELL/NAME/, with deck.sp, a .spiceinit that loads the PDK's OSDI modules, ngspice.log (standard output) and ngspice.err. Each deck runs as one ngspice process with one thread (`set num_threads=1`). A delay deck loops over the 49 points of its table with `alterparam` and `reset`. Nothing is written to the output folder unless every deck has run and every result has been read.

Every transient is bounded by a count. ngspice stops it after 100,000 accepted time points (`stop after`), and the deck then prints the run and the bound and quits, so that `avdyn char` fails with the deck's name and the bound instead of waiting on a netlist that crawls on tiny time steps without a time-step error. The longest transient of the library takes 582 points (avd_nand2bh_1, CLK rising in 18.6 ps into 300 fF at tt, with A low and B high), counted by running every deck of commit 273ad25 again with the length of `time` printed after each transient. The decks of avd_dcoseg8, run on its schematic with its eight-stage window, take up to 821 points (EN rising in 2.5074 ns into 300 fF at tt, with IN and CLK high), counted the same way. The operating points of the leakage deck have no time points, so the bound does not reach them.

## What is measured

The slew and load indices and every threshold are those of the PDK's Liberty of the same corner: 7 slews from 18.6 ps to 2.5074 ns, 7 loads from 1 fF to 300 fF, delays from 50 % to 50 %, and slews from 20 % to 80 % with `slew_derate_from_library` at 1. The input is a straight ramp whose full swing takes the slew divided by 0.6.

| figure | Liberty | how it is measured |
|---|---|---|
| delay and output slew | `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` | a transient from the input's first edge until the output has settled (2 ns for each stage of the cell, plus 300 kOhm times the load); the output must end within 1 % of its rail |
| internal energy | `rise_power`, `fall_power` in pJ | energy drawn from VDD over the same window, less the leakage of the two states over that window, less C V^2 of the load when the output rises |
| input capacitance | `rise_capacitance`, `fall_capacitance` and their ranges, in pF | the charge that the input's source delivers on a rising edge (returns on a falling one) at the second slew of the grid into the least load, divided by VDD, over every legal side state; `capacitance` is the mean of the two |
| leakage | `leakage_power` per state, `cell_leakage_power` as their mean, in pW | an operating point in each legal state, with the power of the supply and of each input held high |

In each leakage state the output must settle within 10 % of the rail that the function gives. This is the characteriser's own check of the static logic in every legal state.

A cell whose inputs reach the output through several stages in a row gives their number with `stages` in its stick source (doc/stick.md), and a source without it counts one. Each stage adds the 2 ns that a single gate gets at the least load to the window of every delay and capacitance run, so the window of a chain is set by its count and no cell gets a time limit of its own. avd_dcoseg8 counts eight. Its slow static edge crosses all eight stages on their minimum-width networks, about 1.2 ns at tt and 2.2 ns at ss at fanout 1, and with a one-stage window OUT ends at 1.03 V instead of 1.08 V at ss, so `avdyn char` stops at the first point of the IN rising table.

## Arcs

Arcs are enumerated from the cell's function and its legal expression. An input edge gives an arc where it moves the output and the states before and after the edge are both legal. Its `when` names the side inputs. Where several side states give the same arc, each is simulated, and at each table point the slowest one is written with its own slew and energy.

The unfooted and unheaded gates therefore have arcs from A and B only, and no CLK arc. Their legal states hold every data input at the idle level while the gate pre-charges, so no legal CLK edge moves Y, and every CLK edge that would move Y starts or ends in the fight state. In avd_nor2a_1, CLK rising with A high starts in it and CLK falling with A high ends in it. In that state Y sits at 0.19 V at tt and 0.17 V at ss, so when CLK rises Y never crosses 50 % on its way down. In avd_nand2b_1 the fight level is 0.36 V at both corners, above the 20 % slew threshold of a rising Y. Timing tools see CLK of these cells as an input with capacitance and no arc. Note that an alternating chain still passes through the fight state briefly at every pre-charge, because each stage starts to pre-charge while its input still holds the evaluated level. avd_nor2af_1 and avd_nand2bh_1 have no fight state, so every state is legal and they get both CLK arcs from the same rule, with the data inputs that hold the evaluating network on as side states (`A|B` for the NOR, `!A|!B` for the NAND, written out state by state).

avd_dcoseg8 has no legal expression either, because its first stage is headed and every later stage takes its input from inside the cell. IN and EN give arcs on both edges, each with the other data input and CLK high (`EN&CLK`, `IN&CLK`). The falling edge is the evaluating one through all eight stages, and the rising edge is the slow static one. CLK gives both arcs in the three side states in which IN & EN is low (`!IN&!EN|!IN&EN|IN&!EN`). CLK rising starts an evaluation, which waits for the slice's own clock inverter before the headed stage opens, and CLK falling pre-charges OUT through the last stage's own pre-charge pMOS. Every state is legal, so the leakage is the mean over all eight, and the input capacitance of CLK includes the clock inverter.

## Cells judged by a testbench

A cell with a `bench` statement (see doc/stick.md) has no function, so `avdyn char` enumerates no arcs for it and runs no delay table. It runs one capacitance deck and one leakage deck, and its Liberty cell contains the following:

| item | Liberty | how it is measured |
|---|---|---|
| comment | `/* Judged by testbench NAME, ... */` | the name from the stick source |
| area | `area` | SIZE of the cell's LEF |
| leakage | `leakage_power` in two states, `cell_leakage_power` as their mean | an operating point with every input low and one with every input high |
| output pins | `direction : output` alone | not measured |
| input pins | the capacitance attributes of the other cells and `max_transition` | charge over swing as for the other cells, with every other input held low and then held high |

No side state can be chosen from a function, and all of them would take 2^(n-1) runs for each of n inputs, so the two extremes are used. Their range is written as the capacitance range. There is no `function`, `timing`, `internal_power`, `min_capacitance` or `max_capacitance`. OpenSTA and Yosys read the cell as a black box with pins, and its timing is left to its testbench. Every output must settle within 10 % of one rail or the other in both leakage states. A level in between shows that the operating point has stopped on a fight or on the balance point of a latch, and `avdyn char` stops there. An inout signal pin is refused, because no deck drives or loads it.

`avdyn verilog` writes a module with the cell's signal ports in the order of the stick source, each declared as input, output or inout, and no behaviour. The first line inside the module says that the testbench judges the cell and that it has no logic model. The writer refuses such a cell if the Liberty has no cell of its name, or if that cell has a function or a timing group.

## Verilog models

Each model assigns the function to the output where the legal expression holds and X elsewhere. Its specify block has one path for each Liberty timing group, with the group's `when` as its condition and the tt `cell_rise` and `cell_fall` entries at the middle slew and load index (0.3294 ns, 64.8 fF) as its delays, copied as the Liberty writes them. A cell judged by a testbench gets its ports alone (see above).

## Checks

`signoff` judges the views in two configurations, and `make test` runs both whole.

| configuration | how the gates are declared | what the arcs check simulates |
|---|---|---|
| signoff/avdyn.toml | with their `legal` and `precharge` expressions, so that the logic check runs them in dynamic mode | the evaluating edge of each data arc (Y falling in the Type-A cells, Y rising in the Type-B cells), both CLK arcs of avd_nor2af_1 and avd_nand2bh_1, the input capacitances and the leakage |
| signoff/avdyn_static.toml | in static mode alone, with CLK held at its static level by `legal` and no `precharge`, under the locked static-mode specification (kit and corners) | both edges of every data arc, the internal energy, the data input capacitances and the leakage |

With `precharge` set, `signoff` lets the data inputs move only in the evaluating direction, so the main configuration neither applies the other static-mode edge nor measures the energy there, and its notes say so. The static configuration covers both at tt and ss. It does not toggle CLK, and its notes list the CLK capacitance as not simulated, which the main configuration covers.

tests/char/second_method.py compares the characteriser with a second simulation of its own. It simulates one point of the avd_nor2a_1 A-to-Y rising arc with a separate deck and reads the waveform itself (delay, slew and internal energy), and it takes the capacitance of pin A from small-signal AC over the input's swing. Run on the views of commit e069ad5, its figures agreed with the Liberty within 0.2 %.

The characteriser's unit tests (tests/unit/test_char.cpp) and tests/char/run_failures.sh cover the arc enumeration, the slowest side state in either order, a slew just past the index range, a PDK Liberty of another corner, garbled, repeated and missing result lines, a deck that does not converge, a netlist that crawls until it reaches the time point bound, a transient one point under the bound and one at it, a missing netlist and a missing ngspice. tests/unit/test_verilog.cpp checks every specify delay of the committed models against the committed tt Liberty.

tests/bench/run.sh checks a cell judged by a testbench, two inverters with outputs Y and Z (tests/cases/bench/avd_bench_case.stick). It lays the cell out and checks the direction of every PIN of its LEF. The `built` test bench_cell_views then characterises it at tt from its schematic in tests/cases/bench/netlists, in about a second, and checks that only the capacitance and leakage decks ran. It reads the Liberty in OpenSTA and Yosys, where a warning fails, checks that every input has capacitance and that the cell has no logic model, and compiles its Verilog module with Icarus Verilog. The failing cases give it a missing source, a garbled `bench` line, a LEF with Z as an input, a Liberty with a function on Y, a truncated Liberty, a missing netlist and a netlist without Z.
