# Avdyn cells (draft datasheet)

avd_nor2a_1 is a Type-A unfooted DML NOR2, and avd_nand2b_1 is a Type-B unheaded DML NAND2. Each is a static CMOS gate with one clocked transistor across one of its networks. In avd_nor2a_1 a pre-charge pMOS is placed across the pull-up network, and in avd_nand2b_1 a pre-discharge nMOS is placed across the pull-down network. avd_nor2af_1 and avd_nand2bh_1 add a second clocked transistor in series with the evaluating network: a foot nMOS under the pull-down network of the NOR, and a header pMOS over the pull-up network of the NAND. avd_nor2a_2 and avd_nand2b_2 are avd_nor2a_1 and avd_nand2b_1 at twice the drive. All six are single-height cells on the PDK's CoreSite and abut sg13g2_stdcell cells in every flip.

## Function

| cell | Y | legal inputs | pre-charge while | static mode |
|---|---|---|---|---|
| avd_nor2a_1 | `!((A\|B)&CLK)` | `CLK \| !(A\|B)` | `!CLK` | CLK high |
| avd_nand2b_1 | `!((A&B)\|CLK)` | `!CLK \| (A&B)` | `CLK` | CLK low |
| avd_nor2af_1 | `!((A\|B)&CLK)` | any | `!CLK` | CLK high |
| avd_nand2bh_1 | `!((A&B)\|CLK)` | any | `CLK` | CLK low |
| avd_nor2a_2 | `!((A\|B)&CLK)` | `CLK \| !(A\|B)` | `!CLK` | CLK high |
| avd_nand2b_2 | `!((A&B)\|CLK)` | `!CLK \| (A&B)` | `CLK` | CLK low |

In static mode CLK is held and the cell is a plain NOR2 or NAND2. In dynamic mode CLK toggles, and the cell alternates pre-charge and evaluation. The Type-A cells pre-charge Y high while CLK is low and evaluate while CLK is high. The Type-B cells pre-discharge Y low while CLK is high and evaluate while CLK is low. During evaluation the inputs must only move in one direction: rising for the Type-A cells and falling for the Type-B cells. This is the case in a chain that alternates Type-A and Type-B cells, because the input of each stage starts at the idle level of the stage before it and can only move to its evaluated level.

A chain of alternating cells needs CLK on its Type-A stages and the complement of CLK on its Type-B stages. CLK is an ordinary input in every view. It is never a Liberty clock pin, and no tool may buffer it. views/avdyn.sdc puts dont_touch on every net that reaches a CLK pin, and doc/integration.md gives the lines that a design adds to use the cells with OpenROAD-flow-scripts.

## Fight state

Because avd_nor2a_1, avd_nand2b_1 and their _2 drives have no foot or header transistor, the clocked device fights the opposite network during pre-charge when an input holds that network on. In avd_nor2a_1 this happens with CLK low and A or B high. In avd_nand2b_1 it happens with CLK high and A or B low. Y then sits between the rails and a static current flows from VDD to VSS.

This state is outside the legal inputs in the table above, and you must never hold it. Note that an alternating chain still passes through it briefly at every pre-charge, because each stage starts to pre-charge while its input still holds the evaluated level. In the chains below it lasts up to 69 ps at tt and 108 ps at ss, and it costs about 3.6 fJ per stage and cycle at tt. Liberty cannot express the restriction, so the Verilog model drives Y to X in the fight state, and `signoff` is given the legal expression with its `legal` key. Where a gate takes its input from another clock segment or from static logic, use avd_nor2af_1 or avd_nand2bh_1 instead. Instantiate every Avdyn cell by name and keep them out of synthesis, because a synthesis tool that maps logic onto them can create the fight state.

## Footed and headed cells

In avd_nor2af_1 the foot nMOS is off while CLK is low, so the pull-down network cannot fight the pre-charge pMOS whatever A and B do. In avd_nand2bh_1 the header pMOS is off while CLK is high, so the pull-up network cannot fight the pre-discharge nMOS. Every input state is legal, and the inputs may change at any time during pre-charge. During evaluation the inputs must still move in one direction only, as for the other cells.

Use the footed or headed cell for the first stage of a chain, and for any stage with an input from static logic or from a segment with another clock. The R1 block does both. Its first stage is avd_nor2af_1, fed straight from the launch flip-flops, and its second stage is avd_nand2bh_1, whose B input comes from a launch flip-flop. Use the unfooted and unheaded cells everywhere else in a chain, because the foot and the header slow the evaluating edge (see the timing table below).

The foot and the header carry the whole evaluating current, so each is as wide as a single device can be in its strip: 0.96 um for the foot, the ndiff room between the poly contact row and the VSS tie, and 1.24 um for the header, the pdiff room below the VDD tie. A foot with two fingers would halve its resistance, but two trial stick sources of that form expanded to 6 sites, above the 5-site area goal, and neither routed on Metal1. The evaluating network keeps the widths of the unfooted and unheaded cells (0.74 um nMOS and 1.12 um pMOS), and the network that does not evaluate stays at the 0.15 um minimum.

