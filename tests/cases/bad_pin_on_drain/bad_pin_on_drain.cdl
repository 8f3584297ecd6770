* bad_pin_on_drain, an inverter schematic for a parser test
.SUBCKT bad_pin_on_drain A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
MN2 Y A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP2 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ENDS
