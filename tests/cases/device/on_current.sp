* on-current of the LV MOSFETs, mos_${process} at ${temp} C
.lib cornerMOSlv.lib mos_${process}
.temp ${temp}
.options num_threads=1

vgn gn 0 1.2
vgp gp 0 -1.2
vdns dns 0 1.2
vdnl dnl 0 1.2
vdps dps 0 -1.2
vdpl dpl 0 -1.2
xns dns gn 0 0 sg13_lv_nmos w=5u l=0.13u
xnl dnl gn 0 0 sg13_lv_nmos w=5u l=10u
xps dps gp 0 0 sg13_lv_pmos w=5u l=0.13u
xpl dpl gp 0 0 sg13_lv_pmos w=5u l=10u

.control
set filetype=binary
op
write op.raw i(vdns) i(vdnl) i(vdps) i(vdpl)
quit
.endc
.end
