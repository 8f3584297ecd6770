# cohard_inv_1
cell cohard_inv_1 -sites 5

# Split fingers, so Y is joined by two transistors in each band
strip n {B:VSS S:VSS G:A:620 D:Y G:A:620 S:VSS B:VSS}
strip p {B:VDD S:VDD G:A:1080 D:Y G:A:1080 S:VDD B:VDD}

# Gate contacts left of the source column, so that A runs 460 nm from Y
contact A n -x 480
contact A p -x 480

wire A {n -x 480} {p -x 480}
wire Y {n 3} {p 3}

pin A {n -x 480}
pin Y {n 3}
