# Sizing study

A DML gate is sized so that the network that evaluates carries the drive and the network that does not evaluate stays narrow. The narrow network adds little capacitance to Y and to the inputs, so the evaluating edge is fast and costs little energy, while the other edge is slow. The clocked device must restore Y within the pre-charge phase, and its width loads both Y and CLK. When the study was run (commit 7cb136e), in avd_nor2a_1 the pull-down (MN0, MN1) is 0.74 um, the series pull-up (MP0, MP1) 0.30 um and the pre-charge pMOS (MP2) 0.74 um. In avd_nand2b_1 the pull-up (MP0, MP1) is 1.12 um, the series pull-down (MN0, MN1) 0.30 um and the pre-discharge nMOS (MN2) 0.74 um. The foot of avd_nor2af_1 is 0.96 um and the header of avd_nand2bh_1 1.24 um, the widest single device of the ndiff and the pdiff strip.

The study asks whether these widths give the best trade-off between the dynamic stage delay, the pre-charge time and the energy at tt and ss. It sweeps one width at a time around the committed sizing on schematics and compares each chain with the same chain built from sg13g2_nand2_1 and sg13g2_nor2_1.

## Running the study

```
python3 scripts/sizing_study.py --jobs 6 --out OUT
```

You need `PDK_ROOT`, ngspice and a Python 3 with NumPy. The script prints one markdown table for each cell and corner and a table of whole chains, and writes the same figures to OUT/sizing.csv and OUT/chains.csv. The 74 runs take about 3 minutes on 6 jobs.

| option | default | meaning |
|---|---|---|
| `--out DIR` | required | folder for the two CSV files |
| `--work DIR` | OUT/runs | one folder for each run |
| `--jobs N` | number of cores | ngspice processes at once |
| `--corners LIST` | tt,ss | corners to run |
| `--ngspice PATH` | ngspice | the simulator |

Each run folder holds deck.sp, a .spiceinit that loads the kit's OSDI modules, ngspice.log, ngspice.err and the waveform chain.txt. Every run is one ngspice process with one thread. The transient is bounded at 400,000 time points. If any run fails, every failure is listed and no table or CSV file is written. The schematic subcircuits are written by the script in the form of cells/*.cdl, and the kit's two cells are read from its sg13g2_stdcell.cdl at run time. The measurement helpers are tested by `ctest -R sizing_helpers`, which `make unit` runs.

| corner | models | supply (V) | temperature (C) |
|---|---|---|---|
| tt | mos_tt | 1.2 | 25 |
| ss | mos_ss | 1.08 | 125 |

## Chain and figures

The chain has six stages that alternate a Type-B NAND (stages 1, 3 and 5) and a Type-A NOR (stages 2, 4 and 6). Every B input is tied to its non-controlling level, high on the NAND and low on the NOR. Stage 1 is driven by a ramp of 0.1 ns from rail to rail. The figures are taken on stage 3 (NAND) and stage 4 (NOR), so that each input edge comes from a real gate and each output drives the next stage. Both measured stages have their own supply and their own CLK source, and A is fed through a 0 V source so that the charge into it can be integrated. A sweep of one cell changes all its stages, and the other cell keeps its committed widths.

In static mode CLK is held at the evaluating level (high on the NOR, low on the NAND). The chain input falls, which sends the evaluating edge down the chain, and it rises one phase later, which sends the other edge. After a third static edge the chain pre-charges for 1 ns, with both clocks moving in 0.1 ns, and the input falls 0.2 ns after the evaluation phase begins. A phase lasts 3 ns at tt and 5 ns at ss, and every measured output must have settled within 5 % of its rail at the end of its window.

| figure | definition |
|---|---|
| s_f | static stage delay from 50 % of A to 50 % of Y on the evaluating edge (Y rises in the NAND, Y falls in the NOR) |
| s_w | the same on the other edge |
| dynamic | stage delay of the evaluating edge after pre-charge |
| pair s_f, pair s_w | mean of the NAND and the NOR stage, so that the load that a cell puts on its neighbour is counted |
| pre-charge | from 50 % of CLK to Y within 10 % of its idle rail, the worse of the two stages (the stage is named in brackets) |
| A | charge into A on the rising edge less the charge on the falling edge, halved and divided by VDD |
| static | supply energy per stage and static transition, the mean of both edges and both stages |
| cycle | supply energy per stage over one pre-charge and evaluation, plus VDD times the charge that the CLK source delivers while CLK is high, mean of both stages |
| leakage | mean power of every source over the legal states of a lone cell, as in the Liberty |

