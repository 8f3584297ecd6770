# bad_no_direction: an inverter whose schematic leaves Y without a direction
cell bad_no_direction -sites 5

strip n {B:VSS S:VSS G:A:560 D:Y G:A:560 S:VSS B:VSS}
strip p {B:VDD S:VDD G:A:840 D:Y G:A:840 S:VDD B:VDD}

contact A n -site 1
contact A p -site 1

wire A {n -site 1} {p -site 1}
wire Y {n 3} {p 3}

pin A {n -site 1}
pin Y {n 3}
