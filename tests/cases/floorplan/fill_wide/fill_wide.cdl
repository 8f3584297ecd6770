* fill_wide, a filler three sites wide
.SUBCKT fill_wide VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
