* iptherm device operating points: LV MOSFETs at fixed bias, mos_${process} at ${temp} C
.lib cornerMOSlv.lib mos_${process}
.temp ${temp}
.options num_threads=1

${devices}

.control
set filetype=binary
op
write p0.raw ${saved}
quit
.endc
.end
