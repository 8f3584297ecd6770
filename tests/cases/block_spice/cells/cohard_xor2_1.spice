* Ports of cohard_xor2_1, for decks that are written but not run
.subckt cohard_xor2_1 A B Y VDD VSS
.ends cohard_xor2_1
