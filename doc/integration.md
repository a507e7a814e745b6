# Using Avdyn in an OpenROAD-flow-scripts design

Avdyn cells go into a design next to sg13g2_stdcell cells, on the same CoreSite rows and rails. The double-height cells, such as the DCO slice avd_dcoseg8, stand on rows of their own site over pairs of CoreSite rows. You instantiate each Avdyn cell by name in your RTL, drive its CLK pins from a named kit cell, and add a few lines to the design's config.mk and SDC so that OpenROAD-flow-scripts (ORFS) reads the Avdyn views and leaves the cells and their CLK nets alone. The block in block/ is built this way by `make block`, and `signoff` checks its GDS for DRC and LVS.

## Views

| file | contents |
|---|---|
| views/avdyn.lef | abstracts of every cell, with the double-height site of later releases |
| views/avdyn_tt.lib | Liberty at tt, 1.20 V, 25 C |
| views/avdyn_ss.lib | Liberty at ss, 1.08 V, 125 C |
| views/avdyn.v | Verilog models for simulation |
| views/avdyn_dco_tt.lib, views/avdyn_dco_ss.lib, views/avdyn_dco.v | the DCO control cells, which have pins and no logic model; they are members of the oscillator and are not placed on their own |
| views/avdyn.sdc | lines for your SDC |
| views/avdyn_tracks.tcl | routing tracks, named by MAKE_TRACKS |
| views/avdyn_hide_double_rows.tcl | takes the double-height rows out before pdngen, named by PRE_PDN_TCL |
| views/avdyn_restore_double_rows.tcl | puts them back after pdngen, named by POST_PDN_TCL |
| build/gds/avd_*.gds | layouts, written by `make layouts` |

The GDS is not committed, so run `make layouts` (or `make`) in an Avdyn checkout first.

## Antenna figures

Every signal pin in views/avdyn.lef carries antenna figures in the same form as the kit's LEF. An input pin has `ANTENNAMODEL OXIDE1` and `ANTENNAGATEAREA`, the sum of W x L over every transistor whose gate the pin drives. An output pin has `ANTENNADIFFAREA`, the source and drain diffusion that the pin's net contacts. `avdyn layout` takes both from the drawn geometry of each cell. The gate area is the pin's GatPoly over Activ, and the diffusion area is the Activ left between the gates in every piece that holds a contact of the pin's net. A change of layout therefore moves the figures. For example, A of avd_nor2a_1 drives a 0.15 um pMOS and a 0.74 um nMOS, so it has 0.1157 um2 of gate, and Y of avd_nor2a_1 has 0.5433 um2 of diffusion.

OpenROAD's antenna check (check_antennas), the global router's antenna repair and the detailed router take the gate area of a net from these figures. Without them a net that ends on Avdyn inputs has no gate area and is never flagged. `make block-test` reads build/block/6_final.odb with `openroad -python` and checks that every signal pin of every Avdyn instance in the routed database holds the figure of build/lef/avdyn.lef. For the R1 block before the DCO slices were added, it reported 96 input pins and 32 output pins of 32 instances. The block's route log (build/block/orfs/logs/ihp-sg13g2/avdyn_block/base/5_2_route.log) reports `Found 0 net violations` from check_antennas, because the block's nets are short. No run here has yet shown a violation on an Avdyn input being flagged or repaired.

## config.mk

Add these lines to the config.mk of your design, with `AVDYN` set to the Avdyn checkout:

```make
export ADDITIONAL_LEFS += $(AVDYN)/views/avdyn.lef
export ADDITIONAL_GDS += $(wildcard $(AVDYN)/build/gds/avd_*.gds)
export ADDITIONAL_TYP_LIBS += $(AVDYN)/views/avdyn_tt.lib
export ADDITIONAL_SLOW_LIBS += $(AVDYN)/views/avdyn_ss.lib
export DONT_USE_CELLS += $(shell sed -n 's/^MACRO //p' $(AVDYN)/views/avdyn.lef)
export MAKE_TRACKS = $(AVDYN)/views/avdyn_tracks.tcl
```