The charge into CLK is counted at VDD because a CLK driver draws it from its supply, while the ideal source in the deck returns it on the falling edge.

The models give sg13_lv_nmos and sg13_lv_pmos a `wmin` of 0.15 um, which is also the kit's minimum Activ width (Act.a). The script reads it from sg13g2_moslv_mod.lib and starts the sweep of the network that does not evaluate there. The committed 0.30 um is the height of a contacted node (Cnt_a + 2 Cnt_c). The kit uses 0.30 um devices only in sg13g2_tiehi, sg13g2_tielo and sg13g2_sighold, and none narrower.

## Results

The tables below were printed by `python3 scripts/sizing_study.py --jobs 6 --out OUT` on commit 7cb136e, and the run took 183 s on an 8-core machine. A star marks the committed width. The kit row gives the same stage of the kit chain, which has no CLK.

The dynamic delay equals s_f within 0.1 ps in every row, because after a full pre-charge the clocked device is off and the evaluating network sees the same load as in static mode. The NOR stage is the slower to pre-charge in every row. The leakage of the committed cells (72.5 pW for avd_nor2a_1 and 86.7 pW for avd_nand2b_1 at tt) is within 4 % of the Liberty figures, which come from the extracted netlists.

### avd_nor2a_1 at tt (1.2 V, 25 C)

