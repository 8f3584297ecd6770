* qcrit_standin
.SUBCKT qcrit_standin A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 s A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MN2 s A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
MP2 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ENDS
