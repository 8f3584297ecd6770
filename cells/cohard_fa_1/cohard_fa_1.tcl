# cohard_fa_1
cell cohard_fa_1 -sites 57

# Place the NOR2, AOI21, the carry runs, the carry inverter, NAND2, OAI21
# and the sum inverter, each pull-down under its pull-up
strip n {B:VSS S:VSS G:A:640 D:t G:B:640 S:VSS B:VSS:1495 S:VSS G:B:740 D:k:500 G:A:740 D:p G:t:740 S:VSS B:VSS:905 S:VSS G:B:600 D:g G:A:600 D:cn:460 G:A:600 D:g G:B:600 S:VSS B:VSS:2370 S:VSS G:A:740 D:e G:CI:740 D:cn:460 G:CI:740 D:e:460 G:B:740 S:VSS B:VSS:315 S:VSS G:cn:740 D:CO G:cn:740 S:VSS B:VSS S:VSS G:p:680 D:m G:CI:680 D:u:460 G:CI:680 D:m:460 G:p:680 S:VSS B:VSS S:VSS G:u:620 D:w G:p:620 D:sn:460 G:p:620 D:w:460 G:CI:620 D:sn:460 G:CI:620 D:w:460 G:u:620 S:VSS B:VSS S:VSS G:sn:620 D:S G:sn:620 S:VSS B:VSS}
strip p {B:VDD S:VDD G:A:900 D:j G:B:900 D:t:460 G:B:900 D:j:460 G:A:900 S:VDD B:VDD S:VDD G:A:1000 D:x:500 G:t:1000 D:p:460 G:t:1000 D:x G:B:1000 S:VDD B:VDD S:VDD G:B:1120 D:z G:CI:1120 D:cn:460 G:CI:1120 D:z G:A:1120 S:VDD B:VDD S:VDD G:A:1120 D:z G:B:1120 S:VDD B:VDD S:VDD G:B:1120 D:h G:A:1120 D:cn:460 G:A:1120 D:h:460 G:B:1120 S:VDD B:VDD S:VDD G:cn:1080 D:CO G:cn:1080 S:VDD B:VDD S:VDD G:CI:1120 D:u G:p:1120 S:VDD B:VDD S:VDD G:p:1120 D:y G:CI:1120 D:sn:460 G:CI:1120 D:y G:p:1120 S:VDD B:VDD S:VDD G:u:700 D:sn G:u:700 S:VDD B:VDD:655 S:VDD G:sn:1080 D:S G:sn:1080 S:VDD B:VDD}

# Join the stack middles on the rail side
join g n {17 21}
join e n {27 31}
join m n {43 47}
join w n {53 57 61}
join j p {3 7}
join x p {13 17}
join z p {23 27}
join h p {39 43}
join y p {61 65}

# Contact the gates clear of the drain wires beside them
contact A n -x 760 -gates {2}
contact B n -x 2200 -gates {4 8}
contact A n -x 4600 -gates {10}
contact t n -x 5510 -gates {12}
contact B n -x 6700 -gates {16}
contact A n -x 8665 -gates {18 20}
contact B n -x 9300 -gates {22}
contact A n -x 9900 -gates {26}
contact CI n -x 13915 -gates {28 30}
contact B n -x 14405 -gates {32}
contact cn n -x 15655 -gates {36 38}
contact p n -x 17255 -gates {42}
contact CI n -x 19190 -gates {44 46}
contact p n -x 20155 -gates {48}
contact u n -x 20755 -gates {52}
contact p n -x 21925 -gates {54 56}
contact CI n -x 23590 -gates {58 60}
contact u n -x 24435 -gates {62}
contact sn n -x 25375 -gates {66 68}
contact A p -x 760 -gates {2}
contact B p -x 2200 -gates {4 6}
contact A p -x 3400 -gates {8 12}
contact t p -x 5510 -gates {14 16}
contact B p -x 6700 -gates {18 22}
contact CI p -x 8665 -gates {24 26}
contact A p -x 9900 -gates {28 32}
contact B p -x 12505 -gates {34 38}
contact A p -x 13915 -gates {40 42}
contact B p -x 14405 -gates {44}
contact cn p -x 15655 -gates {48 50}
contact CI p -x 17755 -gates {54}
contact p p -x 19655 -gates {56 60}
contact CI p -x 20775 -gates {62 64}
contact p p -x 21925 -gates {66}
contact u p -x 24435 -gates {70 72}
contact sn p -x 25375 -gates {76 78}

