* iptherm ring oscillator: ${stages} stages of ${cell} at mos_${process}, ${temp} C
.lib cornerMOSlv.lib mos_${process}
.include sg13g2_stdcell.spice
.temp ${temp}
.options num_threads=1

vdd vdd 0 ${vdd}
vss vss 0 0
ikick 0 ${node} pwl(0 0 1n 0)
${instances}

.control
set filetype=binary
${points}
quit
.endc
.end
