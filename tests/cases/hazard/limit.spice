* stand-in carry cell: a held P edge moves CO by 10.05 % of VDD, a held CI edge by 9.95 %
.subckt cohard_ao21_1 G P CI CO VDD VSS
* A flat dip while an input ramps through its middle half, from 25 % to 75 % of VDD,
* moves CO away from its rail and leaves it at the rail before and after the ramp
Bco CO VSS V = max(v(G), min(v(P), v(CI))) +
+ (1 - 2 * max(v(G), min(v(P), v(CI))) / v(VDD)) *
+ (0.1005 * min(v(VDD), 4 * min(v(P), v(VDD) - v(P))) + 0.0995 * min(v(VDD), 4 * min(v(CI), v(VDD) - v(CI))))
.ends
