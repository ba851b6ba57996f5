* second simulation: one cycle of sg13g2_mux2_1 pin S with A0 and A1 both at ${level}
.lib cornerMOSlv.lib mos_${process}
.include sg13g2_stdcell.spice
.temp ${temp}
.options num_threads=1

vdd vdd 0 ${vdd}
vss vss 0 0
va0 a0 0 ${side}
va1 a1 0 ${side}
vs s 0 pwl(0 0 ${rise_start} 0 ${rise_end} ${vdd} ${fall_start} ${vdd} ${fall_end} 0)
xdut x a0 a1 s vdd vss sg13g2_mux2_1
cload x 0 ${load}

.control
set filetype=ascii
tran ${step} ${stop} 0 ${step}
write cycle.raw v(s) v(x) v(xdut.sb) i(vdd)
quit
.endc
.end