| device | width (um) | s_f (ps) | s_w (ps) | s_w/s_f | dynamic (ps) | pair s_f (ps) | pair s_w (ps) | pre-charge (ps) | A (fF) | static (fJ) | cycle (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| MN0, MN1 pull-down | 0.48 | 29.9 | 132.2 | 4.42 | 29.9 | 29.1 | 121.3 | 81.3 (NOR) | 1.59 | 3.79 | 12.32 | 57.2 |
| MN0, MN1 pull-down | 0.60 | 27.3 | 139.7 | 5.12 | 27.3 | 27.2 | 127.5 | 84.8 (NOR) | 1.86 | 3.98 | 12.99 | 64.2 |
| MN0, MN1 pull-down | 0.74 * | 25.4 | 148.4 | 5.85 | 25.4 | 25.9 | 134.7 | 88.7 (NOR) | 2.17 | 4.20 | 13.75 | 72.5 |
| MN0, MN1 pull-down | 0.86 | 24.3 | 155.8 | 6.42 | 24.3 | 25.3 | 140.9 | 92.1 (NOR) | 2.44 | 4.39 | 14.38 | 79.9 |
| MN0, MN1 pull-down | 0.96 | 23.6 | 161.9 | 6.86 | 23.6 | 24.9 | 146.0 | 94.7 (NOR) | 2.67 | 4.55 | 14.89 | 86.1 |
| MP2 pre-charge | 0.30 | 24.4 | 141.5 | 5.80 | 24.4 | 25.2 | 129.7 | 129.8 (NOR) | 2.17 | 4.09 | 14.29 | 56.5 |
| MP2 pre-charge | 0.50 | 24.8 | 144.7 | 5.82 | 24.8 | 25.6 | 132.0 | 104.5 (NOR) | 2.17 | 4.14 | 13.74 | 64.8 |
| MP2 pre-charge | 0.74 * | 25.4 | 148.4 | 5.85 | 25.4 | 25.9 | 134.7 | 88.7 (NOR) | 2.17 | 4.20 | 13.75 | 72.5 |
| MP2 pre-charge | 1.00 | 25.9 | 152.5 | 5.88 | 25.9 | 26.3 | 137.7 | 79.1 (NOR) | 2.17 | 4.27 | 14.05 | 80.1 |
| MP2 pre-charge | 1.24 | 26.4 | 156.2 | 5.91 | 26.5 | 26.7 | 140.4 | 73.3 (NOR) | 2.17 | 4.33 | 14.44 | 86.8 |
| MP0, MP1 series pull-up | 0.15 | 23.7 | 167.3 | 7.05 | 23.7 | 24.6 | 148.4 | 86.9 (NOR) | 1.91 | 3.95 | 13.22 | 63.6 |
| MP0, MP1 series pull-up | 0.22 | 24.5 | 175.6 | 7.18 | 24.5 | 25.2 | 153.2 | 88.3 (NOR) | 2.03 | 4.07 | 13.48 | 67.8 |
| MP0, MP1 series pull-up | 0.30 * | 25.4 | 148.4 | 5.85 | 25.4 | 25.9 | 134.7 | 88.7 (NOR) | 2.17 | 4.20 | 13.75 | 72.5 |
| MP0, MP1 series pull-up | 0.45 | 27.1 | 116.5 | 4.30 | 27.1 | 27.3 | 113.0 | 89.3 (NOR) | 2.44 | 4.45 | 14.25 | 79.7 |
| MP0, MP1 series pull-up | 0.60 | 28.8 | 100.1 | 3.48 | 28.8 | 28.7 | 102.0 | 89.9 (NOR) | 2.70 | 4.71 | 14.76 | 86.0 |
| MN2 foot (avd_nor2af_1) | 0.48 | 42.3 | 150.7 | 3.56 | 42.3 | 39.2 | 135.7 | 86.2 (NOR) | 2.17 | 4.20 | 14.01 | 58.0 |
| MN2 foot (avd_nor2af_1) | 0.60 | 38.4 | 150.2 | 3.92 | 38.4 | 36.2 | 135.5 | 86.5 (NOR) | 2.17 | 4.20 | 14.21 | 61.7 |
| MN2 foot (avd_nor2af_1) | 0.74 | 35.5 | 149.9 | 4.22 | 35.5 | 34.0 | 135.3 | 86.8 (NOR) | 2.17 | 4.20 | 14.44 | 66.2 |
| MN2 foot (avd_nor2af_1) | 0.86 | 33.9 | 149.6 | 4.42 | 33.9 | 32.7 | 135.2 | 87.0 (NOR) | 2.17 | 4.20 | 14.64 | 70.2 |
| MN2 foot (avd_nor2af_1) | 0.96 * | 32.9 | 149.5 | 4.55 | 32.9 | 31.9 | 135.2 | 87.2 (NOR) | 2.17 | 4.20 | 14.80 | 73.5 |
| sg13g2_nor2_1 |  | 34.3 | 62.8 | 1.83 |  | 32.8 | 57.2 |  | 3.61 | 5.52 |  | 79.0 |

### avd_nand2b_1 at tt (1.2 V, 25 C)

| device | width (um) | s_f (ps) | s_w (ps) | s_w/s_f | dynamic (ps) | pair s_f (ps) | pair s_w (ps) | pre-charge (ps) | A (fF) | static (fJ) | cycle (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| MP0, MP1 pull-up | 0.60 | 34.5 | 100.1 | 2.90 | 34.5 | 31.4 | 112.7 | 77.0 (NOR) | 1.74 | 3.52 | 11.15 | 60.5 |
| MP0, MP1 pull-up | 0.74 | 31.1 | 105.8 | 3.41 | 31.1 | 29.0 | 118.7 | 80.2 (NOR) | 2.00 | 3.71 | 11.86 | 67.9 |
| MP0, MP1 pull-up | 0.90 | 28.6 | 112.2 | 3.93 | 28.6 | 27.3 | 125.5 | 83.8 (NOR) | 2.30 | 3.91 | 12.66 | 75.9 |
| MP0, MP1 pull-up | 1.12 * | 26.5 | 121.1 | 4.57 | 26.5 | 25.9 | 134.7 | 88.7 (NOR) | 2.71 | 4.20 | 13.75 | 86.7 |
| MP0, MP1 pull-up | 1.24 | 25.7 | 125.9 | 4.89 | 25.7 | 25.5 | 139.8 | 91.4 (NOR) | 2.94 | 4.36 | 14.33 | 92.4 |
| MN2 pre-discharge | 0.30 | 25.2 | 116.2 | 4.62 | 25.2 | 24.9 | 131.3 | 110.0 (NOR) | 2.71 | 4.06 | 13.49 | 75.1 |
| MN2 pre-discharge | 0.50 | 25.8 | 118.4 | 4.60 | 25.8 | 25.4 | 132.9 | 96.9 (NOR) | 2.71 | 4.12 | 13.35 | 80.1 |
| MN2 pre-discharge | 0.74 * | 26.5 | 121.1 | 4.57 | 26.5 | 25.9 | 134.7 | 88.7 (NOR) | 2.71 | 4.20 | 13.75 | 86.7 |
| MN2 pre-discharge | 0.86 | 26.8 | 122.4 | 4.56 | 26.8 | 26.2 | 135.7 | 86.3 (NOR) | 2.71 | 4.24 | 14.03 | 90.2 |
| MN2 pre-discharge | 0.96 | 27.1 | 123.4 | 4.55 | 27.1 | 26.4 | 136.4 | 84.6 (NOR) | 2.71 | 4.27 | 14.28 | 93.2 |
| MN0, MN1 series pull-down | 0.15 | 24.4 | 122.3 | 5.01 | 24.4 | 24.3 | 135.1 | 85.7 (NOR) | 2.40 | 3.91 | 13.10 | 80.6 |
| MN0, MN1 series pull-down | 0.22 | 25.4 | 131.6 | 5.18 | 25.4 | 25.0 | 141.3 | 87.2 (NOR) | 2.55 | 4.05 | 13.43 | 83.0 |
| MN0, MN1 series pull-down | 0.30 * | 26.5 | 121.1 | 4.57 | 26.5 | 25.9 | 134.7 | 88.7 (NOR) | 2.71 | 4.20 | 13.75 | 86.7 |
| MN0, MN1 series pull-down | 0.45 | 28.6 | 104.8 | 3.67 | 28.6 | 27.6 | 125.6 | 91.6 (NOR) | 3.02 | 4.49 | 14.33 | 94.4 |
| MN0, MN1 series pull-down | 0.60 | 30.6 | 95.2 | 3.11 | 30.6 | 29.3 | 121.3 | 94.5 (NOR) | 3.33 | 4.77 | 14.90 | 102.5 |
| MP2 header (avd_nand2bh_1) | 0.74 | 53.5 | 123.7 | 2.31 | 53.5 | 46.0 | 135.3 | 83.6 (NOR) | 2.71 | 4.20 | 13.15 | 72.8 |
| MP2 header (avd_nand2bh_1) | 0.90 | 48.8 | 123.3 | 2.53 | 48.8 | 42.7 | 135.2 | 83.9 (NOR) | 2.71 | 4.20 | 13.39 | 76.7 |
| MP2 header (avd_nand2bh_1) | 1.00 | 46.6 | 123.1 | 2.64 | 46.6 | 41.1 | 135.2 | 84.1 (NOR) | 2.71 | 4.20 | 13.54 | 79.1 |
| MP2 header (avd_nand2bh_1) | 1.12 | 44.5 | 122.9 | 2.76 | 44.5 | 39.6 | 135.1 | 84.3 (NOR) | 2.71 | 4.20 | 13.72 | 81.9 |
| MP2 header (avd_nand2bh_1) | 1.24 * | 42.8 | 122.7 | 2.87 | 42.8 | 38.3 | 135.1 | 84.4 (NOR) | 2.71 | 4.20 | 13.90 | 84.7 |
| sg13g2_nand2_1 |  | 31.3 | 51.5 | 1.64 |  | 32.8 | 57.2 |  | 3.75 | 5.52 |  | 77.4 |

### avd_nor2a_1 at ss (1.08 V, 125 C)

| device | width (um) | s_f (ps) | s_w (ps) | s_w/s_f | dynamic (ps) | pair s_f (ps) | pair s_w (ps) | pre-charge (ps) | A (fF) | static (fJ) | cycle (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| MN0, MN1 pull-down | 0.48 | 48.9 | 219.3 | 4.49 | 48.9 | 47.3 | 204.9 | 108.3 (NOR) | 1.51 | 3.06 | 9.35 | 308.5 |
| MN0, MN1 pull-down | 0.60 | 44.4 | 232.0 | 5.23 | 44.4 | 44.0 | 215.5 | 113.6 (NOR) | 1.76 | 3.21 | 9.86 | 329.3 |
| MN0, MN1 pull-down | 0.74 * | 41.0 | 246.7 | 6.01 | 41.1 | 41.7 | 227.7 | 119.6 (NOR) | 2.06 | 3.39 | 10.45 | 355.4 |
| MN0, MN1 pull-down | 0.86 | 39.2 | 259.2 | 6.61 | 39.2 | 40.5 | 238.2 | 124.7 (NOR) | 2.32 | 3.54 | 10.94 | 379.0 |
| MN0, MN1 pull-down | 0.96 | 38.1 | 269.5 | 7.08 | 38.1 | 39.9 | 246.9 | 128.9 (NOR) | 2.53 | 3.66 | 11.35 | 399.6 |
| MP2 pre-charge | 0.30 | 39.4 | 234.9 | 5.96 | 39.4 | 40.5 | 218.8 | 187.6 (NOR) | 2.06 | 3.29 | 11.12 | 231.9 |
| MP2 pre-charge | 0.50 | 40.1 | 240.3 | 5.98 | 40.2 | 41.0 | 222.9 | 144.6 (NOR) | 2.06 | 3.33 | 10.53 | 290.9 |
| MP2 pre-charge | 0.74 * | 41.0 | 246.7 | 6.01 | 41.1 | 41.7 | 227.7 | 119.6 (NOR) | 2.06 | 3.39 | 10.45 | 355.4 |
| MP2 pre-charge | 1.00 | 42.0 | 253.6 | 6.04 | 42.1 | 42.4 | 233.0 | 104.9 (NOR) | 2.06 | 3.45 | 10.64 | 421.9 |
| MP2 pre-charge | 1.24 | 42.9 | 260.1 | 6.07 | 43.0 | 43.1 | 237.8 | 96.2 (NOR) | 2.06 | 3.50 | 10.93 | 481.6 |
| MP0, MP1 series pull-up | 0.15 | 38.4 | 315.4 | 8.21 | 38.5 | 39.5 | 276.5 | 117.2 (NOR) | 1.81 | 3.18 | 10.04 | 312.6 |
| MP0, MP1 series pull-up | 0.22 | 39.6 | 300.8 | 7.60 | 39.7 | 40.5 | 265.4 | 118.8 (NOR) | 1.93 | 3.28 | 10.23 | 331.7 |
| MP0, MP1 series pull-up | 0.30 * | 41.0 | 246.7 | 6.01 | 41.1 | 41.7 | 227.7 | 119.6 (NOR) | 2.06 | 3.39 | 10.45 | 355.4 |
| MP0, MP1 series pull-up | 0.45 | 43.8 | 191.7 | 4.38 | 43.8 | 43.9 | 189.1 | 120.7 (NOR) | 2.31 | 3.59 | 10.85 | 397.2 |
| MP0, MP1 series pull-up | 0.60 | 46.5 | 165.2 | 3.55 | 46.5 | 46.1 | 170.7 | 121.9 (NOR) | 2.56 | 3.79 | 11.25 | 436.6 |
| MN2 foot (avd_nor2af_1) | 0.48 | 68.7 | 249.9 | 3.64 | 68.7 | 64.0 | 229.1 | 118.8 (NOR) | 2.06 | 3.39 | 10.90 | 221.3 |
| MN2 foot (avd_nor2af_1) | 0.60 | 62.0 | 249.2 | 4.02 | 62.1 | 58.8 | 228.8 | 119.3 (NOR) | 2.06 | 3.39 | 11.07 | 230.8 |
| MN2 foot (avd_nor2af_1) | 0.74 | 57.3 | 248.7 | 4.34 | 57.3 | 55.0 | 228.6 | 119.8 (NOR) | 2.06 | 3.39 | 11.25 | 242.5 |
| MN2 foot (avd_nor2af_1) | 0.86 | 54.6 | 248.4 | 4.55 | 54.6 | 52.8 | 228.5 | 120.2 (NOR) | 2.06 | 3.39 | 11.41 | 253.1 |
| MN2 foot (avd_nor2af_1) | 0.96 * | 52.9 | 248.2 | 4.69 | 53.0 | 51.4 | 228.4 | 120.5 (NOR) | 2.06 | 3.39 | 11.53 | 262.2 |
| sg13g2_nor2_1 |  | 55.1 | 100.7 | 1.83 |  | 52.4 | 91.5 |  | 3.42 | 4.41 |  | 405.9 |

### avd_nand2b_1 at ss (1.08 V, 125 C)

| device | width (um) | s_f (ps) | s_w (ps) | s_w/s_f | dynamic (ps) | pair s_f (ps) | pair s_w (ps) | pre-charge (ps) | A (fF) | static (fJ) | cycle (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| MP0, MP1 pull-up | 0.60 | 54.8 | 172.8 | 3.15 | 54.8 | 50.3 | 191.2 | 102.8 (NOR) | 1.65 | 2.84 | 8.50 | 296.6 |
| MP0, MP1 pull-up | 0.74 | 49.3 | 182.6 | 3.70 | 49.3 | 46.5 | 201.1 | 107.3 (NOR) | 1.89 | 2.99 | 9.03 | 346.5 |
| MP0, MP1 pull-up | 0.90 | 45.5 | 193.7 | 4.26 | 45.5 | 43.8 | 212.3 | 112.4 (NOR) | 2.18 | 3.16 | 9.63 | 401.9 |
| MP0, MP1 pull-up | 1.12 * | 42.4 | 208.8 | 4.93 | 42.4 | 41.7 | 227.7 | 119.6 (NOR) | 2.57 | 3.39 | 10.45 | 476.4 |
| MP0, MP1 pull-up | 1.24 | 41.3 | 217.0 | 5.26 | 41.3 | 41.0 | 236.1 | 123.5 (NOR) | 2.78 | 3.51 | 10.89 | 516.4 |
| MN2 pre-discharge | 0.30 | 40.2 | 200.3 | 4.98 | 40.2 | 40.0 | 221.5 | 155.0 (NOR) | 2.57 | 3.27 | 10.45 | 422.1 |
| MN2 pre-discharge | 0.50 | 41.2 | 204.2 | 4.96 | 41.2 | 40.8 | 224.3 | 132.7 (NOR) | 2.57 | 3.32 | 10.20 | 444.4 |
| MN2 pre-discharge | 0.74 * | 42.4 | 208.8 | 4.93 | 42.4 | 41.7 | 227.7 | 119.6 (NOR) | 2.57 | 3.39 | 10.45 | 476.4 |
| MN2 pre-discharge | 0.86 | 42.9 | 211.1 | 4.92 | 43.0 | 42.2 | 229.4 | 115.9 (NOR) | 2.57 | 3.42 | 10.66 | 493.8 |
| MN2 pre-discharge | 0.96 | 43.4 | 213.0 | 4.90 | 43.5 | 42.5 | 230.8 | 113.5 (NOR) | 2.57 | 3.45 | 10.85 | 508.9 |
| MN0, MN1 series pull-down | 0.15 | 39.2 | 216.1 | 5.52 | 39.2 | 39.1 | 231.7 | 115.1 (NOR) | 2.28 | 3.16 | 9.95 | 470.3 |
| MN0, MN1 series pull-down | 0.22 | 40.7 | 230.2 | 5.66 | 40.7 | 40.3 | 241.8 | 117.2 (NOR) | 2.41 | 3.26 | 10.19 | 471.2 |
| MN0, MN1 series pull-down | 0.30 * | 42.4 | 208.8 | 4.93 | 42.4 | 41.7 | 227.7 | 119.6 (NOR) | 2.57 | 3.39 | 10.45 | 476.4 |
| MN0, MN1 series pull-down | 0.45 | 45.6 | 178.6 | 3.92 | 45.6 | 44.3 | 209.7 | 123.9 (NOR) | 2.87 | 3.62 | 10.91 | 488.8 |
| MN0, MN1 series pull-down | 0.60 | 48.9 | 161.7 | 3.31 | 48.9 | 46.9 | 201.5 | 128.2 (NOR) | 3.16 | 3.84 | 11.38 | 503.1 |
| MP2 header (avd_nand2bh_1) | 0.74 | 84.6 | 212.4 | 2.51 | 84.6 | 73.9 | 228.7 | 115.2 (NOR) | 2.57 | 3.39 | 10.37 | 496.7 |
| MP2 header (avd_nand2bh_1) | 0.90 | 77.2 | 211.8 | 2.75 | 77.2 | 68.4 | 228.5 | 115.7 (NOR) | 2.57 | 3.39 | 10.57 | 520.2 |
| MP2 header (avd_nand2bh_1) | 1.00 | 73.7 | 211.5 | 2.87 | 73.8 | 65.9 | 228.4 | 115.9 (NOR) | 2.57 | 3.39 | 10.68 | 534.6 |
| MP2 header (avd_nand2bh_1) | 1.12 | 70.4 | 211.3 | 3.00 | 70.4 | 63.4 | 228.4 | 116.2 (NOR) | 2.57 | 3.39 | 10.82 | 551.6 |
| MP2 header (avd_nand2bh_1) | 1.24 * | 67.7 | 211.0 | 3.12 | 67.8 | 61.4 | 228.3 | 116.5 (NOR) | 2.57 | 3.39 | 10.96 | 568.4 |
| sg13g2_nand2_1 |  | 49.7 | 82.2 | 1.65 |  | 52.4 | 91.5 |  | 3.56 | 4.41 |  | 313.1 |

### Chains against the kit chain

| corner | chain | pair s_f (ps) | pair s_w (ps) | pre-charge (ps) | static (fJ) | cycle (fJ) | leakage (pW) | dynamic / kit | static / kit | cycle / kit | leakage / kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | committed widths | 25.9 | 134.7 | 88.7 | 4.20 | 13.75 | 79.6 | 0.790 | 0.761 | 1.246 | 1.018 |
| tt | series networks at 0.15 um | 22.9 | 146.8 | 83.9 | 3.67 | 12.57 | 72.1 | 0.698 | 0.665 | 1.139 | 0.922 |
| tt | kit cells | 32.8 | 57.2 |  | 5.52 |  | 78.2 |  | 1.000 |  | 1.000 |
| ss | committed widths | 41.7 | 227.7 | 119.6 | 3.39 | 10.45 | 415.9 | 0.797 | 0.768 | 1.184 | 1.157 |
| ss | series networks at 0.15 um | 36.9 | 276.7 | 112.6 | 2.96 | 9.54 | 391.4 | 0.706 | 0.671 | 1.082 | 1.089 |
| ss | kit cells | 52.4 | 91.5 |  | 4.41 |  | 359.5 |  | 1.000 |  | 1.000 |

The ratios to the kit chain are those of the stretch rows in signoff/avdyn.limits.toml. Here they come from a 6-stage chain of schematics, and the figures that `signoff` judges come from the gates testbench.

Below 0.30 um the models give a device more drive per um of width. A single device biased at 1.2 V on gate and drain at tt carries 549, 422 and 390 uA/um (nMOS) and 318, 227 and 215 uA/um (pMOS) at 0.15, 0.22 and 0.30 um. This is why s_w at 0.22 um is slower than at 0.15 um at tt, and why the series networks at 0.15 um cost the NAND only 1 to 4 % of its s_w.

## Recommendation

| cell | device | committed (um) | recommended (um) |
|---|---|---|---|
| avd_nor2a_1 | MN0, MN1 pull-down | 0.74 | 0.74 |
| avd_nor2a_1 | MP2 pre-charge | 0.74 | 0.74 |
| avd_nor2a_1 | MP0, MP1 series pull-up | 0.30 | 0.15 |
| avd_nand2b_1 | MP0, MP1 pull-up | 1.12 | 1.12 |
| avd_nand2b_1 | MN2 pre-discharge | 0.74 | 0.74 |
| avd_nand2b_1 | MN0, MN1 series pull-down | 0.30 | 0.15 |
| avd_nor2af_1 | MN2 foot | 0.96 | 0.96 |
| avd_nand2bh_1 | MP2 header | 1.24 | 1.24 |

The cycle time of a chain that evaluates N stages per pre-charge is about N times pair s_f plus the pre-charge time. The oscillator evaluates 32 stages per pre-charge in mode 4 and one segment holds 8, so both depths are used below.

**Series networks at 0.15 um.** Narrowing both series networks to the kit minimum makes pair s_f 11.6 % shorter at tt (25.9 to 22.9 ps) and 11.5 % at ss (41.7 to 36.9 ps), and it saves 9 % of the cycle energy, 13 % of the static energy and 11 to 12 % of the input capacitance. The cost is the static edge that is already slow. Pair s_w grows by 9 % at tt and 21.5 % at ss, and s_w of the NOR alone by 28 % at ss. A larger s_w/s_f also widens the frequency span of the oscillator between mode 0 and mode 4. Scratch copies of both stick sources with `A/0.15 ~net1 B/0.15` were laid out by `avdyn layout` in 5 sites, and the kit's KLayout DRC (run_drc.py without density) found no violation in either. The change must still go through extraction, characterisation and both `signoff` runs, because these figures come from schematics and the gain rests on the models' narrow-width behaviour, which no logic cell of the kit uses.

**Pull-down of avd_nor2a_1 at 0.74 um.** From 0.60 to 0.74 um the product of pair s_f and cycle energy changes by less than 1 % at both corners, and 0.74 um is the faster end of that range. Going to the 0.96 um strip limit gains only 4 % of pair s_f for 8 % more cycle energy, 23 % more capacitance on A and a 7 to 8 % longer pre-charge.

**Pull-up of avd_nand2b_1 at 1.12 um.** At 0.90 um the cycle energy is 8 % lower, but pair s_f is 5 % longer at both corners, and at 1.24 um pair s_f gains 1.5 % for 4 % more energy. At 1.12 um the evaluating edges of the two cells are close (26.5 and 25.4 ps at tt), and neither cell limits the chain.

**Pre-charge pMOS of avd_nor2a_1 at 0.74 um.** The cycle time at 32 stages is lowest at 0.74 um at both corners (918 ps at tt and 1454 ps at ss), and the cycle energy is lowest between 0.50 and 0.74 um. A wider device shortens the pre-charge (73.3 ps at 1.24 um against 88.7 ps at tt) but adds 3 % to pair s_f, 5 % to the cycle energy and 20 % to the leakage at tt.

**Pre-discharge nMOS of avd_nand2b_1 at 0.74 um.** At 0.50 um the cycle time at 32 stages is 1 % shorter and the cycle energy 2 to 3 % lower, but the pre-charge is 9 % longer at tt and 11 % at ss, and the cycle time at 8 stages is 1.4 % longer. Within 8 to 32 stages 0.74 um is never more than 1.3 % from the best width, and it keeps the shorter pre-charge that the oscillator's replica must cover.

**Foot of avd_nor2af_1 at 0.96 um.** Every step of the sweep up to the strip limit still shortens the evaluating edge. The last step from 0.86 to 0.96 um gives 3 % at both corners for 1 % more cycle energy, and the product of pair s_f and cycle energy falls all the way to 0.96 um. Even at 0.96 um the footed NOR evaluates about 30 % slower than avd_nor2a_1, so the widest single device is right.

**Header of avd_nand2bh_1 at 1.24 um.** The step from 1.12 to 1.24 um gives 3.8 % of s_f at both corners for 1.3 % more cycle energy, and the headed NAND still evaluates about 60 % slower than avd_nand2b_1. The header should stay the widest single device that the pdiff strip allows.

The series networks of avd_nor2af_1 and avd_nand2bh_1 were not swept. They can take the same 0.15 um once the change has been confirmed on the unfooted and unheaded cells.

## Adopted widths

The recommended widths were carried into all four cells at commit e069ad5, with the series networks of avd_nor2af_1 and avd_nand2bh_1 at 0.15 um as well. Every cell stayed at 5 sites and passed both `signoff` runs. On the extracted netlists the gates testbench (see the datasheet) confirmed the gain. Against the same bench on the 0.30 um cells of commit 7cb136e, the table below gives the ratios to the kit chain.

| figure | tt at 0.30 um | tt at 0.15 um | ss at 0.30 um | ss at 0.15 um |
|---|---|---|---|---|
| dynamic stage delay over the kit's | 0.444 | 0.432 | 0.446 | 0.436 |
| static energy per transition over the kit's | 0.756 | 0.727 | 0.760 | 0.733 |
| leakage over the kit's | 0.788 | 0.709 | 0.924 | 0.868 |
| dynamic energy per cycle over two kit transitions | 1.300 | 1.251 | 1.268 | 1.223 |

The slow static edge paid for it, as the study predicted. In the Liberty, A to Y rising of avd_nor2a_1 at the middle of the table went from 1.514 to 1.898 ns at tt and from 2.413 to 3.490 ns at ss.
