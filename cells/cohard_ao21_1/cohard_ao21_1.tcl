# cohard_ao21_1
cell cohard_ao21_1 -sites 16

# Place two CI-P stacks around n, G split around a second n drain, then the
# inverter. The first m drain is drawn long to keep the CI wire 210 nm from n
strip n {B:VSS S:VSS G:P:590 D:m:480 G:CI:590 D:n:460 G:CI:590 D:m G:P:590 S:VSS B:VSS S:VSS G:G:370 D:n G:G:370 S:VSS B:VSS S:VSS G:n:580 D:CO G:n:580 S:VSS B:VSS}
join m n {3 7}

# Place G at both ends, CI around the first n drain and P around the second.
# The first x drain keeps CI 300 nm from n, and the long middle tap lines the
# inverter up with the NMOS one
strip p {B:VDD S:VDD G:G:1120 D:x:570 G:CI:1120 D:n:460 G:CI:1120 D:x:460 G:P:1120 D:n:460 G:P:1120 D:x G:G:1120 S:VDD B:VDD:1070 S:VDD G:n:1080 D:CO G:n:1080 S:VDD B:VDD}
join x p {3 7 11}

# Contact the gates
contact P n -x 720 -gates {2}
contact CI n -x 1340
contact P n -x 3520 -gates {8}
contact G n -x 4000
contact n n -x 5520
contact G p -x 720 -gates {2}
contact CI p -x 1340
contact P p -x 3520
contact G p -x 4000 -gates {12}
contact n p -x 5520

# Run CI, P, G, the inverter input and CO straight across
wire CI {n -x 1340} {p -x 1340}
wire P {n -x 3520} {p -x 3520}
wire G {n -x 4000} {p -x 4000}
wire n {n -x 5520} {p -x 5520}
wire CO {n 19} {p 17}

# Turn the n drains beside CI away from it on channel tracks 1 and 3
wire n {n 5} {n 5 -track 1} {p 9 -track 1} {p 9}
wire n {p 5} {p 5 -track 3} {p 9 -track 3}
wire n {n 13} {n 13 -track 1} {n -x 5520 -track 1}

# Cross the left P and G fingers and the stack side of n on Metal2
wire P {n -x 720} {n -x 720 -track 1}
jumper P {n -x 720 -track 1} {n -x 3520 -track 1}
wire G {p -x 720} {p -x 720 -track 3}
jumper G {p -x 720 -track 3} {p -x 4000 -track 3}
jumper n {p 9 -track 2} {n -x 5520 -track 2}

pin G {p -x 4000}
pin P {n -x 3520}
pin CI {n -x 1340}
pin CO {n 19}
