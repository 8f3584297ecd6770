# bad_net_not_in_schematic: the PMOS drain is on Z, which the schematic lacks
cell bad_net_not_in_schematic -sites 5

strip n {B:VSS S:VSS G:A:560 D:Y G:A:560 S:VSS B:VSS}
strip p {B:VDD S:VDD G:A:840 D:Z G:A:840 S:VDD B:VDD}

contact A n -site 1
contact A p -site 1

wire A {n -site 1} {p -site 1}
wire Y {n 3} {p 3}

pin A {n -site 1}
pin Y {n 3}
