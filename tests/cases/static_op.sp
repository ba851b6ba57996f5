* second simulation: static state of sg13g2_nand2_2 at A=${a} B=${b}
.lib cornerMOSlv.lib mos_${process}
.include sg13g2_stdcell.spice
.temp ${temp}
.options num_threads=1

vdd vdd 0 ${vdd}
vss vss 0 0
va a 0 ${va}
vb b 0 ${vb}
xdut y a b vdd vss sg13g2_nand2_2

.op

.control
set numdgt=12
run
print all
quit
.endc
.end