| line | reason |
|---|---|
| ADDITIONAL_LEFS | The flow places and routes against the abstracts. |
| ADDITIONAL_GDS | The final merge takes the layout of each cell from these files. |
| ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS | The ihp-sg13g2 platform builds its Liberty list from these two and ADDITIONAL_FAST_LIBS. It ignores ADDITIONAL_LIBS, so synthesis would stop on every avd_* instance. |
| DONT_USE_CELLS | Left to itself, ABC maps generic logic onto the DML gates. An avd_nor2a_1 used as an OAI21 puts CLK low with an input high, which is the fight state. The line lists every MACRO of the LEF, so new cells are covered. |
| MAKE_TRACKS | Every kit and Avdyn pin lies on a crossing of 0.48 um columns and 0.42 um rows, which are also the pitches of the tech LEF. The platform's script makes Metal1 tracks at 0.48 um both ways and Metal2 tracks at 0.42 um both ways, so its Metal1 rows and Metal2 columns miss the pins. views/avdyn_tracks.tcl makes 0.48 um by 0.42 um tracks on Metal1 to Metal5. |

There is no ff Liberty yet, so leave ADDITIONAL_FAST_LIBS alone and run no analysis at the fast corner.

The block also sets `FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2`, which leaves out the platform's decap cells, and a fixed `OR_SEED` for the detailed router. Two runs of the block in the same folder on 8 cores gave the same database at every step. Neither line is needed for Avdyn. A trial run of the block with sg13g2_decap_4 and sg13g2_decap_8 added to FILL_CELLS passed `signoff`'s routed DRC and LVS as well, with 1502 devices against 794.

## Double-height rows

A design with avd_dcoseg8 or another double-height cell needs rows of AvdynDoubleSite, and a hook that places the cells with their taps. Add these lines to config.mk as well:

```make
export ADDITIONAL_SITES = AvdynDoubleSite
export PRE_PDN_TCL = $(AVDYN)/views/avdyn_hide_double_rows.tcl
export POST_PDN_TCL = $(AVDYN)/views/avdyn_restore_double_rows.tcl
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(DESIGN_DIR)/place_slices.tcl
```

| line | reason |
|---|---|
| ADDITIONAL_SITES | The floorplan lays a row of AvdynDoubleSite over every pair of CoreSite rows, alternately R0 and MX. The lower CoreSite row of each pair is R0, so VSS runs along both outer edges of the pair and VDD along the middle, as in the cell. The CoreSite rows stay. The OpenROAD of this machine adds these rows even without the line, as soon as the netlist holds a cell of that site, so the line mainly states what the floorplan holds. |
| PRE_PDN_TCL, POST_PDN_TCL | pdngen draws a Metal1 rail along both edges of every row and takes each rail's net from the row's orientation. On a double-height row it puts VDD on a rail that the CoreSite rows give to VSS, at every second pair. In tests/block/run_row_cases.sh, the platform's pdn.tcl without the two scripts puts VDD on 5 of the 19 Metal1 rails of a small floorplan, and with them on none. The first script removes the double-height rows and keeps their fields, and the second creates them again after pdngen. |
| PRE_GLOBAL_PLACE_SKIP_IO_TCL | The taps are not in the netlist, and neither the placer nor the legaliser keeps a cell within reach of one, so a hook of your design places the double-height cells and their taps, fixed, before the first global placement. |

The hook of the block, block/place_slices.tcl, can serve as a model. It takes the lowest R0 row of AvdynDoubleSite and orders the avd_dcoseg8 instances by name. It puts an avd_tapdh_1 before the first slice and after every second slice, so that every slice device lies within 10.08 um (one slice width) of a tap, well inside the 20 um of the datasheet. It starts the chain at the left end of the row, or further right, past every power-grid via stack that would fall under it, because the Via1 and Metal2 of a stack would meet the Metal2 inside a slice. The taps are created by the hook, so they are not in your RTL, and every instance of the chain gets the status FIRM (FIXED in DEF), which the placer, the legaliser and the resizer keep. The hook stops the flow when the floorplan has no such row, when the CoreSite row under it is not R0, and when the chain finds no room.

