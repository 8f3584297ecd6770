# bad_pin_on_drain: a pin of A that names the Y drain
cell bad_pin_on_drain -sites 5

strip n {B:VSS S:VSS G:A:560 D:Y G:A:560 S:VSS B:VSS}
strip p {B:VDD S:VDD G:A:840 D:Y G:A:840 S:VDD B:VDD}

contact A n -site 1
contact A p -site 1

wire A {n -site 1} {p -site 1}
wire Y {n 3} {p 3}

pin A {n 3}
pin Y {n 3}
