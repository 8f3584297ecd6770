* 1 Mohm from VDD to VSS: idd = 1.2 V / (1 kohm + 1 Mohm) = 1198.80 nA
.subckt CELL VDD VSS
Rleak VDD VSS 1meg
.ends