The source of the foot and of the header has one contact, next to the rail. This leaves the Metal1 above that node free, and with contacts over its whole height Y could not be routed at 41 of the widths that the generator's width sweep tries. The foot's other node appears twice in the ndiff strip, at its left end and between B and the foot, and the two are joined by a Metal1 strap that runs beside the rail, under the inner contact of Y. The header's other node is drawn the same way in the pdiff strip. The strap and that contact need a node at least 0.6 um high, so A and B of these cells cannot be narrowed below 0.6 um in this arrangement.

## Pins

| pin | direction | description |
|---|---|---|
| Y | output | gate output |
| A | input | data input |
| B | input | data input |
| CLK | input | mode and phase control |
| VDD | supply | power rail (top edge) |
| VSS | ground | ground rail (bottom edge) |

## Devices

The sizes below are those of the schematics in cells/. All transistors are sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um.

| cell | device | type | gate | width (um) | role |
|---|---|---|---|---|---|
| avd_nor2a_1 | MN0 | nMOS | A | 0.74 | pull-down |
| avd_nor2a_1 | MN1 | nMOS | B | 0.74 | pull-down |
| avd_nor2a_1 | MP0 | pMOS | A | 0.15 | pull-up, in series with MP1 |
| avd_nor2a_1 | MP1 | pMOS | B | 0.15 | pull-up, in series with MP0 |
| avd_nor2a_1 | MP2 | pMOS | CLK | 0.74 | pre-charge |
| avd_nand2b_1 | MP0 | pMOS | A | 1.12 | pull-up |
| avd_nand2b_1 | MP1 | pMOS | B | 1.12 | pull-up |
| avd_nand2b_1 | MN0 | nMOS | A | 0.15 | pull-down, in series with MN1 |
| avd_nand2b_1 | MN1 | nMOS | B | 0.15 | pull-down, in series with MN0 |
| avd_nand2b_1 | MN2 | nMOS | CLK | 0.74 | pre-discharge |
| avd_nor2af_1 | MN0 | nMOS | A | 0.74 | pull-down, in series with MN2 |
| avd_nor2af_1 | MN1 | nMOS | B | 0.74 | pull-down, in series with MN2 |
| avd_nor2af_1 | MN2 | nMOS | CLK | 0.96 | foot |
| avd_nor2af_1 | MP0 | pMOS | A | 0.15 | pull-up, in series with MP1 |
| avd_nor2af_1 | MP1 | pMOS | B | 0.15 | pull-up, in series with MP0 |
| avd_nor2af_1 | MP2 | pMOS | CLK | 0.74 | pre-charge |
| avd_nand2bh_1 | MP0 | pMOS | A | 1.12 | pull-up, in series with MP2 |
| avd_nand2bh_1 | MP1 | pMOS | B | 1.12 | pull-up, in series with MP2 |
| avd_nand2bh_1 | MP2 | pMOS | CLK | 1.24 | header |
| avd_nand2bh_1 | MN0 | nMOS | A | 0.15 | pull-down, in series with MN1 |
| avd_nand2bh_1 | MN1 | nMOS | B | 0.15 | pull-down, in series with MN0 |
| avd_nand2bh_1 | MN2 | nMOS | CLK | 0.74 | pre-discharge |
| avd_nor2a_2 | MN0, MN1 | nMOS | A | 2 x 0.74 | pull-down, two fingers |
| avd_nor2a_2 | MN2, MN3 | nMOS | B | 2 x 0.74 | pull-down, two fingers |
| avd_nor2a_2 | MP0 | pMOS | A | 0.30 | pull-up, in series with MP1 |
| avd_nor2a_2 | MP1 | pMOS | B | 0.30 | pull-up, in series with MP0 |
| avd_nor2a_2 | MP2 | pMOS | CLK | 1.24 | pre-charge |
| avd_nand2b_2 | MP0, MP1 | pMOS | A | 2 x 1.12 | pull-up, two fingers |
| avd_nand2b_2 | MP2, MP3 | pMOS | B | 2 x 1.12 | pull-up, two fingers |
| avd_nand2b_2 | MN0 | nMOS | A | 0.30 | pull-down, in series with MN1 |
| avd_nand2b_2 | MN1 | nMOS | B | 0.30 | pull-down, in series with MN0 |
| avd_nand2b_2 | MN2 | nMOS | CLK | 0.96 | pre-discharge |

The network that does not evaluate is kept at 0.15 um, the PDK's minimum device width, as chosen by the sizing study (doc/sizing.md). This lowers the input capacitance and speeds up dynamic mode. Note that the static output edge driven by that network is slow: Y rising in the Type-A cells and Y falling in the Type-B cells.

The _2 cells double every device of the _1 cells except the clocked one. The evaluating network is folded into two fingers of the _1 width, and the series network is one stack at twice the _1 width (0.30 um). The clocked device is a single device at the widest that its strip takes (1.24 um in pdiff, 0.96 um in ndiff), short of twice 0.74 um, because a second finger of it needs a poly column of its own and an eighth site. It sets only the pre-charge time, not the evaluating edge.

## Footprint

