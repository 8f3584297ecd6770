* stand-in inverter, whose only edges all toggle Y
.subckt cohard_inv_1 A Y VDD VSS
Bout Y VSS V = v(VDD) - v(A)
.ends
