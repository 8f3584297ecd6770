* cohard_fa_1
.SUBCKT cohard_fa_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
* NOR2 t = !(A | B), its pull-up doubled around one middle net j
MN1 t A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN2 t B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP1 j A VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP2 t B j VDD sg13_lv_pmos w=0.90u l=0.13u
MP3 j A VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP4 t B j VDD sg13_lv_pmos w=0.90u l=0.13u
* AOI21 p = !(A & B | t) = A ^ B, one finger each in the pull-down
MN3 p A k VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 k B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN5 p t VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP5 x A VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP6 x B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP7 p t x VDD sg13_lv_pmos w=1.00u l=0.13u
MP8 p t x VDD sg13_lv_pmos w=1.00u l=0.13u
* Mirror carry cn = !(A & B | CI & (A | B)), CI next to cn
MN6 cn A g VSS sg13_lv_nmos w=0.60u l=0.13u
MN7 cn A g VSS sg13_lv_nmos w=0.60u l=0.13u
MN8 g B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN9 g B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN10 cn CI e VSS sg13_lv_nmos w=0.74u l=0.13u
MN11 cn CI e VSS sg13_lv_nmos w=0.74u l=0.13u
MN12 e A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN13 e B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP9 z B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP10 z A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP11 cn CI z VDD sg13_lv_pmos w=1.12u l=0.13u
MP12 cn CI z VDD sg13_lv_pmos w=1.12u l=0.13u
MP13 h B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP14 h B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP15 cn A h VDD sg13_lv_pmos w=1.12u l=0.13u
MP16 cn A h VDD sg13_lv_pmos w=1.12u l=0.13u
MP29 z A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP30 z B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* Carry output inverter
MN14 CO cn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN15 CO cn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP17 CO cn VDD VDD sg13_lv_pmos w=1.08u l=0.13u
MP18 CO cn VDD VDD sg13_lv_pmos w=1.08u l=0.13u
* NAND2 u = !(p & CI), CI next to u
MN16 u CI m VSS sg13_lv_nmos w=0.68u l=0.13u
MN17 u CI m VSS sg13_lv_nmos w=0.68u l=0.13u
MN18 m p VSS VSS sg13_lv_nmos w=0.68u l=0.13u
MN19 m p VSS VSS sg13_lv_nmos w=0.68u l=0.13u
MP19 u CI VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP20 u p VDD VDD sg13_lv_pmos w=1.12u l=0.13u
* OAI21 sn = !((p | CI) & u) = !(p ^ CI), with p and CI next to sn
MN20 sn p w VSS sg13_lv_nmos w=0.62u l=0.13u
MN21 sn p w VSS sg13_lv_nmos w=0.62u l=0.13u
MN22 sn CI w VSS sg13_lv_nmos w=0.62u l=0.13u
MN23 sn CI w VSS sg13_lv_nmos w=0.62u l=0.13u
MN24 w u VSS VSS sg13_lv_nmos w=0.62u l=0.13u
MN25 w u VSS VSS sg13_lv_nmos w=0.62u l=0.13u
MP21 y p VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP22 sn CI y VDD sg13_lv_pmos w=1.12u l=0.13u
MP23 sn CI y VDD sg13_lv_pmos w=1.12u l=0.13u
MP24 y p VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP25 sn u VDD VDD sg13_lv_pmos w=0.70u l=0.13u
MP26 sn u VDD VDD sg13_lv_pmos w=0.70u l=0.13u
* Sum output inverter
MN26 S sn VSS VSS sg13_lv_nmos w=0.62u l=0.13u
MN27 S sn VSS VSS sg13_lv_nmos w=0.62u l=0.13u
MP27 S sn VDD VDD sg13_lv_pmos w=1.08u l=0.13u
MP28 S sn VDD VDD sg13_lv_pmos w=1.08u l=0.13u
.ENDS
