set here [file dirname [info script]]
source $here/reports.tcl
set folder $::env(FOLDER)

read_liberty $::env(LIBERTY)
foreach design $::env(DESIGNS) {
    read_verilog $folder/$design.v
    link_design $design
    source $here/constraints.tcl
    report_paths $folder/$design
}
