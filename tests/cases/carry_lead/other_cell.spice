* stand-in netlist without the carry cell
.subckt cohard_inv_1 A Y VDD VSS
Ry Y VSS 1k
.ends
