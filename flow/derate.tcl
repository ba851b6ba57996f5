set here [file dirname [info script]]
source $here/reports.tcl

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
source $here/constraints.tcl

# DERATING
# sta 3.1.0 crashes when set_pvt follows any timing command, so it comes before the first report
if {$::env(VOLTAGE) ne {}} {
    set_pvt [get_cells *] -process 1 -voltage $::env(VOLTAGE) -temperature $::env(TEMPERATURE)
}

report_paths $::env(PREFIX)
