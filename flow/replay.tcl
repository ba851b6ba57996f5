set folder $::env(FOLDER)

read_liberty $::env(LIBERTY)
read_verilog $folder/$::env(DESIGN).v
link_design $::env(DESIGN)
source [file dirname [info script]]/constraints.tcl

# SIDE INPUTS HELD
foreach {level pin} $::env(CASES) {
    set_case_analysis $level [get_pins $pin]
}

# THE SAME PATH
set through {}
foreach pin $::env(THROUGH) {
    lappend through -through [get_pins $pin]
}
report_checks -path_delay $::env(KIND) -$::env(FROM_EDGE)_from [get_ports $::env(FROM)] {*}$through \
    -$::env(TO_EDGE)_to [get_ports $::env(TO)] -digits 6 -fields {slew cap input_pins} > $::env(REPORT)