| cell | sites | width (um) | PDK counterpart | its sites | its width (um) |
|---|---|---|---|---|---|
| avd_nor2a_1 | 5 | 2.40 | sg13g2_nor2_1 | 4 | 1.92 |
| avd_nand2b_1 | 5 | 2.40 | sg13g2_nand2_1 | 4 | 1.92 |
| avd_nor2af_1 | 5 | 2.40 | sg13g2_o21ai_1 | 5 | 2.40 |
| avd_nand2bh_1 | 5 | 2.40 | sg13g2_a21oi_1 | 5 | 2.40 |
| avd_nor2a_2 | 7 | 3.36 | sg13g2_nor2_2 | 6 | 2.88 |
| avd_nand2b_2 | 7 | 3.36 | sg13g2_nand2_2 | 6 | 2.88 |

Every cell is 3.78 um high. The _1 cells take 9.072 um2 and the _2 cells 12.701 um2, the areas that `signoff` reports from the LEF outline in the `signoff run signoff/avdyn.toml` of commit 273ad25. The PDK counterpart is the PDK cell of the same function and drive, or of the same transistor topology for the footed and headed cells, and its width is read from the PDK's LEF. The _1 cells have the footprint of the PDK's three-input cells, and the 4-site footprint of sg13g2_nor2_1 and sg13g2_nand2_1 is not reached. The _2 cells take 7 sites against 6 for sg13g2_nor2_2 and sg13g2_nand2_2, because their clocked device has no partner in the other strip and needs a poly column of its own. In avd_nor2a_1 the straight gate poly puts the two series devices on the contacted pitch of the other strip, so the diffusion spans 1.89 um, and with the side margins for Act.b and pSD.c the cell needs 2.11 um. The footed and headed cells have three gate columns in both strips and fit the same 5 sites.

VSS runs on Metal1 along the bottom edge and VDD along the top edge, and the cells contain their own well and substrate ties. The pins are on Metal1. Each signal pin covers a crossing of the vertical routing tracks (x = k * 0.48 um) and the horizontal ones (y = k * 0.42 um), with at least half a Metal1 width around it.

| pin | avd_nor2a_1 (um) | avd_nand2b_1 (um) | avd_nor2af_1 (um) | avd_nand2bh_1 (um) |
|---|---|---|---|---|
| A | (0.96, 1.68) | (0.96, 1.68) | (0.96, 1.68) | (0.96, 1.68) |
| B | (1.44, 1.68) | (1.44, 1.68) | (1.44, 1.68) | (1.44, 1.68) |
| CLK | (1.92, 1.68) | (1.92, 1.68) | (1.92, 1.68) | (1.92, 1.68) |
| Y | (0.48, 2.10) | (0.48, 2.10) | (0.48, 2.52) | (0.48, 1.26) |

| pin | avd_nor2a_2 (um) | avd_nand2b_2 (um) |
|---|---|---|
| A | (1.44, 1.68) | (1.44, 1.68) |
| B | (2.40, 1.68) | (2.40, 1.68) |
| CLK | (0.48, 1.68) | (0.48, 1.68) |
| Y | (2.40, 0.84) | (2.40, 2.52) |

## Double-height row

The oscillator and TDC cells of later releases are 7.56 um high and stand on the library's own site, AvdynDoubleSite (0.48 by 7.56 um, CLASS CORE, SYMMETRY X Y), which views/avdyn.lef defines. The lower half of such a cell is the single-height template, with VSS along the bottom edge and VDD at 3.78 um. The upper half is its mirror about the VDD rail, so VSS runs along both outer edges and VDD along the shared middle rail. A double-height cell fits a pair of PDK rows whose lower row is R0 and whose upper row is MX, and it abuts PDK cells on both rows. Every number of the double-height template (tech/sg13g2_template_dh.json) is derived from the measured single-height template by `make template`.

| rail or band | y (um) |
|---|---|
| VSS rail, bottom | -0.22 to 0.22 |
| VDD rail, middle | 3.56 to 4.00 |
| VSS rail, top | 7.34 to 7.78 |
| NWell | 1.75 to 5.81 |

Double-height logic cells carry no well or substrate ties of their own. avd_tapdh_1 ties them: it holds a substrate tie under each VSS rail and an NWell tie under the VDD rail, with one contact per site on each. The deck's latch-up rules LU_a and LU_b (20 um each in the PDK's rule table) bound the distance from any device to its nearest tie, so a tap covers 20 um on each side, and taps in a double-height row may stand at most 40 um apart. avd_filldh_1, avd_filldh_2 and avd_filldh_4 hold the rails and the wells only. They fill gaps inside arrays and in regions of a block that hold double-height rows only. A block fills the single-height gaps beside a double-height cell with the PDK's own fill cells.

| cell | sites | width (um) | LEF class | contents |
|---|---|---|---|---|
| avd_tapdh_1 | 1 | 0.48 | CORE WELLTAP | rails, wells, three tie strips |
| avd_filldh_1 | 1 | 0.48 | CORE SPACER | rails and wells |
| avd_filldh_2 | 2 | 0.96 | CORE SPACER | rails and wells |
| avd_filldh_4 | 4 | 1.92 | CORE SPACER | rails and wells |

The schematics of these cells have the ports VDD and VSS and no device. VSS is one pin made of both outer rails, which the row joins.

## Timing, power and capacitance

