* bad_no_direction, an inverter schematic without a direction for Y
.SUBCKT bad_no_direction A Y VDD VSS
*.PININFO A:I VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
MN2 Y A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP2 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ENDS
