# cohard_xor2_1
cell cohard_xor2_1 -sites 14

# NOR2 t = !(A | B), then the AOI21 Y = !(A & B | t); long sources and taps line the drains up with the PMOS ones
strip n {B:VSS S:VSS:850 G:A:740 D:t G:B:740 S:VSS B:VSS:835 S:VSS G:B:740 D:k:450 G:A:740 D:Y G:t:740 S:VSS B:VSS}

# Doubled NOR2 pull-up around t with its j drains joined, then the AOI21
# pull-up with t split around Y and the x drains joined
strip p {B:VDD S:VDD G:A:1120 D:j G:B:1120 D:t:460 G:B:1120 D:j G:A:1120 S:VDD B:VDD S:VDD G:A:1120 D:x G:t:1120 D:Y:460 G:t:1120 D:x G:B:1120 S:VDD B:VDD}
join j p {3 7}
join x p {13 17}

# Gate contacts
contact A n -site 1 -gates {2}
contact A p -site 1 -gates {2}
contact B n -x 2150 -gates {4 8}
contact B p -x 2150 -gates {4 6}
contact A n -x 4425 -gates {10}
contact A p -site 6 -gates {8 12}
contact t n -x 5310
contact t p -x 5310
contact B p -site 12 -gates {18}

# Straight verticals, the second A input jogging on channel track 1
wire A {n -site 1} {p -site 1}
wire t {n 3} {p 5}
wire B {n -x 2150} {p -x 2150}
wire A {p -site 6} {p -site 6 -track 1} {n -x 4425 -track 1} {n -x 4425}
wire Y {n 11} {p 15}
wire t {n -x 5310} {p -x 5310}
wire B {p -site 12} {p -site 12 -track 1}

# Crossings on Metal2
jumper B {n -x 2150 -track 1} {p -site 12 -track 1}
jumper A {n -site 1 -track 2} {p -site 6 -track 2}
jumper t {n 3 -track 3} {n -x 5310 -track 3}

pin A {n -site 1}
pin B {p -x 2150}
pin Y {n 11}
