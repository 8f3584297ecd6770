* spacing_right, spacing_left mirrored for the floorplan checker
.SUBCKT spacing_right A Y Z VDD VSS
*.PININFO A:I Y:O Z:O VDD:B VSS:B
MN1 Z A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
MN2 Z A Z VSS sg13_lv_nmos w=0.56u l=0.13u
MN3 Z A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
MN4 Y A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
MN5 Y A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
.ENDS
