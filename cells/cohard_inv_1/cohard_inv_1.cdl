* cohard_inv_1
.SUBCKT cohard_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.62u l=0.13u
MN2 Y A VSS VSS sg13_lv_nmos w=0.62u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=1.08u l=0.13u
MP2 Y A VDD VDD sg13_lv_pmos w=1.08u l=0.13u
.ENDS
