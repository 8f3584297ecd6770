# cohard_fa_1
cell cohard_fa_1 -sites 52

# Place the NOR2, AOI21, both carry runs, the carry inverter, NAND2, OAI21
# and the sum inverter, each pull-down under its pull-up
strip n {B:VSS S:VSS G:A:640 D:t G:B:640 S:VSS B:VSS:1495 S:VSS G:B:740 D:k:500 G:A:740 D:p G:t:740 S:VSS B:VSS:905 S:VSS G:B:600 D:g G:A:600 D:cn:460 G:A:600 D:g G:B:600 S:VSS B:VSS:315 S:VSS G:A:740 D:e G:CI:740 D:cn:460 G:CI:740 D:e:460 G:B:740 S:VSS B:VSS:315 S:VSS G:cn:740 D:CO G:cn:740 S:VSS B:VSS S:VSS G:p:680 D:m G:CI:680 D:u:460 G:CI:680 D:m:460 G:p:680 S:VSS B:VSS S:VSS G:u:620 D:w G:p:620 D:sn:460 G:p:620 D:w:460 G:CI:620 D:sn:460 G:CI:620 D:w:460 G:u:620 S:VSS B:VSS S:VSS G:sn:620 D:S G:sn:620 S:VSS B:VSS}
strip p {B:VDD S:VDD G:A:900 D:j G:B:900 D:t:460 G:B:900 D:j:460 G:A:900 S:VDD B:VDD S:VDD G:A:1000 D:x:500 G:t:1000 D:p:460 G:t:1000 D:x G:B:1000 S:VDD B:VDD S:VDD G:B:1120 D:z G:CI:1120 D:cn:460 G:CI:1120 D:z G:A:1120 S:VDD B:VDD S:VDD G:B:1120 D:h G:A:1120 D:cn:460 G:A:1120 D:h:460 G:B:1120 S:VDD B:VDD S:VDD G:cn:1080 D:CO G:cn:1080 S:VDD B:VDD S:VDD G:CI:1120 D:u G:p:1120 S:VDD B:VDD S:VDD G:p:1120 D:y G:CI:1120 D:sn:460 G:CI:1120 D:y G:p:1120 S:VDD B:VDD S:VDD G:u:700 D:sn G:u:700 S:VDD B:VDD:655 S:VDD G:sn:1080 D:S G:sn:1080 S:VDD B:VDD}

# Join the stack middles on the rail side
join g n {17 21}
join e n {27 31}
join m n {43 47}
join w n {53 57 61}
join j p {3 7}
join x p {13 17}
join z p {23 27}
join h p {33 37}
join y p {55 59}

# Contact the gates clear of the drain wires beside them
contact A n -x 760 -gates {2}
contact B n -x 2200 -gates {4 8}
contact A n -x 4600 -gates {10}
contact t n -x 5510 -gates {12}
contact B n -x 6700 -gates {16}
contact A n -x 8665 -gates {18 20}
contact B n -x 9300 -gates {22}
contact A n -x 9900 -gates {26}
contact CI n -x 11860 -gates {28 30}
contact B n -x 12350 -gates {32}
contact cn n -x 13600 -gates {36 38}
contact p n -x 15200 -gates {42}
contact CI n -x 17135 -gates {44 46}
contact p n -x 18100 -gates {48}
contact u n -x 18700 -gates {52}
contact p n -x 19870 -gates {54 56}
contact CI n -x 21535 -gates {58 60}
contact u n -x 22380 -gates {62}
contact sn n -x 23320 -gates {66 68}
contact A p -x 760 -gates {2}
contact B p -x 2200 -gates {4 6}
contact A p -x 3400 -gates {8 12}
contact t p -x 5510 -gates {14 16}
contact B p -x 6700 -gates {18 22}
contact CI p -x 8665 -gates {24 26}
contact A p -x 9900 -gates {28}
contact B p -x 10450 -gates {32}
contact A p -x 11860 -gates {34 36}
contact B p -x 12350 -gates {38}
contact cn p -x 13600 -gates {42 44}
contact CI p -x 15700 -gates {48}
contact p p -x 17600 -gates {50 54}
contact CI p -x 18720 -gates {56 58}
contact p p -x 19870 -gates {60}
contact u p -x 22380 -gates {64 66}
contact sn p -x 23320 -gates {70 72}

