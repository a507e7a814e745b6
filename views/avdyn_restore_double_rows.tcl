# Double-height rows after pdngen

if {![info exists ::avdyn_double_rows]} {
    error "Avdyn: no rows were held back; set PRE_PDN_TCL to avdyn_hide_double_rows.tcl as well"
}

# Put back every row that avdyn_hide_double_rows.tcl removed
set block [ord::get_db_block]
foreach entry $::avdyn_double_rows {
    lassign $entry name site x y orient direction count spacing
    odb::dbRow_create $block $name $site $x $y $orient $direction $count $spacing
}
puts "Avdyn: [llength $::avdyn_double_rows] rows of AvdynDoubleSite put back after pdngen"
unset ::avdyn_double_rows
