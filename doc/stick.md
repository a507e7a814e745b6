# Stick source

A stick source describes one cell as the order of its transistors along two diffusion strips, without coordinates. You name the cell and its pins, give its logic function and legal inputs, and list each strip from left to right as diffusion nodes and gates, with a width for every gate. `avdyn layout` places these items against the kit's rule table and the cell template, draws the rails, ties, wells and implants, routes the cell's Metal1 and writes its GDS and LEF. The pdiff strip lies in the NWell below the VDD rail, and the ndiff strip lies above the VSS rail. Each gate in a strip is one transistor, and the nodes on either side of it are its source and drain. The gate length is always Gat_a (0.13 um).

A tap or fill cell has no strips. Its source names the site, the width and the supply pins, and the cell is drawn from the template alone (see "Tap and fill cells" below).

The stick source is not the schematic. Each cell's schematic (cells/NAME.cdl) is a CDL file of its own that is never derived from the strips, and LVS compares the extracted layout with it. A wrong node or gate in a strip therefore fails LVS instead of being copied into both views. Name the source after its cell, because the Makefile builds cells/NAME.stick for every name in CELLS. Rule names in this guide are those of the kit's rule table, which are defined in "SG13G2 Process Design Rules".

## Placement

The items of each strip are placed from left to right, each as close to the one before as the rules allow. A contact centre lies Cnt_a/2 + Cnt_f + Gat_a/2 = 0.255 um from the next gate centre, and the two gates around an uncontacted node lie Gat_a + Gat_b = 0.31 um apart. A contacted node is as tall as the wider of the gates beside it, and at least Cnt_a + 2 Cnt_c (0.30 um). Where a node is taller than its gate, the gate keeps Gat_d from the wider diffusion of the node and the pitch grows to 0.285 um.

Gates of one net are paired between the strips so that the pairs never cross: the pairing is the longest common subsequence of the two strips' gate lists. Where several pairings are equally long, the gates of each net are taken in their order of appearance, the first A in pdiff with the first A in ndiff and so on. Each pair shares one straight poly column, and items are moved to the right until both gates of every pair line up. A gate without a partner runs from its own strip to the poly contact row. If A comes before B in pdiff but after it in ndiff, only one of the two nets is paired and the other gets a column in each strip, which the router joins through their poly contacts.

Each strip is anchored at its outer edge, pdiff at its top towards VDD and ndiff at its bottom towards VSS, so narrow devices leave the middle of the cell free for wiring. With the committed template the pdiff strip has 1.24 um of room and the ndiff strip 0.96 um. Every device width must lie between Act_a (0.15 um) and the room of its strip.

The poly contacts sit in one row between the strips (y = 1.68 um with the committed template). Each is placed on a 0.48 um vertical track where it can be, and the devices are slid across the cell in 5 nm steps to put as many contacts on tracks as possible. Gates of one net that stand side by side share one poly bar and one contact, which leaves room in the row for Metal1 to cross.

The cell width is the diffusion span plus 0.11 um on each side (for Act_b to the next cell and pSD_c within the cell), rounded up to whole 0.48 um sites. A `sites` statement fixes the width instead. The router (src/route) then joins each net's Metal1 and brings every signal pin onto a crossing of the 0.48 um and 0.42 um routing tracks. The power and ground pins are the rails.

