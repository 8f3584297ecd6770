* cohard_ao21_1
.SUBCKT cohard_ao21_1 G P CI CO VDD VSS
*.PININFO G:I P:I CI:I CO:O VDD:B VSS:B
* AOI21 pull-down: G in two fingers, and two CI-P stacks with CI next to the AOI output n
MN1 n G VSS VSS sg13_lv_nmos w=0.37u l=0.13u
MN2 n G VSS VSS sg13_lv_nmos w=0.37u l=0.13u
MN3 n CI m VSS sg13_lv_nmos w=0.59u l=0.13u
MN4 n CI m VSS sg13_lv_nmos w=0.59u l=0.13u
MN5 m P VSS VSS sg13_lv_nmos w=0.59u l=0.13u
MN6 m P VSS VSS sg13_lv_nmos w=0.59u l=0.13u
* AOI21 pull-up: G from VDD to x, P and CI from x to n, two fingers each
MP1 x G VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 x G VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 n P x VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 n P x VDD sg13_lv_pmos w=1.12u l=0.13u
MP5 n CI x VDD sg13_lv_pmos w=1.12u l=0.13u
MP6 n CI x VDD sg13_lv_pmos w=1.12u l=0.13u
* Output inverter
MN7 CO n VSS VSS sg13_lv_nmos w=0.58u l=0.13u
MN8 CO n VSS VSS sg13_lv_nmos w=0.58u l=0.13u
MP7 CO n VDD VDD sg13_lv_pmos w=1.08u l=0.13u
MP8 CO n VDD VDD sg13_lv_pmos w=1.08u l=0.13u
.ENDS
