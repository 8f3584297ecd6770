# bad_ends_on_d: two n strips end on D:Y, so Y keeps an even degree (2)
cell bad_ends_on_d -sites 5

strip n {B:VSS S:VSS G:A:560 D:Y}
strip n {B:VSS S:VSS G:A:560 D:Y}
strip p {B:VDD S:VDD G:A:840 D:Y G:A:840 S:VDD B:VDD}

contact A n -site 1
contact A p -site 1

wire A {n -site 1} {p -site 1}

pin A {n -site 1}
pin Y {p 3}
