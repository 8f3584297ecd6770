# bad_jumper_height: a channel-track jumper given a height
cell bad_jumper_height -sites 12

# AOI21 pull-down with CI next to n, then the output inverter
strip n {B:VSS S:VSS G:P:740 D:m:450 G:CI:740 D:n G:G:740 S:VSS B:VSS:1040 S:VSS G:n:580 D:CO G:n:580 S:VSS B:VSS}

# AOI21 pull-up with G split around n, so the two x drains must be joined on the rail side
strip p {B:VDD S:VDD G:P:1120 D:x:450 G:G:1120 D:n:460 G:G:1120 D:x G:CI:1120 S:VDD B:VDD:450 S:VDD G:n:1040 D:CO G:n:1040 S:VDD B:VDD}
join x p {3 7}

# Gate contacts
contact P n -site 1
contact P p -site 1
contact CI n -x 1340
contact CI p -x 2710
contact G n -x 2225
contact G p -x 2225
contact n n -site 8
contact n p -site 8

# Inputs straight across, CI and n crossing on Metal2
wire P {n -site 1} {p -site 1}
wire G {n -x 2225} {p -x 2225}
wire CI {n -x 1340} {n -x 1340 -track 1}
wire CI {p -x 2710} {p -x 2710 -track 1}
jumper CI {n -x 1340 -track 1} {p -x 2710 -track 1} -y 900
wire n {n 5} {p 5}
wire n {n -site 8} {p -site 8}
jumper n {n 5 -track 2} {n -site 8 -track 2}
wire CO {n 11} {p 13}

pin G {p -x 2225}
pin P {n -site 1}
pin CI {p -x 2710}
pin CO {n 11}
