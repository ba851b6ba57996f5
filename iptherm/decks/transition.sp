* iptherm transition: ${cell} ${pin} ${state} at ${corner}
.lib cornerMOSlv.lib mos_${process}
.include sg13g2_stdcell.spice
.temp ${temp}
.options num_threads=1

vdd vdd 0 ${vdd}
vss vss 0 0
${sides}
vin ${input} 0 pwl(0 0 1n 0)
xdut ${nodes} ${cell}
cload ${output} 0 1f

.control
set filetype=binary
${points}
quit
.endc
.end
