# Critical charge

This file is written by char/qcrit_report.tcl. Do not edit it, run the command again:

    tclsh char/qcrit_report.tcl report reports/qcrit.md

The results come from the signoff run at commit 97331f2, with a clean working tree.

Each strike is a double-exponential current with time constants of 5 ps and 50 ps, injected at one drain node while the cell output carries 4 fF. The search starts at 128 fC and bisects 8 times, and each result is the largest charge that held, a multiple of 0.5 fC, so the charge that upsets the cell lies within 0.5 fC above it. The compact models carry no substrate or well potential, so the guard rings enter only through their extracted capacitance, and their effect on charge collection and the parasitic bipolar transistor is not simulated.

A node's critical charge is the least result over its vectors and strikes, and the target is 20 fC at both corners. Above 128 fC means that 128 fC flipped no output, and no upset means that the node has no drain of the kind its state calls for. Values under the target are set in bold.

## Least value per cell (min_fc)

| Cell | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| cohard_inv_1 | 31 fC at node Y, A=0 (nmos) | 20.5 fC at node Y, A=0 (nmos) |
| cohard_xor2_1 | 28.5 fC at node Y, A=0,B=1 (nmos) | 20 fC at node Y, A=0,B=1 (nmos) |
| cohard_ao21_1 | 28.5 fC at node n, G=0,P=1,CI=0 (nmos) | 21 fC at node n, G=0,P=1,CI=0 (nmos) |
| cohard_fa_1 | 28.5 fC at node sn, A=0,B=0,CI=0 (nmos) | 21 fC at node sn, A=0,B=0,CI=0 (nmos) |

## cohard_inv_1

| Node | typ_1p20V_25C | slow_1p08V_125C | States | Same-node drain spacing |
|---|---|---|---|---|
| Y | 31 fC at A=0 (nmos) | 20.5 fC at A=0 (nmos) | 2 struck, 0 no upset | NMOS one drain, PMOS one drain |

## cohard_xor2_1

| Node | typ_1p20V_25C | slow_1p08V_125C | States | Same-node drain spacing |
|---|---|---|---|---|
| t | 29.5 fC at A=0,B=0 (nmos) | 22 fC at A=0,B=0 (nmos) | 4 struck, 0 no upset | NMOS one drain, PMOS one drain |
| Y | 28.5 fC at A=0,B=1 (nmos) | 20 fC at A=0,B=1 (nmos) | 4 struck, 0 no upset | NMOS 2650 nm (D 9 and D 17), PMOS 720 nm (D 15 and D 19) |
| k | 30.5 fC at A=1,B=0 (nmos) | 22 fC at A=1,B=0 (nmos) | 1 struck, 4 no upset | NMOS 720 nm (D 15 and D 19), PMOS no drain |
| j | 39.5 fC at A=1,B=0 (pmos) | 28.5 fC at A=1,B=0 (pmos) | 1 struck, 4 no upset | NMOS no drain, PMOS 720 nm (D 3 and D 7) |
| x | 34 fC at A=1,B=1 (pmos) | 23.5 fC at A=1,B=1 (pmos) | 1 struck, 4 no upset | NMOS no drain, PMOS 720 nm (D 13 and D 17) |

## cohard_ao21_1

| Node | typ_1p20V_25C | slow_1p08V_125C | States | Same-node drain spacing |
|---|---|---|---|---|
| m | 30 fC at G=0,P=0,CI=1 (nmos) | 22.5 fC at G=0,P=0,CI=1 (nmos) | 1 struck, 8 no upset | NMOS 720 nm (D 3 and D 7), PMOS no drain |
| n | 28.5 fC at G=0,P=1,CI=0 (nmos) | 21 fC at G=0,P=1,CI=0 (nmos) | 8 struck, 0 no upset | NMOS 2170 nm (D 5 and D 13), PMOS 720 nm (D 5 and D 9) |
| CO | 31.5 fC at G=1,P=1,CI=1 (nmos) | 21 fC at G=0,P=0,CI=0 (pmos) | 8 struck, 0 no upset | NMOS one drain, PMOS one drain |
| x | 36.5 fC at G=1,P=0,CI=0 (pmos) | 26.5 fC at G=1,P=0,CI=0 (pmos) | 3 struck, 8 no upset | NMOS no drain, PMOS 720 nm (D 3 and D 7) |

