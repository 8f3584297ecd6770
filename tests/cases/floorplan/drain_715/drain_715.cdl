* drain_715, same-node drains for the floorplan checker
.SUBCKT drain_715 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
MN2 Y A n VSS sg13_lv_nmos w=0.56u l=0.13u
MN3 n A Y VSS sg13_lv_nmos w=0.56u l=0.13u
MN4 Y A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
.ENDS