In a cell on a double-height site the shared VDD rail parts the two halves, so a net that joins them cannot be routed on Metal1 alone. There the router may also place Via1 and Metal2, with the spacing, enclosure and area rules of the rule table (Mn_b, Mn_e, V1_b, V1_c, V1_c1, Mn_c, Mn_d). Every join is tried on Metal1 first, and vias are placed only where Metal1 cannot complete it. A full pad row leaves Metal1 no way across, so most nets that join the two strips of a half take a Metal2 hop over it. While a net is routed, Metal2 keeps clear of the poly contacts and of the inner ends of the node straps of every net not routed yet, so that each keeps room for its own via. The long nets, which cross the VDD rail, are routed first, and a net that cannot be completed starts the next of up to 30 rip-up rounds. A join whose two vias would stand closer than V1_b is searched again, up to 8 times, away from them. If the cell still does not route after 30 rounds, it is routed once more from the start, and in that pass a join whose every path is refused because the Metal1 under one of its vias falls short of M1_d, as on a node strap with one contact, is searched again with that Metal1 lengthened. A strip of wire width then runs from the via's centre, up, down, right or left, whichever first keeps its spacing from other nets, and grows in 10 nm steps up to 1 um until the piece reaches M1_d. A cell that routes in the first pass keeps the shapes it had without this step, and avd_dcomode is the one committed cell that needs the second pass. Metal2 is kept 0.105 um (half of Mn_b) inside every edge of the cell. The LEF lists a net's Via1 and Metal2 in the port of its pin, beside the pin's Metal1, and every other net's under OBS. The two VSS rails are not joined inside the cell, because the neighbouring cells and the supply grid of the block join them. Single-height cells are routed on Metal1 only.

### Pin landings

A block's router reaches a pin on Metal1 through a Via1 whose Metal2 must then leave the via along the Metal2 direction of the kit's technology LEF, which is vertical. OpenROAD's pin access tries a via at a few places of each rectangle of the pin: the track crossings, the half-track crossings and the centre, among others. It keeps a place only if the via's Metal2 pad and a Metal2 wire of width Mn_a running north or south from the via's centre for three widths, with the half-width extension at its end (0.7 um in all), keep their spacing from the cell's other Metal2. A pin with no such place stops the flow with DRT-0073. The 0.7 um comes from scripts/pin_access_probe, which runs OpenROAD's pin access on one avd_dcoseg8 (`PROBE_LEF=build/lef/avdyn.lef openroad -exit -no_init scripts/pin_access_probe/probe.tcl`). On a LEF of an earlier layout of the slice, with the Metal2 of CLK that ran south of IN moved step by step, IN had an access point while that Metal2 stayed 0.91 um from the via's centre and none at 0.905 um.

A landing is therefore a Via1 cut at a track crossing, a half-track crossing or the centre of a rectangle of the pin's Metal1 in the LEF, whose cut keeps V1_b from every other net's Via1, and whose Metal2 pad (0.29 by 0.20 um, along either axis) and way out north or south keep Mn_b, or Mn_e beside a wide line, from every other net's Metal2. OpenROAD tries a few more places, such as those where the via's Metal1 lines up with an edge of the pin, so the rule can refuse a pin that OpenROAD could reach. The rule leaves out any other check that OpenROAD makes on the via, and it was compared with OpenROAD's pin access on the pins of avd_dcoseg8 only.

A pin whose own net has Via1 and Metal2 in the cell (OUT and CLK of avd_dcoseg8) is reached on that Metal2, which the LEF lists in its port. A pin that is a single poly contact (IN and EN of avd_dcoseg8) has only its pad. When every net is routed, the router looks for a landing at each such pin's crossing. Where other nets' Metal2 boxes it in, it takes the landing and way out that the fewest routed nets block, keeps them from every net from then on, takes up those nets' wires and routes them again around it. If one of them cannot be routed, the next rip-up round starts with the landing kept from the start. Landings are not kept for pins with more metal, because keeping one for every pin while the nets were routed took the Metal2 room that avd_dcoseg8 needs. The crossing that each signal pin reaches, where its label goes, is one with a landing wherever the pin has one.

The LEF writer then looks for a landing on every signal pin and refuses a pin that has none (see Checks), naming every net whose Metal2 or Via1 stood in the way. Single-height cells have no Metal2, so each of their pins has a landing wherever its Metal1 is. The Metal1 pad that the block's router adds around the via may still reach past the pin's metal, which signoff/pending lists as plan:pins rows.

## Statements

Each statement takes one line, and `#` starts a comment that runs to the end of the line. Text in double quotes is read as one word. A name starts with a letter or an underscore and contains only letters, digits and underscores. `pin` may be given once per pin, and every other statement at most once.

