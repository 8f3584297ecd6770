* stand-in carry cell wired as !(G | P & CI), so CO sits at the other rail
.subckt cohard_ao21_1 G P CI CO VDD VSS
Bco CO VSS V = v(VDD) - max(v(G), min(v(P), v(CI)))
.ends
