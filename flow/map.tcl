yosys -import

# LIBRARY AND DESIGN
set liberty $::env(LIBERTY)
read_liberty -lib $liberty
read_verilog $::env(DESIGN)
synth -top $::env(TOP)

# MAPPING
set dont_use {}
foreach cell $::env(DONT_USE) {
    lappend dont_use -dont_use $cell
}
abc -liberty $liberty {*}$dont_use
opt_clean
select -assert-none t:\$*
stat -liberty $liberty
write_verilog -noattr $::env(NETLIST)