The block places no avd_filldh_1, _2 or _4. Every gap of its double-height row lies over CoreSite rows, and filler_placement fills those with the kit's fill cells like any other gap. A trial of filler_placement with sg13g2_fill_1 and sg13g2_fill_2 on the block's CTS database filled every gap and passed check_placement. The double-height fill cells are meant for regions that hold double-height rows only (see the datasheet).

## SDC

Append views/avdyn.sdc to your SDC. `make block` does the same, so the block is built with exactly these lines.

A segment clock is data to the Avdyn cells. It is never named in a create_clock, and CLK is a plain input with no timing check in the Liberty. Paths through the DML gates are timed from and to your flip-flops like any other logic.

The set_dont_touch line keeps the resizer off every net that reaches a CLK pin. A buffer on part of such a net would skew the pre-charge edge between stages. In the block, with the line removed, the resizer put a sg13g2_buf_1 on part of the segment clock net to repair a fanout violation, and the block test caught it. The line must take effect before the floorplan step, because that step starts removing and inserting buffers. ORFS reads your SDC when it writes the synthesised database (1_synth.odb), and the nets' dont_touch flag is kept in the database from then on. The SDC that ORFS writes for later steps no longer holds the line. Put dont_touch on the nets, not on the instances. In the routability probe of the plan (Avdyn architecture, The block), set_dont_touch on 192 DML gates between kit flip-flops made placement stop with RSZ-3006, because the resizer could not buffer the nets that the gates drive. The smaller R1 block, 32 gates at 20 % utilisation, routed with dont_touch on its instances as well, and no buffer was inserted on a CLK net, so it does not show that failure.

## RTL

Instantiate every Avdyn cell by name, and drive every segment clock from a kit cell that you also instantiate by name, so that the block test can find the driver in both the RTL and the netlist. Drive the CLK of avd_dcoseg8 from an sg13g2_inv_4 or a stronger cell (see the datasheet). A chain of alternating cells needs the segment clock on its Type-A stages and its complement on its Type-B stages. A stage whose input comes from flip-flops, static logic or another segment must be a footed or headed cell (avd_nor2af_1 or avd_nand2bh_1), because such an input need not hold the pre-charge level. The unfooted and unheaded cells may follow only other DML stages of the same segment. See the datasheet for the legal inputs of each cell.

## Block test

scripts/block_route_log.py reads the route logs of the flow. Pin access runs before global routing (`pin_access`, in 5_1_grt.log) and again at the start of detailed routing (5_2_route.log), and it prints DRT-0073 (no access point) for an instance pin that it cannot reach. The OpenROAD of this machine prints it as an error and stops the flow at the first such pin, so the log names one pin, and other pins of the same or other cells may fail as well. The check fails on every DRT-0073 line, for an Avdyn pin and for a kit pin alike, because either leaves a net that cannot be routed. It names the instance, the pin and the cell. It also fails when a log is missing or unreadable, when pin access did not start or did not end, when a DRT-0073 line has another form, and when the last violation count of the detailed router (DRT-0199) is not 0 or is not followed by the end of detailed routing (DRT-0198).

scripts/block_check.py reads the RTL and one or more netlists with Yosys and compares them. It fails when an Avdyn instance that the RTL names is missing or has another type, when the netlist holds an Avdyn instance that the RTL does not name, and when the net on a CLK pin is driven by any instance other than the one that drives it in the RTL. A driver that the flow resized keeps its name and passes. `make block-test` runs it on the block's synthesised netlist (1_2_yosys.v) and routed netlist (6_final.v):