The figures below are read from views/avdyn_tt.lib and views/avdyn_ss.lib, which `avdyn char` wrote from ngspice runs on the extracted netlists at commit e069ad5 (see doc/characterisation.md). The PDK's figures are read from its Liberty of the same corner. Delays and slews are taken at the middle of the table, an input slew of 0.3294 ns and a load of 64.8 fF.

| corner | cell | A to Y, Y falls (ns) | A to Y, Y rises (ns) | fall slew (ns) | rise slew (ns) | A (fF) | CLK (fF) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|
| tt | avd_nor2a_1 | 0.300 | 1.898 | 0.216 | 2.412 | 1.81 | 0.97 | 62.0 |
| tt | sg13g2_nor2_1 | 0.344 | 0.529 | 0.261 | 0.550 | 3.04 | | 82.9 |
| tt | avd_nand2b_1 | 1.009 | 0.333 | 1.162 | 0.282 | 1.97 | 1.19 | 77.5 |
| tt | sg13g2_nand2_1 | 0.455 | 0.365 | 0.399 | 0.312 | 2.89 | | 81.2 |
| tt | avd_nor2af_1 | 0.379 | 1.900 | 0.324 | 2.410 | 1.53 | 2.68 | 64.9 |
| tt | avd_nand2bh_1 | 1.009 | 0.496 | 1.160 | 0.516 | 1.67 | 2.85 | 75.5 |
| tt | avd_nor2a_2 | 0.222 | 1.573 | 0.144 | 1.941 | 3.16 | 1.34 | 118.7 |
| tt | sg13g2_nor2_2 | 0.246 | 0.338 | 0.175 | 0.304 | 5.80 | | 165.9 |
| tt | avd_nand2b_2 | 0.864 | 0.238 | 0.957 | 0.176 | 3.45 | 1.42 | 148.3 |
| tt | sg13g2_nand2_2 | 0.467 | 0.366 | 0.414 | 0.313 | 5.59 | | 160.6 |
| ss | avd_nor2a_1 | 0.405 | 3.490 | 0.334 | 4.441 | 1.75 | 0.93 | 311.9 |
| ss | sg13g2_nor2_1 | 0.469 | 0.774 | 0.375 | 0.839 | 2.84 | | 408.9 |
| ss | avd_nand2b_1 | 1.668 | 0.447 | 1.986 | 0.417 | 1.90 | 1.14 | 469.2 |
| ss | sg13g2_nand2_1 | 0.650 | 0.492 | 0.616 | 0.438 | 2.72 | | 316.2 |
| ss | avd_nor2af_1 | 0.541 | 3.495 | 0.526 | 4.439 | 1.49 | 2.54 | 234.2 |
| ss | avd_nand2bh_1 | 1.670 | 0.717 | 1.985 | 0.800 | 1.63 | 2.71 | 562.9 |
| ss | avd_nor2a_2 | 0.285 | 2.500 | 0.190 | 3.126 | 3.04 | 1.31 | 585.1 |
| ss | sg13g2_nor2_2 | 0.332 | 0.482 | 0.235 | 0.445 | 5.40 | | 817.9 |
| ss | avd_nand2b_2 | 1.399 | 0.305 | 1.635 | 0.231 | 3.30 | 1.35 | 888.7 |
| ss | sg13g2_nand2_2 | 0.668 | 0.491 | 0.639 | 0.438 | 5.27 | | 627.2 |

The evaluating edge (Y falling in the Type-A cells, Y rising in the Type-B cells) of avd_nor2a_1 and avd_nand2b_1 is 9 to 14 % faster than the same edge of the PDK cell at both corners, with 30 to 40 % less input capacitance on A. The other edge, driven by the minimum-width series network, is 2.2 to 4.5 times slower than the PDK cell's. B gives figures within 1 % of A's. Leakage is the mean over the legal states and counts the power of every source, inputs held high included.

The foot makes the evaluating edge of avd_nor2af_1 26 % slower than that of avd_nor2a_1 at tt and 34 % slower at ss. The header makes the evaluating edge of avd_nand2bh_1 49 % and 60 % slower than that of avd_nand2b_1. Against the PDK cells at tt, the footed NOR is 10 % slower and the headed NAND 36 % slower. The other edge is within 0.5 % of the unfooted or unheaded cell's. Input A of the footed and headed cells has 14 to 16 % less capacitance than in the cells without foot or header, and the cause of that difference was not studied. CLK drives two devices in these cells, so its capacitance is 2.4 to 2.8 times higher. Because every state is legal, their leakage is the mean over all eight states.

The evaluating edge of avd_nor2a_2 is 10 % faster than that of sg13g2_nor2_2 at tt and 14 % at ss, and that of avd_nand2b_2 35 % and 38 % faster than sg13g2_nand2_2's, with 37 to 46 % less capacitance on A. The other edge is 1.8 to 5.2 times slower than the PDK cell's. avd_nand2b_2 leaks more than sg13g2_nand2_2 at ss (889 against 627 pW), and this was not analysed.

