# cohard_ao21_1
cell cohard_ao21_1 -sites 12

# AOI21 pull-down with CI next to n, then the output inverter. n is drawn
# long so that the CI contact sits between n and G, under the PMOS one, and
# the CI wire runs 320 nm from the n wire, because CI's coupling onto n eats
# into the carry lead
strip n {B:VSS S:VSS G:P:740 D:m:450 G:CI:740 D:n:1100 G:G:740 S:VSS B:VSS:320 S:VSS G:n:580 D:CO G:n:580 S:VSS B:VSS}

# AOI21 pull-up, G from VDD to x and P and CI in parallel from x to n; the
# two x drains are joined on the rail side
strip p {B:VDD S:VDD G:G:1120 D:x:450 G:P:1120 D:n:460 G:CI:1120 D:x:515 G:G:1120 S:VDD B:VDD S:VDD G:n:1040 D:CO G:n:1040 S:VDD B:VDD}
join x p {3 7}

# Gate contacts
contact P n -x 1130
contact P p -x 1340
contact CI n -x 2360
contact CI p -x 2360
contact G n -x 2845
contact G p -site 1 -gates {2}
contact G p -x 2845 -gates {8}
contact n n -site 8
contact n p -site 8

# CI, G and the inverter input straight across, P with a jog on channel track 2
wire CI {n -x 2360} {p -x 2360}
wire G {n -x 2845} {p -x 2845}
wire P {p -x 1340} {p -x 1340 -track 2} {n -x 1130 -track 2} {n -x 1130}
wire n {n 5} {p 5}
wire n {n -site 8} {p -site 8}
wire CO {n 11} {p 13}

# The outer G finger and the AOI output cross on Metal2
wire G {p -site 1} {p -site 1 -track 3}
jumper G {p -site 1 -track 3} {p -x 2845 -track 3}
jumper n {n 5 -track 1} {n -site 8 -track 1}

pin G {p -x 2845}
pin P {p -x 1340}
pin CI {p -x 2360}
pin CO {n 11}
