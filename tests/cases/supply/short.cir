* 10 mohm from VDD to VSS: idd = 1.2 V / 1 kohm = 1.2e6 nA, far past the 10 nA row
.subckt CELL VDD VSS
Rshort VDD VSS 0.01
.ends
