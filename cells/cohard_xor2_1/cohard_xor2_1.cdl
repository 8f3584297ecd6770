* cohard_xor2_1
.SUBCKT cohard_xor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* NOR2 t = !(A | B); its pull-up stack is doubled around one middle net j, so t is joined by two PMOS
MN1 t A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 t B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 j A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 t B j VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 j A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 t B j VDD sg13_lv_pmos w=1.12u l=0.13u
* AOI21 Y = !(A & B | t), every device split into two or four fingers
MN3 Y A k VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 Y A k VSS sg13_lv_nmos w=0.74u l=0.13u
MN5 k B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN6 k B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN7 Y t VSS VSS sg13_lv_nmos w=0.56u l=0.13u
MN8 Y t VSS VSS sg13_lv_nmos w=0.56u l=0.13u
* One A and one B finger share the run of the t fingers, which takes one width
MP5 x A VDD VDD sg13_lv_pmos w=0.98u l=0.13u
MP6 x A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP7 x B VDD VDD sg13_lv_pmos w=0.98u l=0.13u
MP8 x B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP9 Y t x VDD sg13_lv_pmos w=0.98u l=0.13u
MP10 Y t x VDD sg13_lv_pmos w=0.98u l=0.13u
MP11 Y t x VDD sg13_lv_pmos w=0.98u l=0.13u
MP12 Y t x VDD sg13_lv_pmos w=0.98u l=0.13u
.ENDS
