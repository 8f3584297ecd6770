* Stand-in for the extracted cohard_fa_1, its ports in another order than the schematic's
.subckt cohard_fa_1 VDD VSS A B CI CO
+ S
.ends
