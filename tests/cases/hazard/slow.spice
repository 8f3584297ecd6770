* stand-in carry cell whose CO leaves its rail by 5 % of VDD from 1.2 ns to 1.5 ns after the start
.subckt cohard_ao21_1 G P CI CO VDD VSS
Vlate late VSS PULSE(0 0.06 1.2n 10p 10p 300p 10n)
Bco CO VSS V = max(v(G), min(v(P), v(CI))) +
+ (1 - 2 * max(v(G), min(v(P), v(CI))) / v(VDD)) * v(late)
.ends
