# limits with a hazard row that sets no bound

[[spec]]
name = "hazard_fa_1"
figure = "hazard_fa_1.worst_pct"
unit = "%"
