* stand-in carry cell that calls a subcircuit nobody defines
.subckt cohard_ao21_1 G P CI CO VDD VSS
Rg G VSS 1k
Rp P VSS 1k
Rci CI VSS 1k
Xmissing CO VSS nosuchcell
.ends
