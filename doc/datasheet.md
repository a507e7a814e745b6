# Avdyn R1 gates (draft datasheet)

avd_nor2a_1 is a Type-A unfooted DML NOR2, and avd_nand2b_1 is a Type-B unheaded DML NAND2. Each is a static CMOS gate with one clocked transistor across one of its networks. In avd_nor2a_1 a pre-charge pMOS is placed across the pull-up network, and in avd_nand2b_1 a pre-discharge nMOS is placed across the pull-down network. avd_nor2af_1 and avd_nand2bh_1 add a second clocked transistor in series with the evaluating network: a foot nMOS under the pull-down network of the NOR, and a header pMOS over the pull-up network of the NAND. All four are single-height cells on the PDK's CoreSite and abut sg13g2_stdcell cells in every flip.

## Function

| cell | Y | legal inputs | pre-charge while | static mode |
|---|---|---|---|---|
| avd_nor2a_1 | `!((A\|B)&CLK)` | `CLK \| !(A\|B)` | `!CLK` | CLK high |
| avd_nand2b_1 | `!((A&B)\|CLK)` | `!CLK \| (A&B)` | `CLK` | CLK low |
| avd_nor2af_1 | `!((A\|B)&CLK)` | any | `!CLK` | CLK high |
| avd_nand2bh_1 | `!((A&B)\|CLK)` | any | `CLK` | CLK low |

In static mode CLK is held and the cell is a plain NOR2 or NAND2. In dynamic mode CLK toggles, and the cell alternates pre-charge and evaluation. The Type-A cells pre-charge Y high while CLK is low and evaluate while CLK is high. The Type-B cells pre-discharge Y low while CLK is high and evaluate while CLK is low. During evaluation the inputs must only move in one direction: rising for the Type-A cells and falling for the Type-B cells. This is the case in a chain that alternates Type-A and Type-B cells, because the input of each stage starts at the idle level of the stage before it and can only move to its evaluated level.

A chain of alternating cells needs CLK on its Type-A stages and the complement of CLK on its Type-B stages. CLK is an ordinary input in every view. It is never a Liberty clock pin, and no tool may buffer it. views/avdyn.sdc puts dont_touch on every net that reaches a CLK pin, and doc/integration.md gives the lines that a design adds to use the cells with OpenROAD-flow-scripts.

## Fight state

Because avd_nor2a_1 and avd_nand2b_1 have no foot or header transistor, the clocked device fights the opposite network during pre-charge when an input holds that network on. In avd_nor2a_1 this happens with CLK low and A or B high. In avd_nand2b_1 it happens with CLK high and A or B low. Y then sits between the rails and a static current flows from VDD to VSS.

This state is outside the legal inputs in the table above, and you must never hold it. Note that an alternating chain still passes through it briefly at every pre-charge, because each stage starts to pre-charge while its input still holds the evaluated level. Its duration and energy are not measured yet. Liberty cannot express the restriction, so the Verilog model drives Y to X in the fight state, and `signoff` is given the legal expression with its `legal` key. Where a gate takes its input from another clock segment or from static logic, use avd_nor2af_1 or avd_nand2bh_1 instead. Instantiate every Avdyn cell by name and keep them out of synthesis, because a synthesis tool that maps logic onto them can create the fight state.

## Footed and headed cells

In avd_nor2af_1 the foot nMOS is off while CLK is low, so the pull-down network cannot fight the pre-charge pMOS whatever A and B do. In avd_nand2bh_1 the header pMOS is off while CLK is high, so the pull-up network cannot fight the pre-discharge nMOS. Every input state is legal, and the inputs may change at any time during pre-charge. During evaluation the inputs must still move in one direction only, as for the other cells.

Use the footed or headed cell for the first stage of a chain, and for any stage with an input from static logic or from a segment with another clock. The R1 block does both. Its first stage is avd_nor2af_1, fed straight from the launch flip-flops, and its second stage is avd_nand2bh_1, whose B input comes from a launch flip-flop. Use the unfooted and unheaded cells everywhere else in a chain, because the foot and the header slow the evaluating edge (see the timing table below).

The foot and the header carry the whole evaluating current, so each is as wide as a single device can be in its strip: 0.96 um for the foot, the ndiff room between the poly contact row and the VSS tie, and 1.24 um for the header, the pdiff room below the VDD tie. A foot with two fingers would halve its resistance, but two trial stick sources of that form expanded to 6 sites, above the 5-site area goal, and neither routed on Metal1. The evaluating network keeps the widths of the unfooted and unheaded cells (0.74 um nMOS and 1.12 um pMOS), and the network that does not evaluate stays at 0.30 um.