The Liberty of the unfooted and unheaded cells has arcs from A and B only. CLK has a capacitance and no arc, because no legal CLK edge moves Y. Every CLK edge that would move Y starts or ends in the fight state: in avd_nor2a_1, CLK rising with A high starts in it, and CLK falling with A high ends in it. avd_nor2af_1 and avd_nand2bh_1 have no fight state and have both CLK arcs, with every side state that lets CLK move Y in their `when`. At tt and the middle of the table, CLK to Y is 0.362 ns (Y falls, evaluation) and 0.438 ns (Y rises, pre-charge) in avd_nor2af_1, and 0.489 ns (Y rises, evaluation) and 0.308 ns (Y falls, pre-discharge) in avd_nand2bh_1. Each arc's `when` names the side inputs at which it moves Y: `!B&CLK` for A of avd_nor2a_1 and `B&!CLK` for A of avd_nand2b_1. The Verilog models give Y as X in the fight state.

## Chains

The gates testbench compares the DML gates with the PDK's gates in chains, as they are used. benches/gates.sp builds a chain of avd_nand2b_1 and avd_nor2a_1 stages and a chain of sg13g2_nand2_1 and sg13g2_nor2_1 stages. Each chain starts with a NAND and has 16 stages, each loaded by the next, and a 17th stage as the last load. B of every stage is tied to its non-controlling level. An ideal source with a 50 ps edge drives both chains, and each chain and the two CLK drivers (sg13g2_inv_2) have their own supply. The DML chain runs in static mode first and then two dynamic cycles of 5 ns. `signoff run signoff/avdyn.toml` runs the bench at tt and ss on the extracted netlists of both libraries, and benches/gates.py prints its figures. Every figure is a mean or the worst over stages 5 to 12, and its exact definition is given in benches/gates.py. The figures below were printed by the `signoff run signoff/avdyn.toml` of commit e069ad5.

| figure | tt | ss |
|---|---|---|
| DML stage delay, chain input falling, every stage on its evaluating network (ps) | 22.1 | 35.8 |
| DML stage delay, chain input rising, on the minimum-width series networks (ps) | 139.8 | 264.7 |
| DML stage delay in dynamic mode (ps) | 22.1 | 35.8 |
| PDK stage delay, chain input rising (ps) | 51.2 | 82.2 |
| PDK stage delay, chain input falling (ps) | 29.2 | 46.9 |
| DML energy per stage and transition in static mode (fJ) | 3.54 | 2.86 |
| DML energy per stage and dynamic cycle, CLK pin included (fJ) | 12.20 | 9.55 |
| of which the CLK pin (fJ) | 1.96 | 1.53 |
| PDK energy per stage and transition (fJ) | 4.88 | 3.91 |
| DML leakage per stage, chain input low (pW) | 52.7 | 260 |
| DML leakage per stage, chain input high (pW) | 75.9 | 598 |
| PDK leakage per stage, chain input low (pW) | 65.4 | 381 |
| PDK leakage per stage, chain input high (pW) | 116.0 | 607 |
| fight duration, longest stage (ps) | 69.2 | 107.6 |
| fight energy per stage and cycle (fJ) | 3.61 | 2.65 |
| fight current, highest peak (uA) | 94.0 | 51.4 |

In dynamic mode every stage switches on its evaluating network, which is the circuit of the fast static edge, so the two delays are equal. The dynamic chain is faster than the PDK chain because it never takes the slow edge, and its stage delay is 0.43 times the PDK chain's slower input edge at tt and 0.44 times at ss. The price is the slow static edge, 6.3 times the fast one at tt and 7.4 times at ss. The dynamic energy per cycle is 1.25 times the PDK chain's energy for one rising and one falling transition at tt and 1.22 times at ss. The fight accounts for 30 % of it at tt, and without the fight the ratio would be 0.88 at both corners. In static mode the DML chain takes 0.73 times the PDK chain's energy per transition at both corners. Its leakage is 0.71 times the PDK chain's at tt and 0.87 times at ss.

The fight lasts from the stage's CLK edge at 50 % until its input is back within 10 % of its idle rail. Its energy is the charge that the stage draws from VDD during pre-charge, less the charge that it draws for the same output edge in static mode. Its current is the peak in the network that fights the clocked device, the pull-down of the NOR and the pull-up of the NAND. The CLK edges of the bench are sharp (18 ps from 80 % to 20 % at tt), and a slower CLK edge makes the fight longer.

The CLK pin draws more than its Liberty capacitance gives (1.55 fJ at tt), because Y couples into CLK while the driver holds CLK high.

tests/gates/second_method.py runs the bench again with `signoff sim` and checks every figure by a second method. It compares each delay with the Liberty tables at each stage's own input slew and load, each energy and fight figure with its own integration of the dumped waveforms, and each leakage with the Liberty leakage of each stage's state. Run on commit e069ad5, the delays agreed within 7 % and the energies and fight figures within 0.4 %. The DML leakage agreed within 0.5 %, and the PDK leakage within 9.5 % of the PDK's Liberty, which comes from the PDK's own characterisation.

The Verilog models return to a known Y after every pre-charge in a zero-delay chain of 16 stages (tests/verilog/chain_tb.v), as long as the first stage's input holds its pre-charge level. If the first input keeps its evaluated level through pre-charge, the models give X on every stage until the next evaluation, which is the fight state that the models mark.

## DCO slice

