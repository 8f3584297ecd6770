[[bench]]
name = "qcrit_inv_1"
command = "tclsh char/qcrit.tcl cohard_inv_1"

[[bench]]
name = "qcrit_fa_1"
command = "tclsh char/qcrit.tcl cohard_fa_1"
