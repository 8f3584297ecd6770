# spacing_left: a source far from its taps, nearest tap on its left
cell spacing_left -sites 9

# S 5 lies 1190 nm from B 0 and 1700 nm from B 12; the Z drains are 130 nm apart
strip n {B:VSS S:VSS G:A:560 D:Y G:A:560 S:VSS G:A:560 D:Z G:A:560 D:Z G:A:560 S:VSS B:VSS}
strip p {B:VDD S:VDD G:A:840 D:Y G:A:840 S:VDD B:VDD}

contact A n -site 1
contact A p -site 1

wire A {n -site 1} {p -site 1}
wire Y {n 3} {p 3}
wire Z {n 7} {n 9}

pin A {n -site 1}
pin Y {n 3}
pin Z {n 7}
