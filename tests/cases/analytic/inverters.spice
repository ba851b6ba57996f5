* inverters for the size reader

.subckt wrapped_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.5u
+ l=0.18u ng=1 m=2
XP0 Y A VDD VDD sg13_lv_pmos w=800.00n l=180.00n ng=1
.ends

.subckt no_length_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends

.subckt two_nmos_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XN1 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
