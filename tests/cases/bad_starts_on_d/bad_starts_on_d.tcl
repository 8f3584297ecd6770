# bad_starts_on_d: two n strips start on D:Y, so Y keeps an even degree (2)
cell bad_starts_on_d -sites 5

strip n {D:Y G:A:560 S:VSS B:VSS}
strip n {D:Y G:A:560 S:VSS B:VSS}
strip p {B:VDD S:VDD G:A:840 D:Y G:A:840 S:VDD B:VDD}

contact A n -site 1
contact A p -site 1

wire A {n -site 1} {p -site 1}

pin A {n -site 1}
pin Y {p 3}
