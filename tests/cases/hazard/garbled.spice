* stand-in carry cell with a line that ngspice cannot read
.subckt cohard_ao21_1 G P CI CO VDD VSS
Bco CO VSS V = max(v(G), min(v(P), v(CI))
.ends
