* iptherm device sweep: Id-Vg of the LV MOSFETs, mos_${process} at ${temp} C
.lib cornerMOSlv.lib mos_${process}
.temp ${temp}
.options num_threads=1

vgn gn 0 0
egp gp 0 gn 0 -1
${devices}

.control
set filetype=binary
dc vgn 0 ${gate_stop} ${gate_step}
write p0.raw v(gn) ${saved}
quit
.endc
.end
