* pin order of a few sg13g2 standard cells, as in the kit's SPICE library
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_nor2b_1 Y A B_N VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