avd_dcoseg8 is one clock segment of the oscillator: eight DML stages and a clock inverter in one double-height cell. The first stage is a headed Type-B NAND2 of IN and EN. Type-A NOR2 and Type-B NAND2 stages follow in turn, and the eighth, a Type-A NOR2, drives OUT. The second input of every later stage is tied to its non-controlling level, VDD for a NAND and VSS for a NOR. The Type-A stages take CLK, and the Type-B stages take its complement, clkb, from the slice's own inverter. Stages 1 to 4 and the inverter stand in the lower half, and stages 5 to 8 in the upper half.

| pin | direction | description |
|---|---|---|
| IN | input | chain input, from OUT of the slice before |
| EN | input | enable; low forces the evaluated level through the slice |
| CLK | input | segment clock: high is evaluation or static mode, low is pre-charge |
| OUT | output | `!CLK \| (IN & EN)` |
| VDD | supply | middle rail |
| VSS | ground | both outer rails |

While CLK is low, every stage pre-charges: the Type-A outputs and OUT go high and the Type-B outputs go low. The header is off during pre-charge, so IN and EN may take any level then, every input state is legal, and a slice may follow a static segment. With CLK high, IN or EN falling sends the evaluating edge through the eight stages, each on its wide network. IN and EN both rising send the idle edge through the minimum-width networks, which is slow. CLK rising with IN & EN low lets OUT fall through the same fast path as an evaluation. The Liberty therefore has arcs from IN and EN on both edges, with the other input and CLK high in their `when`, and from CLK on both edges.

### Devices and footprint

The stages take the widths of avd_nand2bh_1, avd_nor2a_1 and avd_nand2b_1 (see Devices), except that the header is 1.20 um. The inverter has a pMOS of two 1.20 um fingers and a 0.74 um nMOS. The pdiff strips of a double-height cell hold at most 1.21 um, because the gates tied to VDD are contacted under the middle rail (doc/stick.md). The cell has 44 transistors.

The slice is 21 sites wide, 10.08 by 7.56 um (76.2 um2). Nets that join the two strips of a half, and the nets that cross the middle rail (y4, CLK and clkb), use Via1 and Metal2. The LEF lists the Via1 and Metal2 of OUT and CLK in their ports and the other nets' under OBS, and every signal pin keeps a place for a Via1 whose Metal2 is clear of the other nets (doc/stick.md, Pin landings). Eight PDK NAND2 and NOR2 cells and an inverter would take 8 x 4 + 3 = 35 sites of one row, 63.5 um2. The slice has no ties, so it must stand within 20 um of an avd_tapdh_1 in its row.

### Timing

benches/dcoseg8.sp places the slice between a driver slice and a load slice. The measured slice's CLK comes from an sg13g2_inv_4, and the other slices' CLK from an sg13g2_inv_2. The figures below were printed by `signoff sim signoff/avdyn.toml dcoseg8` on the extracted slice of commit af5d6b4.

| figure | tt | ss |
|---|---|---|
| IN falling to OUT, eight stages on their evaluating networks, 8 s_f (ps) | 216.6 | 350.9 |
| IN rising to OUT, eight stages on their minimum-width networks, 8 s_w (ps) | 1257 | 2383 |
| slow over fast | 5.80 | 6.79 |
| headed first stage, IN falling to y1 rising (ps) | 35.4 | 56.3 |
| unheaded NAND stage, mean of three (ps) | 25.3 | 40.8 |
| pre-charge time, CLK falling to OUT and y1 to y7 within 10 % of their idle level (ps) | 103.7 | 162.0 |
| CLK falling to clkb rising, at 50 % (ps) | 27.4 | 43.8 |
| the same, over one inner stage delay | 1.037 | 1.018 |
| CLK rising to clkb falling, at 50 % (ps) | 48.3 | 78.5 |

The header makes the first stage 1.4 times slower than an unheaded stage at both corners. The pre-charge time counts from the slice's CLK pin, so the replica of avd_dcoctl must cover the clock path to the slice as well. The Type-B stages must start to pre-discharge within one stage delay of the Type-A stages. With CLK from an sg13g2_inv_4 the inverter takes 1.037 stage delays at tt and 1.018 at ss, misses listed in signoff/pending. The layout of commit f20dde6, whose CLK ran over the pads of IN and EN on Metal2, took 1.007 and 0.990, so the Metal2 that CLK now takes around their landings costs about 0.03 stage delays. From an sg13g2_inv_2 the inverter takes 1.21 at tt (the same bench with that driver, on the same slice), so avd_dcoctl must drive each segment clock at least as hard as an sg13g2_inv_4.

tests/dcoseg8/second_method.py compares the bench's 8 s_f with the sum of the eight stage delays read from the Liberty of avd_nand2bh_1, avd_nor2a_1 and avd_nand2b_1, each at its input slew and the next stage's input capacitance. On commit af5d6b4 the bench is 11.8 % slower at tt and 12.7 % at ss, inside the 15 % bound of that test, which takes the slice's own wiring into account.

The Liberty of commit af5d6b4 gives these delays at the middle of the table (input slew 0.3294 ns, load 64.8 fF), and these input capacitances and mean leakage over all eight states:

