* bad_jumper_kinds, the AOI21 and inverter schematic of good_routed
.SUBCKT bad_jumper_kinds G P CI CO VDD VSS
*.PININFO G:I P:I CI:I CO:O VDD:B VSS:B
* AOI21 pull-down, CI next to the AOI output n so that a late carry only discharges n
MN1 n G VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n CI m VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 m P VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* AOI21 pull-up, P and CI from VDD to x, G split in two fingers from x to n
MP1 x P VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 x CI VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 n G x VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 n G x VDD sg13_lv_pmos w=1.12u l=0.13u
* Output inverter
MN4 CO n VSS VSS sg13_lv_nmos w=0.58u l=0.13u
MN5 CO n VSS VSS sg13_lv_nmos w=0.58u l=0.13u
MP5 CO n VDD VDD sg13_lv_pmos w=1.04u l=0.13u
MP6 CO n VDD VDD sg13_lv_pmos w=1.04u l=0.13u
.ENDS
