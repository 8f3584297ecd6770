* stand-in carry cell whose CO stays low
.subckt cohard_ao21_1 G P CI CO VDD VSS
Rg G VSS 1k
Rp P VSS 1k
Rci CI VSS 1k
Rco CO VSS 1k
.ends