| corner | IN to OUT, OUT falls (ns) | IN to OUT, OUT rises (ns) | CLK to OUT, OUT falls (ns) | CLK to OUT, OUT rises (ns) | IN (fF) | EN (fF) | CLK (fF) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.431 | 2.978 | 0.547 | 0.414 | 1.69 | 1.75 | 13.2 | 685 |
| ss | 0.681 | 5.520 | 0.835 | 0.581 | 1.64 | 1.71 | 12.9 | 4267 |

CLK takes about eight times the capacitance of IN, because it drives four pre-charge pMOS and the clock inverter. The characteriser's settling window grows with the stage count of the slice's stick source (doc/characterisation.md), so that the slow edge of eight stages settles at ss.

## DCO control cells

The oscillator's control is three double-height cells that stand together between the two pairs of slices of avd_dco4 (doc/oscillator.md). Each has several outputs and no Liberty function, so its Liberty (views/avdyn_dco_tt.lib and views/avdyn_dco_ss.lib) gives pins, input capacitance, area and leakage but no arc, and its Verilog module in views/avdyn_dco.v has ports only. The DCO testbench judges them in place of logic and arcs once it exists. Until then each cell has a testbench of its own, and tests/control judges its figures. The cells are members of avd_dco4 and are not placed on their own.

| cell | pins in | pins out | devices | sites | size (um) | area (um2) |
|---|---|---|---|---|---|---|
| avd_dcoctl | EN_L, OUT0 to OUT3 | PC, R | 88 | 34 | 16.32 x 7.56 | 123.4 |
| avd_dcoclk4 | PC, D0 to D3 | CLK0 to CLK3 | 72 | 21 | 10.08 x 7.56 | 76.2 |
| avd_dcomode | M0 to M2, EN, PC, OUT1 | D0 to D3, EN_L, CK | 95 | 32 | 15.36 x 7.56 | 116.1 |

The device counts are those of the schematics in cells/, where a device is often drawn as two fingers or as two parallel stacks, because the generator draws each strip as one unbroken diffusion and a node with an odd number of devices in a strip must stand at one of its ends. The three cells take 87 sites, 41.8 um, so avd_dco4 needs a tap column among them as well as at their ends to keep every Activ within 20 um of a tie.

### Pin capacitance and leakage

From the Liberty of commit cc5c328. Each input is toggled with every other input low and with every other input high, and the leakage is the mean of those two states.

| cell | pin | tt (fF) | ss (fF) |
|---|---|---|---|
| avd_dcoctl | EN_L | 4.75 | 4.62 |
| avd_dcoctl | OUT0, OUT1, OUT2 | 1.90 to 2.00 | 1.83 to 1.92 |
| avd_dcoctl | OUT3 | 5.28 | 5.10 |
| avd_dcoclk4 | PC | 20.77 | 20.14 |
| avd_dcoclk4 | D0 to D3 | 1.66 to 1.75 | 1.62 to 1.70 |
| avd_dcomode | M0 to M2, EN | 2.33 to 2.51 | 2.23 to 2.40 |
| avd_dcomode | PC | 5.06 | 4.91 |
| avd_dcomode | OUT1 | 2.08 | 2.03 |

| cell | leakage at tt (pW) | leakage at ss (pW) |
|---|---|---|
| avd_dcoctl | 775 | 3801 |
| avd_dcoclk4 | 1282 | 7348 |
| avd_dcomode | 980 | 4599 |

### avd_dcoctl

benches/dcoctl.sp drives EN_L and OUT0 to OUT3 from ideal sources and loads PC with avd_dcoclk4, avd_dcomode and 10 fF of wire. Each segment clock drives one slice through 14 fF of wire, and each slice evaluates from R. Three cycles end with OUT3 falling, and in each a different ready input arrives last: the replica, OUT2 or OUT3. EN_L then falls while PC is high, and PC must stay low after the next OUT3 fall. The figures below were printed by `signoff sim signoff/avdyn.toml dcoctl` on the extracted cells of commit cc5c328.

| figure | tt | ss |
|---|---|---|
| OUT3 falling to PC falling, the reset (ps) | 88.6 | 133.3 |
| PC falling to the slowest CLK falling at the slice pin (ps) | 119.2 | 190.4 |
| CLK falling to every node of the slice within 10 % of idle (ps) | 110.4 | 175.2 |
| PC falling to the replica's output rising (ps) | 511.3 | 862.4 |
| replica over clock path plus pre-charge | 2.23 | 2.36 |
| replica's output to PC rising, the set (ps) | 291.6 | 470.1 |
| OUT2 rising last to PC rising (ps) | 311.0 | 492.3 |
| OUT3 rising last to PC rising (ps) | 302.4 | 476.4 |
| PC low time with the replica last, the CK low time of mode 4 (ps) | 804.3 | 1333.6 |
| PC rising to the replica cleared (ps) | 261.6 | 447.5 |

The design requires the replica to outlast the clock path and the pre-charge by at least 20 %, and the extracted cell does so by 123 % at tt and 136 % at ss. On the schematic the same replica gave 1.38 at both corners, so the wiring of the replica's split stacks, which spread over 34 sites, added about 60 % to its delay. The excess costs about 280 ps of every mode 4 cycle at tt. The PC low time is far above the 0.22 ns that the specification asks of CK low.