# Cross the channel straight
wire A {n -x 760} {p -x 760}
wire B {n -x 2200} {p -x 2200}
wire p {n 11} {p 15}
wire t {n -x 5510} {p -x 5510}
wire B {n -x 6700} {p -x 6700}
wire cn {n 19} {p 25}
wire A {n -x 9900} {p -x 9900}
wire cn {n 29} {p 41}
wire B {n -x 14405} {p -x 14405}
wire cn {n -x 15655} {p -x 15655}
wire CO {n 37} {p 49}
wire p {n -x 21925} {p -x 21925}
wire u {n -x 24435} {p -x 24435}
wire sn {n -x 25375} {p -x 25375}
wire S {n 67} {p 77}

# Take drains and contacts to their tracks
wire t {n 3} {n 3 -track 3} {p 5 -track 3} {p 5}
wire B {n -x 9300} {n -x 9300 -track 1}
wire B {p -x 12505} {p -x 12505 -track 1}
wire p {n -x 17255} {n -x 17255 -track 3}
wire p {p -x 19655} {p -x 19655 -track 2} {n -x 20155 -track 2} {n -x 20155}
wire CI {p -x 8665} {p -x 8665 -track 2}
wire CI {n -x 13915} {n -x 13915 -track 2}
wire CI {p -x 17755} {p -x 17755 -track 1}
wire CI {n -x 19190} {n -x 19190 -track 3}
wire CI {p -x 20775} {p -x 20775 -track 3}
wire u {p 55} {p 55 -track 1} {n 45 -track 1} {n 45}
wire u {n -x 20755} {n -x 20755 -track 1}
wire sn {n 59} {n 59 -track 3} {-x 23955 -track 3}
wire sn {p 71} {p 71 -track 3}

# Move p to track 3 at 7450 and CI down to track 1 at 14955, so that CI can
# run on track 2 through the carry. In the unringed variant track 3 lies within
# M1.b of the via landing on the A pad at 13915 in the PMOS row, so CI rises
# from its NMOS pad there only as far as track 2.
wire p {-x 7450 -track 2} {-x 7450 -track 3}
wire CI {-x 14955 -track 1} {-x 14955 -track 2}

# Run A along both contact rows
jumper A {n -x 760} {n -x 4600}
jumper A {n -x 4600} {n -x 8665}
jumper A {p -x 760} {p -x 3400}
jumper A {p -x 3400} {p -x 9900}
jumper A {p -x 9900} {p -x 13915}

# Run CI on channel tracks 2, 1 and 3 and along the NMOS contact row
jumper CI {n -x 19190} {n -x 23590}
jumper CI {p -x 8665 -track 2} {n -x 13915 -track 2}
jumper CI {n -x 13915 -track 2} {-x 14955 -track 2}
jumper CI {-x 14955 -track 1} {p -x 17755 -track 1}
jumper CI {p -x 17755 -track 3} {n -x 19190 -track 3}
jumper CI {n -x 19190 -track 3} {p -x 20775 -track 3}

# Run B on channel track 1, p on tracks 2 and 3, t and sn on track 3
jumper B {n -x 2200 -track 1} {n -x 6700 -track 1}
jumper B {n -x 6700 -track 1} {n -x 9300 -track 1}
jumper B {n -x 9300 -track 1} {p -x 12505 -track 1}
jumper B {p -x 12505 -track 1} {n -x 14405 -track 1}
jumper p {n 11 -track 2} {-x 7450 -track 2}
jumper p {-x 7450 -track 3} {n -x 17255 -track 3}
jumper p {n -x 17255 -track 2} {p -x 19655 -track 2}
jumper p {n -x 20155 -track 2} {n -x 21925 -track 2}
jumper t {p 5 -track 3} {p -x 5510 -track 3}
jumper u {n 45 -track 1} {n -x 20755 -track 1}
jumper u {n -x 20755 -track 1} {n -x 24435 -track 1}
jumper sn {-x 23955 -track 3} {n -x 25375 -track 3}

# Join cn over the NMOS band and along the NMOS contact row to the inverter,
# the second z run over the PMOS band and sn over both bands
jumper cn {n 19} {n 29} -y 900
jumper cn {n 29} {n -x 15655}
jumper z {p 27} {p 33}
jumper sn {n 55} {n 59} -y 900
jumper sn {p 63} {p 71}

pin A {n -x 760}
pin B {n -x 2200}
pin CI {p -x 17755}
pin CO {n 37}
pin S {n 67}
