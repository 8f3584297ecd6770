# bad_bar_crosses_gate: the contact of A sits past the gate of B
cell bad_bar_crosses_gate -sites 5

strip n {B:VSS S:VSS G:A:560 D:Y G:B:560 S:VSS B:VSS}
strip p {B:VDD S:VDD G:A:840 D:Y G:B:840 S:VDD B:VDD}

contact A n -site 3
contact B n -site 1
contact A p -site 1
contact B p -site 3

pin A {n -site 3}
pin B {n -site 1}
pin Y {n 3}
