# stand-in configuration with a critical-charge bench and both hazard benches

[[bench]]
name = "qcrit_inv_1"
command = "tclsh char/qcrit.tcl cohard_inv_1"
cell = "cohard_inv_1"

[[bench]]
name = "hazard_ao21_1"
command = "tclsh char/hazard.tcl cohard_ao21_1"
cell = "cohard_ao21_1"

[[bench]]
name = "hazard_fa_1"
command = "tclsh char/hazard.tcl cohard_fa_1"
cell = "cohard_fa_1"
