* iptherm output drive at half supply: ${cell} at ${corner}
.lib cornerMOSlv.lib mos_${process}
.include sg13g2_stdcell.spice
.temp ${temp}
.options num_threads=1

vdd vdd 0 ${vdd}
vss vss 0 0
${sources}
xdut ${nodes} ${cell}
vclamp ${output} 0 ${half}

.control
set filetype=binary
${points}
quit
.endc
.end
