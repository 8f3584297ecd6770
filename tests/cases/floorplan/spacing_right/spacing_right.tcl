# spacing_right: the strip of spacing_left mirrored, nearest tap on the right
cell spacing_right -sites 9

# S 7 lies 1700 nm from B 0 and 1190 nm from B 12; the Z drains are 130 nm apart
strip n {B:VSS S:VSS G:A:560 D:Z G:A:560 D:Z G:A:560 S:VSS G:A:560 D:Y G:A:560 S:VSS B:VSS}

contact A n -site 1

wire Z {n 3} {n 5}

pin A {n -site 1}
pin Y {n 9}
pin Z {n 3}
