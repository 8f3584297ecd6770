# Limits with rows but no corner table
kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "qcrit_inv_1"
figure = "qcrit_inv_1.min_fc"
min = 20
unit = "fC"
