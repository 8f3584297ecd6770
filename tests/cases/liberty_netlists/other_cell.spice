* Netlist that holds a buffer but no cohard_inv_1
.subckt cohard_buf_1 A Y VDD VSS
X0 n A VSS VSS sg13_lv_nmos w=0.62u l=0.13u
X1 n A VDD VDD sg13_lv_pmos w=1.08u l=0.13u
X2 Y n VSS VSS sg13_lv_nmos w=0.62u l=0.13u
X3 Y n VDD VDD sg13_lv_pmos w=1.08u l=0.13u
.ends cohard_buf_1
