# OpenROAD pin access on one avd_dcoseg8

# Read the platform's technology and the LEF under test, named by PROBE_LEF
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_lef $::env(PROBE_LEF)
read_def [file join [file dirname [info script]] slice.def]
source [file join [file dirname [info script]] .. .. views avdyn_tracks.tcl]

# Run pin access as the flow does, with Metal2 as the lowest routing layer
set_routing_layers -signal Metal2-Metal5
if {[catch {pin_access} error]} { puts "probe: pin access failed: $error" }

# Print the preferred access point of every signal pin
foreach inst [[ord::get_db_block] getInsts] {
    foreach iterm [$inst getITerms] {
        set mterm [$iterm getMTerm]
        if {[$mterm getSigType] ne "SIGNAL"} continue
        foreach point [$iterm getPrefAccessPoints] {
            puts "probe: [$mterm getName] at [$point getPoint] on [[$point getLayer] getName]"
        }
        if {[llength [$iterm getPrefAccessPoints]] == 0} { puts "probe: [$mterm getName] has no access point" }
    }
}
exit
