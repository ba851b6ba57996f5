* operating-point threshold of the LV MOSFETs at |Vds| = 50 mV, mos_tt at 25 C
.lib cornerMOSlv.lib mos_tt
.temp 25
.options num_threads=1

vgn gn 0 0.6
vgp gp 0 -0.6
vdn dn 0 0.05
vdp dp 0 -0.05
xns dn gn 0 0 sg13_lv_nmos w=5u l=0.13u
xnl dn gn 0 0 sg13_lv_nmos w=5u l=10u
xps dp gp 0 0 sg13_lv_pmos w=5u l=0.13u
xpl dp gp 0 0 sg13_lv_pmos w=5u l=10u

.control
op
print @n.xns.nsg13_lv_nmos[vth] @n.xnl.nsg13_lv_nmos[vth] @n.xps.nsg13_lv_pmos[vth] @n.xpl.nsg13_lv_pmos[vth]
quit
.endc
.end
