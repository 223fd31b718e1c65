* two cells in the kit's own pin order, for the netlist writer's tests
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
MN1 Q D VSS VSS sg13_lv_nmos w=1u l=0.13u
MP1 Q D VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
.subckt sg13g2_and2_1 X A B VDD VSS
MN1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