# Cross the channel straight
wire A {n -x 760} {p -x 760}
wire B {n -x 2200} {p -x 2200}
wire p {n 11} {p 15}
wire t {n -x 5510} {p -x 5510}
wire B {n -x 6700} {p -x 6700}
wire cn {n 19} {p 25}
wire A {n -x 9900} {p -x 9900}
wire cn {n 29} {p 35}
wire B {n -x 12350} {p -x 12350}
wire cn {n -x 13600} {p -x 13600}
wire CO {n 37} {p 43}
wire p {n -x 19870} {p -x 19870}
wire u {n -x 22380} {p -x 22380}
wire sn {n -x 23320} {p -x 23320}
wire S {n 67} {p 71}

# Take drains and contacts to their tracks
wire t {n 3} {n 3 -track 3} {p 5 -track 3} {p 5}
wire B {n -x 9300} {n -x 9300 -track 1}
wire B {p -x 10450} {p -x 10450 -track 1}
wire p {n -x 15200} {n -x 15200 -track 3}
wire p {p -x 17600} {p -x 17600 -track 2} {n -x 18100 -track 2} {n -x 18100}
wire CI {p -x 8665} {p -x 8665 -track 2}
wire CI {n -x 11860} {n -x 11860 -track 2}
wire CI {p -x 15700} {p -x 15700 -track 1}
wire CI {n -x 17135} {n -x 17135 -track 3}
wire CI {p -x 18720} {p -x 18720 -track 3}
wire u {p 49} {p 49 -track 1} {n 45 -track 1} {n 45}
wire u {n -x 18700} {n -x 18700 -track 1}
wire sn {n 59} {n 59 -track 3} {-x 21900 -track 3}
wire sn {p 65} {p 65 -track 3}

# Move p to track 3 at 7450 and CI down to track 1 at 12900, so that CI can
# run on track 2 through the carry. In the unringed variant track 3 lies within
# M1.b of the via landing on the A pad at 11860 in the PMOS row, so CI rises
# from its NMOS pad there only as far as track 2.
wire p {-x 7450 -track 2} {-x 7450 -track 3}
wire CI {-x 12900 -track 1} {-x 12900 -track 2}

# Run A along both contact rows
jumper A {n -x 760} {n -x 4600}
jumper A {n -x 4600} {n -x 8665}
jumper A {p -x 760} {p -x 3400}
jumper A {p -x 3400} {p -x 9900}
jumper A {p -x 9900} {p -x 11860}

# Run CI on channel tracks 2, 1 and 3 and along the NMOS contact row
jumper CI {n -x 17135} {n -x 21535}
jumper CI {p -x 8665 -track 2} {n -x 11860 -track 2}
jumper CI {n -x 11860 -track 2} {-x 12900 -track 2}
jumper CI {-x 12900 -track 1} {p -x 15700 -track 1}
jumper CI {p -x 15700 -track 3} {n -x 17135 -track 3}
jumper CI {n -x 17135 -track 3} {p -x 18720 -track 3}

# Run B on channel track 1, p on tracks 2 and 3, t and sn on track 3
jumper B {n -x 2200 -track 1} {n -x 6700 -track 1}
jumper B {n -x 6700 -track 1} {n -x 9300 -track 1}
jumper B {n -x 9300 -track 1} {p -x 10450 -track 1}
jumper B {p -x 10450 -track 1} {n -x 12350 -track 1}
jumper p {n 11 -track 2} {-x 7450 -track 2}
jumper p {-x 7450 -track 3} {n -x 15200 -track 3}
jumper p {n -x 15200 -track 2} {p -x 17600 -track 2}
jumper p {n -x 18100 -track 2} {n -x 19870 -track 2}
jumper t {p 5 -track 3} {p -x 5510 -track 3}
jumper u {n 45 -track 1} {n -x 18700 -track 1}
jumper u {n -x 18700 -track 1} {n -x 22380 -track 1}
jumper sn {-x 21900 -track 3} {n -x 23320 -track 3}

# Join cn over the NMOS band and along the NMOS contact row to the inverter,
# and sn over both bands
jumper cn {n 19} {n 29} -y 900
jumper cn {n 29} {n -x 13600}
jumper sn {n 55} {n 59} -y 900
jumper sn {p 57} {p 65}

pin A {n -x 760}
pin B {n -x 2200}
pin CI {p -x 15700}
pin CO {n 37}
pin S {n 67}
