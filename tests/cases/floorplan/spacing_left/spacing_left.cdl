* spacing_left, a strip with a far source for the floorplan checker
.SUBCKT spacing_left A Y Z VDD VSS
*.PININFO A:I Y:O Z:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
MN2 Y A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
MN3 Z A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
MN4 Z A Z VSS sg13_lv_nmos w=0.56u l=0.13u
MN5 Z A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP2 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ENDS
