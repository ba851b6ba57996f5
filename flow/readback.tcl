set here [file dirname [info script]]
source $here/reports.tcl
set folder $::env(FOLDER)

read_liberty $::env(LIBERTY)
foreach design $::env(DESIGNS) {
    read_verilog $folder/$design.v
    link_design $design
    source $here/constraints.tcl
    read_sdf $folder/$design.sdf
    report_annotated_delay -list_not_annotated > $folder/$design.annotated.rpt

    report_paths $folder/$design.readback
    write_arrivals $folder/$design.readback.arrivals
}