| statement | form | needed | meaning |
|---|---|---|---|
| cell | `cell NAME` | always | cell name in the GDS and LEF |
| sites | `sites COUNT` | in a cell without strips | fixed width in 0.48 um sites, from 1 to 200 |
| site | `site NAME` | no | site of the cell's template, CoreSite by default (AvdynDoubleSite for a double-height cell) |
| ties | `ties` | no | in a cell without strips, draw the ties under every rail |
| pin | `pin NAME input\|output\|inout\|power\|ground` | one power and one ground pin | one pin of the cell |
| function | `function PIN = "EXPRESSION"` | with an output pin, unless the cell has `bench` | logic function of the output pin |
| bench | `bench NAME` | no | testbench that judges a cell without a function, such as `dco` |
| legal | `legal "EXPRESSION"` | no | inputs under which the cell may be used |
| precharge | `precharge "EXPRESSION"` | no | inputs under which the clocked device sets the output to its idle level |
| stages | `stages COUNT` | no | stages on the longest path from an input to the output, from 1 (the default) to 64; the characteriser's settling window grows with it |
| pdiff | `pdiff NODE GATE NODE ... NODE` | with ndiff | pMOS strip, left to right |
| ndiff | `ndiff NODE GATE NODE ... NODE` | with pdiff | nMOS strip, left to right |
| upper pdiff | `upper pdiff NODE GATE NODE ... NODE` | with upper ndiff, in a double-height cell | pMOS strip of the upper half |
| upper ndiff | `upper ndiff NODE GATE NODE ... NODE` | with upper pdiff, in a double-height cell | nMOS strip of the upper half |

Expressions are written in the Liberty style with names, 0, 1, `!`, `&`, `^`, `|` and parentheses, where `!` binds tightest and `|` loosest. They may name input pins only. The generator checks them but draws nothing from them. Because `signoff` reads its own `legal` and `precharge` keys from signoff/avdyn.toml, write the same expressions there.

A cell has one output pin, because only one `function` is allowed and every output pin needs one, unless a testbench judges the cell (see below). A gate may be an input or inout pin, a supply pin (a device tied off) or a node of the cell, which lets a source describe several stages in a row.

### Cells judged by a testbench

Some cells have no function that Liberty can state, such as the control cells of the oscillator (avd_dcoctl, avd_dcoclk4 and avd_dcomode), which have several outputs each. Such a cell names the testbench that judges it with `bench` and has no `function`. It may then have any number of output pins. `legal` and `precharge` are refused beside `bench`, because both qualify the function that such a cell lacks. `stages` is accepted and lengthens the characteriser's settling window as for any other cell. Every strip, pin and node check applies as usual.

tests/cases/bench/avd_bench_case.stick is two inverters side by side:

```
cell avd_bench_case

pin A input
pin B input
pin Y output
pin Z output
pin VDD power
pin VSS ground

bench somebench

pdiff Y A/0.74 VDD B/0.74 Z
ndiff Y A/0.50 VSS B/0.50 Z
```

The layout and the LEF treat it like any other cell, and each output gets its own PIN with DIRECTION OUTPUT. `avdyn char` and `avdyn verilog` give it its pins without a logic model (see doc/characterisation.md). The generator runs no testbench, and `bench` only records which one judges the cell.

## Strip items

A strip alternates nodes and gates. It starts and ends with a node and holds at least one gate.

| item | example | draws |
|---|---|---|
| `NET` | `Y` | contacted node with as many contacts as fit at a pitch of Cnt_a + Cnt_b (0.34 um), centred and joined by a Metal1 strap |
| `NET_out` | `VDD_out` | contacted node with one contact at its outer edge, next to the rail tie |
| `NET_in` | `Y_in` | contacted node with one contact at its inner edge, next to the poly contact row |
| `~NET` | `~net1` | uncontacted node, diffusion shared by the two gates beside it, which must have equal widths |
| `~NET` at a strip end | `~VSS` | the diffusion of a contacted end node, with no contact and no strap, so the node floats |
| `NET/WIDTH` | `A/0.74` | transistor with gate NET and width WIDTH in um, on the 5 nm grid |

Contacts keep M1_b from the poly contact metal, and a node that reaches towards the contact row can get fewer contacts than its height suggests. Nodes of one net are joined by the router, within a strip or across both, and a node named after the power or ground pin is joined to its rail. Note that the `_in` and `_out` endings are read from every node name. An internal node named `data_in` becomes node `data` with one inner contact. Gate names are read as written.