### avd_dcoclk4

benches/dcoclk4.sp drives PC with an ideal 100 ps ramp and loads each clock with 14 fF of wire and one slice's CLK pin (about 14 fF), which stands for 25 um of Metal2 beside other wires. An sg13g2_inv_4 beside it takes a copy of the voltage of the NOR2 output that drives CLK0, through an ideal source, and drives the same load. The figures were printed by `signoff sim signoff/avdyn.toml dcoclk4` on commit cc5c328. Edges are 20 to 80 %.

| figure | tt | ss |
|---|---|---|
| CLK falling, slowest clock (ps) | 39.3 | 61.8 |
| the same from the sg13g2_inv_4 (ps) | 40.7 | 64.0 |
| CLK rising, slowest clock (ps) | 35.9 | 55.6 |
| the same from the sg13g2_inv_4 (ps) | 37.3 | 57.7 |
| PC falling to CLK falling (ps) | 116.1 | 172.3 |
| PC rising to CLK rising (ps) | 97.7 | 143.2 |
| CLK falling to the slice's clkb rising (ps) | 38.3 | 61.8 |
| the same behind the sg13g2_inv_4 (ps) | 39.0 | 63.0 |
| CLK rising to the slice's clkb falling (ps) | 56.5 | 92.1 |

Each driver has four pMOS fingers of 1.20 um and four nMOS fingers of 0.80 um, 7 % and 8 % wider than those of sg13g2_inv_4, so its edges are 3 to 4 % faster than the kit inverter's after extraction. With the 14 fF of wire, the slice's clkb lags CLK by 1.45 of its inner stage delays at tt and 1.44 at ss, against the bound of one stage delay; the sg13g2_inv_4 gives the same lag, so the slice's own inverter sets it. These misses are listed in signoff/pending.

### avd_dcomode

benches/dcomode.sp drives M0 to M2, EN, PC and OUT1 from ideal sources, loads D0 to D3 with avd_dcoclk4 and 5 fF each, EN_L with 20 fF and CK with the clock pin of one sg13g2_dfrbp_1 and 20 fF. The latches close when OUT1 falls while PC is high. M changes from 1 to 4 before one closing and back to 1 after the next, EN falls before one closing and after another, and in a seventh cycle M changes from 2 to 5 at the closing. Every captured code decoded to a thermometer code, and every check found the mode and the latched enable that it expected, at tt and at ss. The figures were printed by `signoff sim signoff/avdyn.toml dcomode` on commit cc5c328.

| figure | tt | ss |
|---|---|---|
| OUT1 falling to the latch enable G falling (ps) | 147.8 | 230.0 |
| M2 changing before G falls, captured (ps) | 197.8 | 280.0 |
| M2 changing after G falls, not captured (ps) | 104.1 | 21.8 |
| M1 to D2 while the latches are open (ps) | 175.8 | 299.2 |
| PC rising to CK rising (ps) | 97.1 | 150.6 |
| PC falling to CK falling (ps) | 103.6 | 159.2 |
| CK rising (ps) | 59.6 | 93.0 |
| CK falling (ps) | 51.0 | 82.9 |

The decoder has at least 16 stage delays, about 0.43 ns at tt and 0.69 ns at ss, from the latches closing to the next PC fall, so D settles well before any segment clock can change.

### Second method

tests/control/second_method.py compares each kind of figure with the kit's Liberty of the gate of the same form, with the load scaled by the ratio of the kit gate's device width to the cell's own. On commit cc5c328:

| figure | tt | ss | bound |
|---|---|---|---|
| reset, against sg13g2_inv_1 and sg13g2_nor2_1 | +4.5 % | +4.2 % | 40 % |
| replica, against sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor2_1 | -27.0 % | -29.4 % | 40 % |
| set from the replica, against sg13g2_nand2_1, sg13g2_nor3_1 and sg13g2_nor2_1 | +6.6 % | +5.1 % | 40 % |
| CLK falling and rising, against sg13g2_inv_4 | -16.0 %, +1.8 % | -16.6 %, -0.9 % | 25 % |
| driver delay falling and rising, against sg13g2_inv_4 | -9.2 %, -5.5 % | -9.6 %, -8.9 % | 25 % |
| clkb lag behind CLK falling and rising, against sg13g2_inv_2 and sg13g2_inv_1 | -21.6 %, -32.2 % | -21.4 %, -32.6 % | 40 % |
| CK delay rising and falling, against sg13g2_inv_2 | -1.0 %, -3.4 % | -4.0 %, -5.1 % | 25 % |
| CK rising and falling, against sg13g2_inv_2 | -6.8 %, -13.6 % | -9.0 %, -15.2 % | 25 % |
| captured modes, against D_k = (M >= 4 - k) | exact | exact | exact |

A negative figure means that the Liberty estimate is faster than the bench. The replica's estimate leaves out its wiring, which the extraction shows to be large. A doubled figure and a swapped edge each fail in the recorded cases of that test. The two edges of CLK differ by only about 10 %, so a swap of those two alone is not caught, and the rise over fall ratios of the driver delay and of the lag stand in for it.
