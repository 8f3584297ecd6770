* Stand-in for cohard_inv_1, with the ports of the extracted cell
.subckt cohard_inv_1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.62u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.08u l=0.13u
.ends cohard_inv_1