```sh
python3 scripts/block_check.py --top avdyn_block --rtl block/avdyn_block.v \
    --liberty SG13G2_TYP_LIB --liberty build/views/avdyn_tt.lib NETLIST...
```

ORFS writes 6_final.v without the cells that it takes to be physical only, which include every cell with no Liberty and no signal pin, so the taps are not in it and the check does not see them. A netlist that holds a tap fails the check, because Yosys finds no model for it. `make block-test` runs the route log check, the netlist check and the antenna check in turn, and fails after the last one if any of them failed.

## The R1 block

avdyn_block holds four lanes of eight stages, Type-A and Type-B alternating, 32 DML gates in all. The first stage is avd_nor2af_1 and takes A and B straight from the launch flip-flops. The second stage is avd_nand2bh_1 and takes B from the launch flip-flop of the next lane. The third to sixth stages are avd_nor2a_1 and avd_nand2b_1, and the last two are avd_nor2a_2 and avd_nand2b_2. Each of these takes A from its own lane and B from the next lane. Kit flip-flops launch the lanes and capture their outputs, and a 4-bit kit counter makes the segment clock from its lowest bit.

The block also holds a chain of two DCO slices (avd_dcoseg8) on its lowest double-height row, placed as tap, slice, slice, tap. Their clock comes from an sg13g2_inv_4 of its own (u_slice_drive), driven by the complement of the segment clock, so the slices evaluate and pre-charge with the Type-A stages. Launch flip-flops drive IN of the first slice and EN of both, OUT of the first slice is IN of the second, and a flip-flop captures OUT of the second. The headed first stage of each slice takes its inputs at any level during pre-charge, so no other gating is needed. At the end of each evaluation the chain output is the launched IN with EN high, and low with EN low.

| port | direction | description |
|---|---|---|
| clk | input | flip-flop clock, 10 ns in the SDC |
| rst_n | input | asynchronous reset, low active |
| dynamic | input | high: the segment clock toggles each cycle; low: it is held high (static mode) |
| din[3:0] | input | lane inputs |
| dout[3:0] | output | lane outputs, captured at the end of each evaluation |
| count[3:0] | output | counter |
| slice_in | input | IN of the first slice, through a launch flip-flop |
| slice_en | input | EN of both slices, through a launch flip-flop |
| slice_out | output | OUT of the second slice, captured at the end of each evaluation |

In static mode every cycle launches and captures. In dynamic mode the lanes and the slices pre-charge for one cycle and evaluate for the next, and the launch and capture flip-flops load only on the edge that ends an evaluation.

The figures below come from `make block-flow`, `make block-test` and `signoff run signoff/avdyn.toml` in a fresh clone of commit a6033e2 on 8 cores, the run of doc/ci_time.md. Timing is at tt, the corner of the flow's Liberty list.

| figure | value |
|---|---|
| synthesised cell area | 1549 um2, of which 472 um2 are Avdyn cells and 152 um2 the two slices |
| core | 87.4 x 83.2 um at 20 % utilisation |
| chain | row ROW_0 at y = 18.90 um, taps at x = 32.64 and 53.28 um, slices at 33.12 and 43.20 um |
| pin access and detailed routing | no DRT-0073, 0 violations |
| worst setup slack at tt | 5.52 ns |
| flow time | 83 s on 8 cores |
| `signoff` routed | DRC clean, LVS 1038 devices match, 1633 instances with fill |

The figures below come from `make block-flow` and `signoff run` in a fresh clone of commit 273ad25 on 8 cores, the run of doc/ci_time.md, before the slices were added.

| figure | value |
|---|---|
| synthesised cell area | 1181 um2, of which 319 um2 are Avdyn cells |
| core | 76.3 x 71.8 um at 20 % utilisation |
| worst setup slack at tt | 5.57 ns, from the dynamic input through the segment clock driver, CLK of an avd_nor2af_1 and the seven stages after it |
| flow time | 58 s on 8 cores, 72 s on 2 |
| `signoff` routed | DRC clean, LVS 794 devices match, 1247 instances with fill |