## cohard_fa_1

| Node | typ_1p20V_25C | slow_1p08V_125C | States | Same-node drain spacing |
|---|---|---|---|---|
| t | 31 fC at A=0,B=0,CI=0 (nmos) | 24 fC at A=0,B=0,CI=0 (nmos) | 8 struck, 0 no upset | NMOS one drain, PMOS one drain |
| k | 32 fC at A=1,B=0,CI=0 (nmos) | 26 fC at A=1,B=0,CI=0 (nmos) | 2 struck, 8 no upset | NMOS one drain, PMOS no drain |
| p | 31 fC at A=0,B=1,CI=0 (nmos) | 25 fC at A=0,B=1,CI=0 (nmos) | 8 struck, 0 no upset | NMOS one drain, PMOS one drain |
| g | 32 fC at A=1,B=0,CI=0 (nmos) | 24.5 fC at A=1,B=0,CI=0 (nmos) | 1 struck, 8 no upset | NMOS 720 nm (D 17 and D 21), PMOS no drain |
| cn | 31.5 fC at A=0,B=1,CI=1 (pmos) | 23 fC at A=0,B=1,CI=1 (pmos) | 8 struck, 0 no upset | NMOS 4750 nm (D 19 and D 29), PMOS 4750 nm (D 25 and D 41) |
| e | 32 fC at A=0,B=0,CI=1 (nmos) | 24.5 fC at A=0,B=0,CI=1 (nmos) | 1 struck, 8 no upset | NMOS 720 nm (D 27 and D 31), PMOS no drain |
| CO | 32.5 fC at A=1,B=1,CI=1 (nmos) | 21.5 fC at A=1,B=1,CI=1 (nmos) | 8 struck, 0 no upset | NMOS one drain, PMOS one drain |
| m | 34.5 fC at A=0,B=0,CI=1 (nmos) | 26.5 fC at A=0,B=0,CI=1 (nmos) | 2 struck, 8 no upset | NMOS 720 nm (D 43 and D 47), PMOS no drain |
| u | 33 fC at A=0,B=1,CI=0 (nmos) | 24.5 fC at A=0,B=1,CI=0 (nmos) | 8 struck, 0 no upset | NMOS one drain, PMOS one drain |
| w | 35.5 fC at A=0,B=1,CI=1 (nmos) | 26.5 fC at A=0,B=1,CI=1 (nmos) | 2 struck, 8 no upset | NMOS 720 nm (D 53 and D 57), PMOS no drain |
| sn | 28.5 fC at A=0,B=0,CI=0 (nmos) | 21 fC at A=0,B=0,CI=0 (nmos) | 8 struck, 0 no upset | NMOS 720 nm (D 55 and D 59), PMOS 2185 nm (D 63 and D 71) |
| S | 33 fC at A=0,B=0,CI=1 (nmos) | 22 fC at A=0,B=0,CI=1 (nmos) | 8 struck, 0 no upset | NMOS one drain, PMOS one drain |
| j | 38.5 fC at A=1,B=0,CI=0 (pmos) | 28.5 fC at A=1,B=0,CI=0 (pmos) | 2 struck, 8 no upset | NMOS no drain, PMOS 720 nm (D 3 and D 7) |
| x | 36 fC at A=1,B=1,CI=1 (pmos) | 28.5 fC at A=1,B=1,CI=0 (pmos) | 2 struck, 8 no upset | NMOS no drain, PMOS 720 nm (D 13 and D 17) |
| z | 36 fC at A=1,B=1,CI=0 (pmos) | 26.5 fC at A=1,B=1,CI=0 (pmos) | 1 struck, 8 no upset | NMOS no drain, PMOS 720 nm (D 23 and D 27) |
| h | 31.5 fC at A=0,B=1,CI=1 (pmos) | 23.5 fC at A=0,B=1,CI=1 (pmos) | 1 struck, 8 no upset | NMOS no drain, PMOS 720 nm (D 39 and D 43) |
| y | 36 fC at A=0,B=1,CI=0 (pmos) | 26 fC at A=0,B=1,CI=0 (pmos) | 2 struck, 8 no upset | NMOS no drain, PMOS 720 nm (D 61 and D 65) |
