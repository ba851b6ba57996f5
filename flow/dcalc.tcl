read_liberty $::env(LIBERTY)

proc load_design {} {
    read_verilog $::env(NETLIST)
    link_design $::env(TOP)
    set_input_transition $::env(SLEW) [get_ports $::env(FROM)]
    set_load $::env(LOAD) [get_ports $::env(TO)]
}

proc report_arc {} {
    set instance $::env(INSTANCE)
    report_dcalc -from [get_pins $instance/$::env(FROM)] -to [get_pins $instance/$::env(TO)] -digits 6
}

# NOMINAL
load_design
puts "iptherm dcalc: nominal"
report_arc

# DERATED
# set_pvt on an instance that has been timed crashes sta 3.1.0, so the netlist is read and linked afresh
load_design
set_pvt [get_cells $::env(INSTANCE)] -process 1 -voltage $::env(VOLTAGE) -temperature $::env(TEMPERATURE)
puts "iptherm dcalc: derated"
report_arc
