# bad_band_height: a band jumper whose height puts its via below both drain columns
cell bad_band_height -sites 14

strip n {B:VSS S:VSS G:A:740 D:n G:B:740 S:VSS B:VSS S:VSS G:C:740 D:n G:C:740 S:VSS B:VSS}
strip p {B:VDD S:VDD G:A:1120 D:y G:B:1120 D:n:460 G:B:1120 D:y G:A:1120 S:VDD B:VDD S:VDD G:C:1120 D:n G:C:1120 S:VDD B:VDD}
join y p {3 7}

contact A n -x 700 -gates {2}
contact B n -x 1650 -gates {4}
contact C n -site 6
contact A p -x 700 -gates {2}
contact B p -site 3 -gates {4 6}
contact A p -x 2850 -gates {8}
contact C p -site 9

wire A {n -x 700} {p -x 700}
wire n {n 3} {n 3 -track 2}

jumper n {p 5} {p 13} -y 3700

pin A {n -x 700}
pin n {n 3}