A floating end node is no part of a working cell, and LVS refuses it. It lets a planted fault remove the contacts of a strip end while every other shape of the cell stays where it was.

## Worked cell: avd_nor2a_1

cells/avd_nor2a_1.stick is a Type-A unfooted NOR2:

```
# Type-A NOR2, unfooted
cell avd_nor2a_1

pin Y output
pin A input
pin B input
pin CLK input
pin VDD power
pin VSS ground

function Y = "!((A|B)&CLK)"
legal "CLK|!(A|B)"
precharge "!CLK"

# Series pull-up at minimum width, pre-charge pMOS and pull-down carry the drive.
# Y leaves pdiff on its channel side and ndiff on its top, so it can pass the rail straps.
pdiff VDD A/0.15 ~net1 B/0.15 Y_in CLK/0.74 VDD_out
ndiff VSS_out A/0.74 Y B/0.74 VSS_out
```

The `cell` line names the cell. The pins are listed in the order of the `.SUBCKT` line of cells/avd_nor2a_1.cdl, with CLK as an ordinary input. The function, legal inputs and pre-charge condition are those of the datasheet. Without a `sites` line the width is rounded up from the devices.

Each gate in the strips, read with the nodes on either side of it, is one device of the schematic:

| strip | items | device | drain, gate, source | width (um) | role |
|---|---|---|---|---|---|
| pdiff | `VDD A/0.15 ~net1` | MP0 | net1, A, VDD | 0.15 | pull-up, in series with MP1 |
| pdiff | `~net1 B/0.15 Y_in` | MP1 | Y, B, net1 | 0.15 | pull-up, in series with MP0 |
| pdiff | `Y_in CLK/0.74 VDD_out` | MP2 | Y, CLK, VDD | 0.74 | pre-charge |
| ndiff | `VSS_out A/0.74 Y` | MN0 | Y, A, VSS | 0.74 | pull-down |
| ndiff | `Y B/0.74 VSS_out` | MN1 | Y, B, VSS | 0.74 | pull-down |

MP0 and MP1 share the uncontacted node net1, which needs no contact because nothing else connects to it, and their widths are equal as an uncontacted node requires. MN0 and MN1 share the contacted Y node between them. A and B appear once in each strip and in the same order, and each gets one straight poly column. The CLK gate is in pdiff only, and its poly runs down to the contact row.

The ndiff items are placed at the contacted pitch of 0.255 um. In pdiff the B gate is moved right to the column of the ndiff B gate, which stretches net1 to 0.51 um between gate centres. The pdiff Y node is 0.74 um tall and taller than B/0.15, which puts its centre 0.285 um from B, and the VDD node at the left end is 0.30 um tall and stands 0.285 um from A for the same reason. The diffusion spans 1.89 um, the margins bring this to 2.11 um, and the cell is rounded up to 5 sites (2.40 um). The poly contacts of B and CLK land on the tracks at x = 1.44 and 1.92 um. The contact of A cannot sit on the 0.96 um track and keep Gat_b from the B gate, so it stands at 0.835 um and the router joins it to the crossing at 0.96 um. This is a listed miss in signoff/pending.

The Y wire has to join the Y node in the middle of ndiff to the Y node near the right end of pdiff. The router takes it from the top of the ndiff Y strap to the left, above the short VSS strap at the left end of ndiff, up the left side of the cell past the poly contact row, and right along the lower edge of pdiff, where `Y_in` puts the pdiff Y contact. `VSS_out` and `VDD_out` keep the rail straps to one contact each, next to their rails. If the left-hand VSS node is written as plain `VSS`, its strap closes the path and the run stops with `net Y cannot be routed on Metal1`. The VDD node at the left end of pdiff is written plainly, because it is only 0.30 um tall and takes one contact anyway.

## Tap and fill cells

A double-height row is two kit rows, the upper one mirrored about the VDD rail. Its cells stand on the site AvdynDoubleSite (0.48 x 7.56 um), which the library LEF defines, and they are drawn from the double-height template, tech/sg13g2_template_dh.json. That template is derived from the measured one by `make template`, and it has these rails:

| rail | net | y span (um) |
|---|---|---|
| bottom edge | VSS | -0.22 to 0.22 |
| middle | VDD | 3.56 to 4.00 |
| top edge | VSS | 7.34 to 7.78 |

One NWell band (1.75 to 5.81 um) spans both pMOS halves around the VDD rail, and the pSD bands of the lower half are repeated, mirrored, in the upper half.

A source without `pdiff` and `ndiff` describes a tap or fill cell. It needs a `sites` statement and its power and ground pins, and it may have no signal pin. The cell is drawn across its width with every rail of the template on Metal1, every NWell and pSD band, and, if the source says `ties`, a tie strip with its contacts under each rail (substrate ties under VSS, an NWell tie under VDD). Nothing is routed. Each supply pin consists of its rails, and each rail carries its own label, so in a fill cell VSS is one pin of two unconnected shapes, which the abutting cells and the supply grid of the block join. The LEF class is CORE WELLTAP for a cell with ties and CORE SPACER for one without. The LEF of a cell on AvdynDoubleSite defines that site as well, because the kit does not.

cells/avd_tapdh_1.stick is the tap of the double-height rows:

```
# Double-height tap
cell avd_tapdh_1
site AvdynDoubleSite
sites 1

pin VDD power
pin VSS ground

# Ties the substrate under both VSS rails and the shared NWell under the VDD rail
ties
```

One site holds one contact in each tie strip, at x = 0.24 um. The fill cells avd_filldh_1, avd_filldh_2 and avd_filldh_4 have the same form without `ties`, in 1, 2 and 4 sites. Their schematics are subcircuits with the ports `VDD VSS` and no device.

The same form works in the single-height template, where a source without `site` gives a one-row fill or tap.

## Double-height logic cells

A double-height source with devices has four strips. `pdiff` and `ndiff` describe the lower half, between the lower VSS rail and the VDD rail, and `upper pdiff` and `upper ndiff` describe the upper half, which is drawn as a single-height half and then mirrored about the middle of the VDD rail (y = 3.78 um). Each upper pdiff device therefore lies just above the VDD rail and each upper ndiff device just below the top VSS rail. The source needs `site AvdynDoubleSite`. A `sites` statement fixes the width of both halves, and it must be at least what the wider half needs.

Each half is placed as a single-height cell would be, with the lower half of the double-height template. Both halves are then placed again at the width of the wider one, so the narrower half has room to spare. The cell carries the template's rails, NWell and pSD bands but no ties, because avd_tapdh_1 ties the wells of the double-height rows.

With no tie under the VDD rail, a pdiff gate tied to VDD is contacted under the rail itself: its poly runs up from the strip to a contact inside the rail's Metal1, and it takes no place in the pad row. To keep Gat_b between these contacts and the gate ends of both halves, pdiff strips in a double-height cell are anchored 0.03 um lower than in a single-height cell, which leaves them 1.21 um of room. Contacts of the two halves that would stand closer than Gat_b are joined by a poly bar. Gates tied to VSS stay in the pad row, because the outer rails abut kit rows whose ties lie under them. The template must be mirrored about its VDD rail. A template with other rails is refused with `FILE: the template of site NAME is no double-height template` or `is not mirrored about the middle of its VDD rail`.

The two VSS rails of a double-height cell are never joined inside it. The upper half's VSS nodes and gates are routed to the top rail and the lower half's to the bottom rail, and the block's supply grid joins the two rails, as it does in the fill and tap cells.

## Checks

`avdyn layout` reads every source of the run before it expands any cell, and it expands and routes every cell before it writes anything. A failed run writes no GDS or LEF at all, not even for the cells that passed, and exits with status 1. Each message is printed after `avdyn: error:`. The node checks report every node that fails, one line each.

