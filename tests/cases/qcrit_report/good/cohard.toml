include = "signoff/cohard.limits.toml"

[[bench]]
name = "supply_tap"
deck = "char/supply_tap.sp"

[[bench]]
name = "qcrit_inv_1"
command = "tclsh char/qcrit.tcl cohard_inv_1"
cell = "cohard_inv_1"

[[bench]]
name = "qcrit_xor2_1"
command = "tclsh char/qcrit.tcl cohard_xor2_1"

[[spec]]
name = "qcrit_fa_1"
figure = "qcrit_fa_1.min_fc"

[[bench]]
name = "qcrit_ao21_1"
command = "tclsh char/qcrit.tcl cohard_ao21_1"
cell = "cohard_ao21_1"
