* second deck: one edge of sg13g2_inv_1 pin A, gear integration and a fine step
.lib cornerMOSlv.lib mos_${process}
.include sg13g2_stdcell.spice
.temp ${temp}
.options num_threads=1 method=gear reltol=1e-3

vdd vdd 0 ${vdd}
vss vss 0 0
vin a 0 pwl(0 ${v0} ${start} ${v0} ${end} ${v1})
xdut y a vdd vss sg13g2_inv_1
cload y 0 ${load}

.control
set filetype=binary
tran ${step} ${stop} 0 ${step}
write edge.raw v(a) v(y) i(vdd) i(vin)
quit
.endc
.end
