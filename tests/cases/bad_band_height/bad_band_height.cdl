* bad_band_height, a NAND3-like schematic for the generator tests
.SUBCKT bad_band_height A B C n VDD VSS
*.PININFO A:I B:I C:I n:O VDD:B VSS:B
MN1 n A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 n C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 n C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 n B y VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 n B y VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP5 n C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP6 n C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
