# Slice chain placement

set block [ord::get_db_block]
set db [ord::get_db]
set tap_master [$db findMaster avd_tapdh_1]
if {$tap_master eq "NULL"} {
    error "place_slices: avd_tapdh_1 is not in the LEF"
}

# Find the lowest R0 row of the double-height site
set row ""
foreach candidate [$block getRows] {
    if {[[$candidate getSite] getName] ne "AvdynDoubleSite" || [$candidate getOrient] ne "R0"} {
        continue
    }
    if {$row eq "" || [lindex [$candidate getOrigin] 1] < [lindex [$row getOrigin] 1]} {
        set row $candidate
    }
}
if {$row eq ""} {
    error "place_slices: the floorplan has no R0 row of AvdynDoubleSite; set ADDITIONAL_SITES = AvdynDoubleSite"
}
lassign [$row getOrigin] row_x row_y
set pitch [$row getSpacing]
set row_end [expr {$row_x + [$row getSiteCount] * $pitch}]
set row_top [expr {$row_y + [[$row getSite] getHeight]}]

# Check that the lower half stands on an R0 row of the kit's site
set lower ""
foreach candidate [$block getRows] {
    if {[[$candidate getSite] getName] eq "CoreSite" && [lindex [$candidate getOrigin] 1] == $row_y} {
        set lower $candidate
    }
}
if {$lower eq "" || [$lower getOrient] ne "R0"} {
    error "place_slices: no R0 row of CoreSite starts at y = [expr {$row_y / 1000.0}] um under [$row getName]"
}

# Collect the slices in chain order
set slices {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq "avd_dcoseg8"} {
        lappend slices [$inst getName]
    }
}
set slices [lsort -dictionary $slices]
if {[llength $slices] == 0} {
    error "place_slices: the netlist holds no avd_dcoseg8"
}

# Order the chain as a tap, two slices, a tap and so on, so that every device is within one slice width of a tap
set chain [list tap]
for {set index 0} {$index < [llength $slices]} {incr index} {
    lappend chain [lindex $slices $index]
    if {$index % 2 == 1 || $index == [llength $slices] - 1} {
        lappend chain tap
    }
}
set width 0
foreach item $chain {
    if {$item eq "tap"} {
        incr width [$tap_master getWidth]
    } else {
        incr width [[[$block findInst $item] getMaster] getWidth]
    }
}

# Keep the chain clear of the power grid's via stacks. Their Via1 and Metal2 would meet the Metal2 that the
# slices use inside the cell.
set stacks {}
foreach net [$block getNets] {
    if {![$net isSpecial]} {
        continue
    }
    foreach swire [$net getSWires] {
        foreach shape [$swire getWires] {
            if {[$shape isVia] && [$shape yMax] >= $row_y && [$shape yMin] <= $row_top} {
                lappend stacks [list [$shape xMin] [$shape xMax]]
            }
        }
    }
}
set x $row_x
set moved 1
while {$moved} {
    set moved 0
    foreach stack $stacks {
        lassign $stack low high
        if {$low <= $x + $width && $high >= $x} {
            set x [expr {$row_x + (($high - $row_x) / $pitch + 1) * $pitch}]
            set moved 1
        }
    }
}
if {$x + $width > $row_end} {
    error "place_slices: [expr {$width / 1000.0}] um of taps and slices find no room clear of the power grid in [$row getName]"
}

# Place the chain, fixed, from the left end of that room
set taps 0
foreach item $chain {
    if {$item eq "tap"} {
        set inst [odb::dbInst_create $block $tap_master "avdyn_tap_$taps"]
        incr taps
    } else {
        set inst [$block findInst $item]
    }
    $inst setOrient R0
    $inst setLocation $x $row_y
    $inst setPlacementStatus FIRM
    puts "place_slices: [$inst getName] ([[$inst getMaster] getName]) at ([expr {$x / 1000.0}], [expr {$row_y / 1000.0}]) um"
    incr x [[$inst getMaster] getWidth]
}
global_connect
puts "place_slices: [llength $slices] slices and $taps taps fixed in [$row getName]"
