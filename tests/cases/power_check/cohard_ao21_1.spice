* Stand-in for cohard_ao21_1, with the ports of the extracted cell; the tests
* run it only through stand-in ngspice scripts
.subckt cohard_ao21_1 G P CI CO VDD VSS
X0 n G VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 n CI m VSS sg13_lv_nmos w=1.18u l=0.13u
X2 m P VSS VSS sg13_lv_nmos w=1.18u l=0.13u
X3 x G VDD VDD sg13_lv_pmos w=2.24u l=0.13u
X4 n P x VDD sg13_lv_pmos w=2.24u l=0.13u
X5 n CI x VDD sg13_lv_pmos w=2.24u l=0.13u
X6 CO n VSS VSS sg13_lv_nmos w=1.16u l=0.13u
X7 CO n VDD VDD sg13_lv_pmos w=2.16u l=0.13u
.ends cohard_ao21_1
