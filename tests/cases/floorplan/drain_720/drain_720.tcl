# drain_720: two Y drains 720 nm apart, across a 460 nm drain of n
cell drain_720 -sites 9

strip n {B:VSS S:VSS G:A:560 D:Y G:A:560 D:n:460 G:A:560 D:Y G:A:560 S:VSS B:VSS}

contact A n -site 1

join Y n {3 7}

pin A {n -site 1}
pin Y {n 3}