Y crosses over the source of the foot and of the header on its way between the strips, so that node has one contact, next to the rail. The foot's other node appears twice in the ndiff strip, at its left end and between B and the foot, and the two are joined by a Metal1 strap that runs beside the rail, under the inner contact of Y. The header's other node is drawn the same way in the pdiff strip. The strap and that contact need a node at least 0.6 um high, so A and B of these cells cannot be narrowed below 0.6 um in this arrangement.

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
| avd_nor2a_1 | MP0 | pMOS | A | 0.30 | pull-up, in series with MP1 |
| avd_nor2a_1 | MP1 | pMOS | B | 0.30 | pull-up, in series with MP0 |
| avd_nor2a_1 | MP2 | pMOS | CLK | 0.74 | pre-charge |
| avd_nand2b_1 | MP0 | pMOS | A | 1.12 | pull-up |
| avd_nand2b_1 | MP1 | pMOS | B | 1.12 | pull-up |
| avd_nand2b_1 | MN0 | nMOS | A | 0.30 | pull-down, in series with MN1 |
| avd_nand2b_1 | MN1 | nMOS | B | 0.30 | pull-down, in series with MN0 |
| avd_nand2b_1 | MN2 | nMOS | CLK | 0.74 | pre-discharge |
| avd_nor2af_1 | MN0 | nMOS | A | 0.74 | pull-down, in series with MN2 |
| avd_nor2af_1 | MN1 | nMOS | B | 0.74 | pull-down, in series with MN2 |
| avd_nor2af_1 | MN2 | nMOS | CLK | 0.96 | foot |
| avd_nor2af_1 | MP0 | pMOS | A | 0.30 | pull-up, in series with MP1 |
| avd_nor2af_1 | MP1 | pMOS | B | 0.30 | pull-up, in series with MP0 |
| avd_nor2af_1 | MP2 | pMOS | CLK | 0.74 | pre-charge |
| avd_nand2bh_1 | MP0 | pMOS | A | 1.12 | pull-up, in series with MP2 |
| avd_nand2bh_1 | MP1 | pMOS | B | 1.12 | pull-up, in series with MP2 |
| avd_nand2bh_1 | MP2 | pMOS | CLK | 1.24 | header |
| avd_nand2bh_1 | MN0 | nMOS | A | 0.30 | pull-down, in series with MN1 |
| avd_nand2bh_1 | MN1 | nMOS | B | 0.30 | pull-down, in series with MN0 |
| avd_nand2bh_1 | MN2 | nMOS | CLK | 0.74 | pre-discharge |

The network that does not evaluate is kept at minimum width. This lowers the input capacitance and speeds up dynamic mode. Note that the static output edge driven by that network is slow: Y rising in the Type-A cells and Y falling in the Type-B cells.

## Footprint

| cell | sites | width (um) | height (um) |
|---|---|---|---|
| avd_nor2a_1 | 5 | 2.40 | 3.78 |
| avd_nand2b_1 | 5 | 2.40 | 3.78 |
| avd_nor2af_1 | 5 | 2.40 | 3.78 |
| avd_nand2bh_1 | 5 | 2.40 | 3.78 |

Every cell takes 9.072 um2, the area that `signoff` reports from the LEF outline in the `make test` run of this release. That is the footprint of the PDK's three-input cells, and the 4-site footprint of sg13g2_nor2_1 and sg13g2_nand2_1 is not reached. In avd_nor2a_1 the straight gate poly puts the two series devices on the contacted pitch of the other strip, so the diffusion spans 1.86 um, and with the side margins for Act.b and pSD.c the cell needs 2.08 um. The footed and headed cells have three gate columns in both strips and fit the same 5 sites.

VSS runs on Metal1 along the bottom edge and VDD along the top edge, and the cells contain their own well and substrate ties. The pins are on Metal1. Each signal pin covers a crossing of the vertical routing tracks (x = k * 0.48 um) and the horizontal ones (y = k * 0.42 um), with at least half a Metal1 width around it.

| pin | avd_nor2a_1 (um) | avd_nand2b_1 (um) | avd_nor2af_1 (um) | avd_nand2bh_1 (um) |
|---|---|---|---|---|
| A | (0.48, 1.68) | (0.48, 1.68) | (0.48, 1.68) | (0.48, 1.68) |
| B | (0.96, 1.68) | (0.96, 1.68) | (0.96, 1.68) | (0.96, 1.68) |
| CLK | (1.44, 1.68) | (1.44, 1.68) | (1.44, 1.68) | (1.44, 1.68) |
| Y | (1.92, 1.68) | (1.92, 1.68) | (1.92, 1.26) | (1.92, 2.10) |