| check | message |
|---|---|
| width is a number | `FILE:LINE: width 'TEXT' is not a number` |
| width is a plain decimal in um, at most 100 um | `FILE:LINE: width 'TEXT' is not a width in um` |
| width is a whole number of nm | `FILE:LINE: width 'TEXT' is no whole number of nm, so it is off the 5 nm grid` |
| width is on the 5 nm grid | `FILE:LINE: width 'TEXT' is off the 5 nm grid` |
| width is at least Act_a | `FILE:LINE: device NET/W is narrower than Act_a, the least Activ width (0.15 um)` |
| width fits its strip (for pdiff, 1.24 um and the VDD tie) | `FILE:LINE: device NET/W is too wide for the ndiff strip: at most 0.96 um fits between the poly contact row and the VSS tie` |
| width fits its strip in a double-height cell (for pdiff, 1.21 um and the VDD rail) | `FILE:LINE: device NET/W is too wide for the upper ndiff strip: at most 0.96 um fits between the poly contact row and the VSS rail` (in the lower half, `the ndiff strip`) |
| equal widths around `~NET` | `FILE:LINE: gates NET and NET around uncontacted node NET must have equal widths` |
| both strips, or neither | `FILE: both 'pdiff' and 'ndiff' strips are needed` |
| a cell without strips has a width | `FILE: a cell without diffusion strips needs a 'sites' statement` |
| `ties` only without strips | `FILE:LINE: 'ties' is for a cell without diffusion strips; a single-height cell with strips always has its ties, and a double-height one has none` |
| the site has a template | `FILE:LINE: no template of site NAME is given; give --template FILE for it` |
| a double-height template needs an upper half | `FILE: the template of site AvdynDoubleSite has 2 VSS and 1 VDD rails, and one pair of diffusion strips is drawn between one of each only; give the upper half with 'upper pdiff' and 'upper ndiff'` |
| both upper strips, or neither | `FILE:LINE: both 'upper pdiff' and 'upper ndiff' strips are needed` |
| an upper half has a lower half and a site | `FILE:LINE: the upper half needs the lower half's 'pdiff' and 'ndiff' strips` or `FILE:LINE: a cell with an upper half needs the 'site' of its double-height template` |
| strip holds a gate | `FILE:LINE: a strip needs at least one gate between two nodes` |
| strip alternates nodes and gates | `FILE:LINE: expected a gate/width after 'NET', found 'TEXT'` or `FILE:LINE: expected a diffusion node, found gate 'TEXT'` |
| strip ends properly | `FILE:LINE: a strip must end with a diffusion node` |
| every gate is an input pin, a supply or a node | `FILE:LINE: gate 'NET' is no input pin, supply or node of the cell` |
| power and ground pins exist | `FILE: the cell needs a power and a ground pin` |
| output pin has a function, unless the cell has `bench` | `FILE: no 'function' statement for output pin PIN` |
| no function beside `bench` | `FILE:LINE: 'function' and 'bench' exclude each other, because a cell judged by testbench NAME has no Liberty function` |
| no legal inputs or pre-charge beside `bench` | `FILE:LINE: 'legal' needs a function, and a cell judged by testbench NAME has none` (likewise `precharge`) |
| `bench` names one testbench | `FILE:LINE: usage: bench NAME` |
| function is of an output pin | `FILE:LINE: function of NAME, which is not an output pin` |
| expression parses | `FILE:LINE: legal: expression "TEXT": PROBLEM at character N` |
| expressions name input pins only | `FILE:LINE: function names NAME, which is not an input pin` (likewise `legal` and `precharge`) |
| every signal pin reaches a device | `FILE:LINE: pin PIN reaches no device: it is no gate and no diffusion node` (for an output pin, `it is no diffusion node`) |
| internal node joins two terminals | `FILE:LINE: node NET is no pin and touches only one device terminal` |
| internal node joins two pins | `FILE:LINE: node NET is no pin and leads only to PIN, so it joins no two pins` (or `leads to no pin`) |
| cell name is unique in the run | `FILE:LINE: cell NAME is also defined in FILE:LINE` |
| devices fit a fixed width | `FILE:LINE: the devices need N sites, the source allows M` |
| gate columns keep Gat_b | `FILE:LINE: gates NET and NET fall closer than the poly spacing; put a contacted node between them` |
| poly contacts fit the row | `FILE:LINE: no room for the poly contact of gate NET and the gate before it, NET, in the pad row: put a contacted node between them` |
| the gate poly keeps the Gat rules | `cell NAME: gate NET: poly at (X, Y) lies D um from the poly of gate NET, less than Gat_b (0.18 um)` (likewise Gat_a, Gat_c and Gat_d) |
| a jog crosses no other gate | `FILE:LINE: the jog of gate NET would cross the poly of gate NET` |
| jogged pads leave Metal1 a way across the pad row | `FILE:LINE: the pads leave Metal1 no way across the pad row, which needs a gap of M1_a and twice M1_b (0.52 um) between pads` |
| every input pin has gate area in the drawn layout | `cell NAME: input pin PIN drives no gate, so it has no antenna gate area` |
| every output pin contacts source or drain diffusion | `cell NAME: output pin PIN reaches no source or drain diffusion, so it has no antenna diffusion area` |
| every diffusion piece between gates holds contacts of one net | `cell NAME: one diffusion piece at X Y holds contacts of nets NET and NET` |
| every signal pin has a Via1 landing (see Pin landings) | `cell NAME: pin PIN is covered by the Metal2 of net NET: no Via1 on its Metal1 has a Metal2 pad and a way out north or south of three Metal2 widths that keep Mn_b (0.21 um) from other nets' Metal2, with V1_b (0.22 um) from their vias` |
| a cell with signal pins has a track grid | `cell NAME has no routing track grid, so no via can be placed on pin PIN` |

