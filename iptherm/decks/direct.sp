* iptherm direct run: ${what} of ${cell} at ${corner}
.include ${header}
.include ${netlist}
.options num_threads=1

vdd vdd 0 ${vdd}
vss vss 0 0
${sources}
xdut ${nodes} ${cell}
${load}

.control
set filetype=binary
${points}
quit
.endc
.end
