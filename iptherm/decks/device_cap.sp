* iptherm gate capacitance: LV MOSFETs in strong inversion, mos_${process} at ${temp} C
.lib cornerMOSlv.lib mos_${process}
.temp ${temp}
.options num_threads=1

${devices}

.control
set filetype=binary
ac lin 1 ${frequency} ${frequency}
write p0.raw ${saved}
quit
.endc
.end
