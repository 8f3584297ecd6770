* stand-in full adder: S toggles on every edge, and a held A edge moves CO by 3 % of VDD
.subckt cohard_fa_1 A B CI S CO VDD VSS
* Sum and majority as polynomials in the input levels, exact at the rails
Bs S VSS V = v(A) + v(B) + v(CI) - 2 * (v(A) * v(B) + v(B) * v(CI) + v(CI) * v(A)) / v(VDD) +
+ 4 * v(A) * v(B) * v(CI) / (v(VDD) * v(VDD))
Bmajority m VSS V = (v(A) * v(B) + v(B) * v(CI) + v(CI) * v(A)) / v(VDD) - 2 * v(A) * v(B) * v(CI) / (v(VDD) * v(VDD))
* A flat dip while A ramps through its middle half moves CO away from its rail
Bco CO VSS V = v(m) + (1 - 2 * v(m) / v(VDD)) * 0.03 * min(v(VDD), 4 * min(v(A), v(VDD) - v(A)))
.ends
