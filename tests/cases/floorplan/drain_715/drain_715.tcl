# drain_715: two Y drains 715 nm apart, across a 455 nm drain of n
cell drain_715 -sites 9

strip n {B:VSS S:VSS G:A:560 D:Y G:A:560 D:n:455 G:A:560 D:Y G:A:560 S:VSS B:VSS}

contact A n -site 1

join Y n {3 7}

pin A {n -site 1}
pin Y {n 3}
