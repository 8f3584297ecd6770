[[bench]]
name = "qcrit_inv_1"
command = "tclsh char/qcrit.tcl cohard_inv_1"
cell = "cohard_inv_1"