## Timing, power and capacitance

The figures below are read from views/avdyn_tt.lib and views/avdyn_ss.lib, which `avdyn char` wrote from ngspice runs on the extracted netlists at commit 804d304 (see doc/characterisation.md). The figures of avd_nor2a_1 and avd_nand2b_1 are the same as at commit 27d3c61. The PDK's figures are read from its Liberty of the same corner. Delays and slews are taken at the middle of the table, an input slew of 0.3294 ns and a load of 64.8 fF.

| corner | cell | A to Y, Y falls (ns) | A to Y, Y rises (ns) | fall slew (ns) | rise slew (ns) | A (fF) | CLK (fF) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|
| tt | avd_nor2a_1 | 0.301 | 1.514 | 0.216 | 1.887 | 1.81 | 1.07 | 70.5 |
| tt | sg13g2_nor2_1 | 0.344 | 0.529 | 0.261 | 0.550 | 3.04 | | 82.9 |
| tt | avd_nand2b_1 | 0.835 | 0.333 | 0.932 | 0.282 | 2.01 | 1.30 | 83.4 |
| tt | sg13g2_nand2_1 | 0.455 | 0.365 | 0.399 | 0.312 | 2.89 | | 81.2 |
| tt | avd_nor2af_1 | 0.379 | 1.516 | 0.326 | 1.891 | 1.55 | 2.88 | 70.8 |
| tt | avd_nand2bh_1 | 0.836 | 0.497 | 0.931 | 0.517 | 1.73 | 3.08 | 80.5 |
| ss | avd_nor2a_1 | 0.405 | 2.413 | 0.334 | 3.043 | 1.74 | 1.02 | 354.6 |
| ss | sg13g2_nor2_1 | 0.469 | 0.774 | 0.375 | 0.839 | 2.84 | | 408.9 |
| ss | avd_nand2b_1 | 1.357 | 0.448 | 1.591 | 0.420 | 1.94 | 1.24 | 475.1 |
| ss | sg13g2_nand2_1 | 0.650 | 0.492 | 0.616 | 0.438 | 2.72 | | 316.2 |
| ss | avd_nor2af_1 | 0.542 | 2.417 | 0.527 | 3.043 | 1.50 | 2.77 | 261.1 |
| ss | avd_nand2bh_1 | 1.358 | 0.718 | 1.591 | 0.802 | 1.68 | 2.94 | 566.9 |

The evaluating edge (Y falling in the Type-A cells, Y rising in the Type-B cells) of avd_nor2a_1 and avd_nand2b_1 is 9 to 14 % faster than the same edge of the PDK cell at both corners, with 30 to 40 % less input capacitance on A. The other edge, driven by the minimum-width series network, is 1.8 to 3.1 times slower than the PDK cell's. B gives figures within 1 % of A's. Leakage is the mean over the legal states and counts the power of every source, inputs held high included.

The foot makes the evaluating edge of avd_nor2af_1 26 % slower than that of avd_nor2a_1 at tt and 34 % slower at ss. The header makes the evaluating edge of avd_nand2bh_1 49 % and 60 % slower than that of avd_nand2b_1. Against the PDK cells at tt, the footed NOR is 10 % slower and the headed NAND 36 % slower. The other edge is within 0.5 % of the unfooted or unheaded cell's. Input A of the footed and headed cells has 13 to 14 % less capacitance than in the cells without foot or header, and the cause of that difference was not studied. CLK drives two devices in these cells, so its capacitance is 2.4 to 2.7 times higher. Because every state is legal, their leakage is the mean over all eight states.

The Liberty of avd_nor2a_1 and avd_nand2b_1 has arcs from A and B only. CLK has a capacitance and no arc, because no legal CLK edge moves Y. Every CLK edge that would move Y starts or ends in the fight state: in avd_nor2a_1, CLK rising with A high starts in it, and CLK falling with A high ends in it. avd_nor2af_1 and avd_nand2bh_1 have no fight state and have both CLK arcs, with every side state that lets CLK move Y in their `when`. At tt and the middle of the table, CLK to Y is 0.364 ns (Y falls, evaluation) and 0.439 ns (Y rises, pre-charge) in avd_nor2af_1, and 0.492 ns (Y rises, evaluation) and 0.308 ns (Y falls, pre-discharge) in avd_nand2bh_1. Each arc's `when` names the side inputs at which it moves Y: `!B&CLK` for A of avd_nor2a_1 and `B&!CLK` for A of avd_nand2b_1. The Verilog models give Y as X in the fight state.
