# Avdyn lines for a design's SDC

# A segment clock is data to Avdyn cells, so no create_clock names it. CLK of an Avdyn cell
# is a plain input with no timing check.

# Keep the resizer off every net that reaches a CLK pin. A buffer on part of such a net skews the
# pre-charge edge between stages, and a stage that pre-charges before the one that drives it
# fights for longer while its input still holds the evaluated level.
set avdyn_clk_nets [get_nets -of_objects \
    [get_pins -of_objects [get_cells -hierarchical -filter "ref_name =~ avd_*"] -filter "lib_pin_name == CLK"]]
set_dont_touch $avdyn_clk_nets
