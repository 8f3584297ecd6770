* stand-in netlist without the carry cell
.subckt cohard_inv_1 A Y VDD VSS
Bout Y VSS V = v(VDD) - v(A)
.ends
