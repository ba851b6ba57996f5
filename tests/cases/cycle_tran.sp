* second simulation: one cycle of sg13g2_nand2_2 pin A with B high
.lib cornerMOSlv.lib mos_${process}
.include sg13g2_stdcell.spice
.temp ${temp}
.options num_threads=1

vdd vdd 0 ${vdd}
vss vss 0 0
vin a 0 pwl(0 0 ${rise_start} 0 ${rise_end} ${vdd} ${fall_start} ${vdd} ${fall_end} 0)
vb b 0 ${vdd}
xdut y a b vdd vss sg13g2_nand2_2
cload y 0 ${load}

.control
set filetype=ascii
tran ${step} ${stop} 0 ${step}
write cycle.raw v(a) v(y) i(vdd)
quit
.endc
.end
