.subckt case_nor2_2 Y A B VDD VSS
XP0 net1 A VDD VDD sg13_lv_pmos w=2.2u l=0.15u ng=1 m=2
XP1 Y B net1 VDD sg13_lv_pmos w=1.5u
+ l=130.00n ng=1
XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2 Y B VSS VSS sg13_lv_nmos w=640n l=0.13u ng=1 m=1
.ends
