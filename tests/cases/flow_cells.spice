.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q CLK VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP0 Q D VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
XN1 Q RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
