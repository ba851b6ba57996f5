* second simulation: small-signal input capacitance of sg13g2_nand2_2 pin A with B high
.lib cornerMOSlv.lib mos_${process}
.include sg13g2_stdcell.spice
.temp ${temp}
.options num_threads=1

vdd vdd 0 ${vdd}
vss vss 0 0
vin a 0 dc 0 ac ${ac}
vb b 0 ${vdd}
xdut y a b vdd vss sg13g2_nand2_2
cload y 0 ${load}

.control
set filetype=ascii
${points}
quit
.endc
.end
