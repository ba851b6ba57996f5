* sg13g2_inv_1 with its ports in another order than the kit's
.subckt sg13g2_inv_1 VSS A VDD Y
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
