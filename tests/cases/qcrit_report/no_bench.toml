[[bench]]
name = "supply_tap"
deck = "char/supply_tap.sp"

[[spec]]
name = "qcrit_inv_1"
figure = "qcrit_inv_1.min_fc"
