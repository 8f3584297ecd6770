* bad_bar_crosses_gate, a two-input schematic for a geometry test
.SUBCKT bad_bar_crosses_gate A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.56u l=0.13u
MN2 Y B VSS VSS sg13_lv_nmos w=0.56u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ENDS
