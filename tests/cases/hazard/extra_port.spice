* stand-in carry cell with a body port that no function names
.subckt cohard_ao21_1 G P CI CO VDD VSS VPW
Bco CO VSS V = max(v(G), min(v(P), v(CI)))
.ends
