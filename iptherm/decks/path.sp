* iptherm path replay: ${what} at ${corner}
.lib cornerMOSlv.lib mos_${process}
.include sg13g2_stdcell.spice
.temp ${temp}
.options num_threads=1

vdd vdd 0 ${vdd}
vss vss 0 0
vin ${input} 0 pwl(0 0 1n 0)
${instances}
${loads}

.control
set filetype=binary
${points}
quit
.endc
.end
