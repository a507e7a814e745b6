# Double-height row case

set kit $::env(FLOW_HOME)/platforms/ihp-sg13g2
set case $::env(ROW_CASE)
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_lef views/avdyn.lef
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty views/avdyn_tt.lib
read_verilog tests/cases/block/rows/slices.v
link_design top

# Floorplan with the double-height rows
# The chain of three slices and three taps takes 66 sites (31.68 um), which the exact core holds, and the narrow
# core one site short of it does not.
set core {25 25 95 95}
if {$case eq "exact_core"} {
    set core {25.44 25 57.12 60}
} elseif {$case eq "narrow_core"} {
    set core {25.44 25 56.64 60}
}
initialize_floorplan -die_area {0 0 120 120} -core_area $core -site CoreSite -additional_sites AvdynDoubleSite
set block [ord::get_db_block]
set core_y [[$block getCoreArea] yMin]

# Leave a floorplan without them
if {$case eq "no_double_rows"} {
    source views/avdyn_hide_double_rows.tcl
}

# Turn the CoreSite row under the lowest double-height row to MX
if {$case eq "lower_row_mx"} {
    foreach row [$block getRows] {
        if {[[$row getSite] getName] eq "CoreSite" && [lindex [$row getOrigin] 1] == $core_y} {
            lassign [$row getOrigin] x y
            set fields [list [$row getName] [$row getSite] $x $y MX [$row getDirection] [$row getSiteCount] \
                [$row getSpacing]]
            odb::dbRow_destroy $row
            odb::dbRow_create $block {*}$fields
        }
    }
}

# Power grid of the platform, with the rows held back unless the case leaves them
set rows_before [llength [$block getRows]]
if {$case eq "restore_only"} {
    source views/avdyn_restore_double_rows.tcl
}
if {$case in {rails rails_unhidden place}} {
    if {$case ne "rails_unhidden"} {
        source views/avdyn_hide_double_rows.tcl
    }
    source $kit/pdn.tcl
    pdngen
    if {$case ne "rails_unhidden"} {
        source views/avdyn_restore_double_rows.tcl
    }
    puts "rows: $rows_before before the power grid, [llength [$block getRows]] after it"

    # Check every Metal1 rail against the net of its CoreSite rows
    set wrong 0
    set rails 0
    foreach net [$block getNets] {
        if {![$net isSpecial]} {
            continue
        }
        foreach swire [$net getSWires] {
            foreach shape [$swire getWires] {
                if {[$shape isVia] || [[$shape getTechLayer] getName] ne "Metal1"} {
                    continue
                }
                set center [expr {([$shape yMin] + [$shape yMax]) / 2}]
                set index [expr {($center - $core_y) / 3780}]
                set want [expr {$index % 2 == 0 ? "VSS" : "VDD"}]
                incr rails
                if {[$net getName] ne $want} {
                    puts "rails: [$net getName] at y = [expr {$center / 1000.0}] um, where the CoreSite rows put $want"
                    incr wrong
                }
            }
        }
    }
    puts "rails: $wrong of $rails Metal1 rails on the wrong net"
}

# Placement of the chain
if {$case in {place no_double_rows exact_core narrow_core lower_row_mx}} {
    source block/place_slices.tcl
    foreach inst [lsort -command {apply {{a b} {expr {[lindex [$a getLocation] 0] - [lindex [$b getLocation] 0]}}}} \
            [$block getInsts]] {
        if {[$inst getPlacementStatus] ne "FIRM"} {
            continue
        }
        puts "chain: [$inst getName] [[$inst getMaster] getName] [$inst getOrient] [$inst getLocation]"
    }

    # Count the power grid's vias under the chain
    set low [lindex [[$block findInst avdyn_tap_0] getLocation] 0]
    set high [[[$block findInst avdyn_tap_2] getBBox] xMax]
    set stacks 0
    foreach net [$block getNets] {
        foreach swire [$net getSWires] {
            foreach shape [$swire getWires] {
                if {[$shape isVia] && [$shape xMax] > $low && [$shape xMin] < $high
                    && [$shape yMax] >= $core_y && [$shape yMin] <= $core_y + 7560} {
                    incr stacks
                }
            }
        }
    }
    puts "chain: $stacks vias of the power grid under the chain from $low to $high"
}
