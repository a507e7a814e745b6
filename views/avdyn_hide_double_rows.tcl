# Double-height rows held back from pdngen

# Remove every row of the double-height site before pdngen and keep its fields for
# avdyn_restore_double_rows.tcl. pdngen draws the rails of each row from its orientation, so an R0 row
# 7.56 um high would put VDD on the VSS rail at its top edge, and an MX row VDD on the VSS rail at its
# bottom edge. The single-height rows under them give every rail its right net. The list is global,
# because ORFS sources each hook inside a procedure.
set ::avdyn_double_rows {}
foreach row [[ord::get_db_block] getRows] {
    if {[[$row getSite] getName] ne "AvdynDoubleSite"} {
        continue
    }
    lassign [$row getOrigin] x y
    lappend ::avdyn_double_rows [list [$row getName] [$row getSite] $x $y [$row getOrient] \
        [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
}
puts "Avdyn: [llength $::avdyn_double_rows] rows of AvdynDoubleSite held back from pdngen"