A gate that appears in both strips is normally one straight poly column, so its pdiff and ndiff devices share an x position. Where that costs a site, the expander tries a jog: each strip is packed on its own, and the gate's poly runs straight over each strip and is joined by its own bar in the pad row. The jogged layout is kept only if it is narrower, keeps Gat_b between every pair of poly shapes, and leaves Metal1 a gap of M1_a plus twice M1_b between the pads. None of the committed cells is narrower with a jog today. Every cell's drawn poly is checked against Gat_a, Gat_b, Gat_c and Gat_d before routing.

The pin and node checks of a source that names a site but has no upper half are made when the cell is expanded, because only its template shows whether the upper half is missing. A double-height source without its upper half is therefore refused for the missing half, even where a pin would reach no device without it.

The internal node checks catch a misspelt node. If `Y_in` is written `Q_in`, Q and net1 both lead back to VDD only, and both are reported. A statement given twice, an unknown statement or a line of the wrong form is refused with its line as well. A net that the router cannot join is reported as `FILE: CELL: net NET cannot be routed on Metal1 after 6 attempts` (`on Metal1 and Metal2 after 30 attempts` in a double-height cell), followed by the two pieces of metal it could not connect. If another net's Metal1 runs across the whole of a single-height cell between the two pieces, the message says so, because only Metal2 could cross it.

## Running avdyn

```
avdyn layout [--kit NAME] [--rules FILE] [--template FILE] [--out DIR] [--library-lef FILE] STICK...
```

| option | default | meaning |
|---|---|---|
| `--kit` | ihp-sg13g2 | the only kit supported, and the template must be measured from it |
| `--rules` | the kit's rule table under `$PDK_ROOT` | DRC rule table (libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json) |
| `--template` | ../share/avdyn/sg13g2_template.json beside the tool, and sg13g2_template_dh.json if a source has a `site` statement | cell template, once for each site; a source without `site` takes the first |
| `--out` | build | writes DIR/gds/CELL.gds and DIR/lef/CELL.lef for every source |
| `--library-lef` | none | also writes one LEF of all the run's cells, which defines the double-height site AvdynDoubleSite as well |

To try a source, run the tool from the repository with an output directory of your own:

```
build/cmake/bin/avdyn layout --out build/try cells/avd_nor2a_1.stick
```

The tool reports each cell as it expands, routes and writes it. `make layouts` runs it on every cell in CELLS and writes the library LEF. `make cells CELLS_ONLY="avd_nor2a_1 avd_nor2af_1"` runs it on the cells named and leaves build/lef/avdyn.lef as it was, because the library LEF must hold every cell.
