# limits with a hazard row that judges another figure

[[spec]]
name = "hazard_fa_1"
figure = "hazard_fa_1.worst_mv"
max = 10
