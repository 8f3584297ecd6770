* 100 fF from VDD to VSS: cap = 100 fF, idd = 0
.subckt CELL VDD VSS
Cload VDD VSS 100f
.ends
