* stand-in carry cell whose CO sits half way between the rails
.subckt cohard_ao21_1 G P CI CO VDD VSS
Rg G VSS 1k
Rp P VSS 1k
Rci CI VSS 1k
Rup VDD CO 1k
Rdown CO VSS 1k
.ends
