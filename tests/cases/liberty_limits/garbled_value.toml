# Limits whose corner gives vdd with a letter O for the zero
kind = "cells"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2O
temp = 25
