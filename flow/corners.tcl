set here [file dirname [info script]]
source $here/reports.tcl
set folder $::env(FOLDER)

# CORNERS
set corners $::env(CORNERS)
define_corners {*}$corners
foreach corner $corners liberty $::env(LIBERTIES) {
    read_liberty -corner $corner $liberty
}
if {$::env(EXCLUDED) eq {}} {
    puts "excluded cells: none"
} else {
    puts "excluded cells: $::env(EXCLUDED)"
}

# DESIGNS
foreach design $::env(DESIGNS) {
    read_verilog $folder/$design.v
    link_design $design
    source $here/constraints.tcl
    foreach corner $corners {
        report_paths $folder/$design.$corner $corner
    }
}
