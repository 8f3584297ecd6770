# cohard_xor2_1
cell cohard_xor2_1 -sites 21

# Place the NOR2, the AOI21 t fingers and the A and B stack. The long tap
# lines the stack up with the PMOS Y and x drains, and the long k drain
# leaves room for the A contact's via landing.
strip n {B:VSS S:VSS G:A:740 D:t G:B:740 S:VSS B:VSS S:VSS G:t:560 D:Y G:t:560 S:VSS B:VSS:780 S:VSS G:B:740 D:k G:A:740 D:Y:460 G:A:740 D:k:430 G:B:740 S:VSS B:VSS}
join k n {15 19}

# Place the NOR2 pull-up, the AOI21 pull-up with t split around Y, and the
# second A and B fingers. One A and one B finger share the 980 nm run of the
# t fingers, because a run takes one width.
strip p {B:VDD S:VDD G:A:1120 D:j G:B:1120 D:t:460 G:B:1120 D:j G:A:1120 S:VDD B:VDD S:VDD G:A:980 D:x G:t:980 D:Y:460 G:t:980 D:x:460 G:t:980 D:Y:460 G:t:980 D:x G:B:980 S:VDD B:VDD S:VDD G:B:1120 D:x G:A:1120 S:VDD B:VDD}
join j p {3 7}
join x p {13 17 21}

# Gate contacts
contact A n -site 1 -gates {2}
contact B n -x 2150 -gates {4}
contact t n -x 2800
contact B n -x 5620 -gates {14}
contact A n -x 6725 -gates {16 18}
contact B n -x 8250 -gates {20}
contact A p -site 1 -gates {2}
contact B p -x 2150 -gates {4 6}
contact A p -x 4215 -gates {8 12}
contact t p -x 5455
contact B p -x 8250 -gates {22 26}
contact A p -x 9130 -gates {28}

# Cross the NOR2 inputs straight and jog t on channel track 1
wire A {n -site 1} {p -site 1}
wire B {n -x 2150} {p -x 2150}
wire B {p -x 8250} {n -x 8250}
wire t {n 3} {n 3 -track 1} {p 5 -track 1} {p 5}

# Join the Y drains on channel tracks 1 and 2
wire Y {n 9} {n 9 -track 1} {p 15 -track 1} {p 15}
wire Y {p 15 -track 2} {p 19 -track 2}
wire Y {p 19} {p 19 -track 2} {n 17 -track 2} {n 17}

# Drop the jumper ends to their tracks
wire t {n -x 2800} {n -x 2800 -track 3}
wire t {p -x 5455} {p -x 5455 -track 3}
wire x {p 21} {p 21 -track 3}
wire x {p 27} {p 27 -track 3}
wire A {p -x 4215} {p -x 4215 -track 2}
wire A {n -x 6725} {n -x 6725 -track 2}
wire A {p -x 9130} {p -x 9130 -track 2}
wire B {n -x 5620} {n -x 5620 -track 1}

# Carry A, B, t and x across the Y wires on Metal2
jumper A {p -site 1 -track 2} {p -x 4215 -track 2}
jumper A {p -x 4215 -track 2} {n -x 6725 -track 2}
jumper A {n -x 6725 -track 2} {p -x 9130 -track 2}
jumper B {n -x 2150 -track 1} {n -x 5620 -track 1}
jumper B {n -x 5620 -track 1} {p -x 8250 -track 1}
jumper t {p 5 -track 3} {n -x 2800 -track 3}
jumper t {n -x 2800 -track 3} {p -x 5455 -track 3}
jumper x {p 21 -track 3} {p 27 -track 3}

pin A {p -site 1}
pin B {p -x 2150}
pin Y {p 15}
