# Held outputs

This file is written by char/hazard_report.tcl. Do not edit it, run the command again:

    tclsh char/hazard_report.tcl build/reports/hazard.md

The figures come from the signoff run at commit 97331f2, with a clean working tree.

An output whose logic value does not change across an input edge must stay within 10 % of VDD of its rail. The bench char/hazard.tcl drives every input edge in every side state that leaves an output at its value, with a straight 50 ps ramp (0 to 100 % of the swing) from a settled DC state and 4 fF on every output, on the extracted netlist at each corner. Each figure is the largest distance of the held output from its rail over a 2 ns window, in percent of the corner's VDD. The Liberty files have no arc for these edges, so timing analysis does not see such a glitch. Values past the row's limit are set in bold.

## Worst held output per cell (worst_pct)

| Cell | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| cohard_ao21_1 | 0.385 % at CO, CI fall at G=1,P=1 | 0.554 % at CO, CI fall at G=1,P=1 |
| cohard_fa_1 | 0.475 % at CO, CI fall at A=1,B=1 | 0.665 % at CO, CI rise at A=1,B=1 |

## cohard_ao21_1

The row hazard_ao21_1 allows 10 % of VDD.

| Input | Edge | Side state | Held output | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|---|---|
| G | rise | P=1,CI=1 | CO high | 0.176 % | 0.249 % |
| G | fall | P=1,CI=1 | CO high | 0.134 % | 0.196 % |
| P | rise | G=0,CI=0 | CO low | 0.247 % | 0.350 % |
| P | fall | G=0,CI=0 | CO low | 0.249 % | 0.325 % |
| P | rise | G=1,CI=0 | CO high | 0.217 % | 0.313 % |
| P | fall | G=1,CI=0 | CO high | 0.199 % | 0.281 % |
| P | rise | G=1,CI=1 | CO high | 0.263 % | 0.394 % |
| P | fall | G=1,CI=1 | CO high | 0.342 % | 0.456 % |
| CI | rise | G=0,P=0 | CO low | 0.266 % | 0.377 % |
| CI | fall | G=0,P=0 | CO low | 0.274 % | 0.371 % |
| CI | rise | G=1,P=0 | CO high | 0.360 % | 0.451 % |
| CI | fall | G=1,P=0 | CO high | 0.332 % | 0.454 % |
| CI | rise | G=1,P=1 | CO high | 0.279 % | 0.395 % |
| CI | fall | G=1,P=1 | CO high | 0.385 % | 0.554 % |

## cohard_fa_1

The row hazard_fa_1 allows 10 % of VDD.

| Input | Edge | Side state | Held output | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|---|---|
| A | rise | B=0,CI=0 | CO low | 0.260 % | 0.371 % |
| A | fall | B=0,CI=0 | CO low | 0.324 % | 0.438 % |
| A | rise | B=1,CI=1 | CO high | 0.444 % | 0.574 % |
| A | fall | B=1,CI=1 | CO high | 0.386 % | 0.458 % |
| B | rise | A=0,CI=0 | CO low | 0.140 % | 0.203 % |
| B | fall | A=0,CI=0 | CO low | 0.198 % | 0.273 % |
| B | rise | A=1,CI=1 | CO high | 0.291 % | 0.371 % |
| B | fall | A=1,CI=1 | CO high | 0.192 % | 0.260 % |
| CI | rise | A=0,B=0 | CO low | 0.291 % | 0.423 % |
| CI | fall | A=0,B=0 | CO low | 0.316 % | 0.468 % |
| CI | rise | A=1,B=1 | CO high | 0.457 % | 0.665 % |
| CI | fall | A=1,B=1 | CO high | 0.475 % | 0.633 % |
