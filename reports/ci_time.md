# CI stage times

The times below come from `taskset -c 0,1 bash .ci/run` on a clean clone of commit 3ed3b7b, with an empty HOME and a copy of the shared lock beside the clone (so `signoff` ran the lock check, which passed), on an 8-core Intel Xeon at 2.0 GHz limited to cores 0 and 1. Each stage's time is the one that `.ci/run` printed, and the run ended with every stage passed.

| Stage | Time on 2 cores | Budget on 2 cores |
|---|---|---|
| set-up | 1 s | |
| tests (`make test`, 231 tests) | 67 s | 3 min |
| cell builds (`make views`, twelve layouts) | 5 s | 3 min |
| floorplan check (`make floorplan`, six cells) | 1 s | |
| `signoff run signoff/cohard.toml` | 657 s | 35 min |
| `signoff run signoff/cohard_nr.toml` | 65 s | |
| `make second-opinion` | 13 s | |
| `make reports` and the list of nodes below 20 fC | 0 s | |
| whole CI | 809 s | 60 min |

The tests include one `signoff run --only drc,lvs` on a copy of the project with the fault source_past_bs planted, and about 10 s of ngspice for the bench's stand-in cells and the kept netlist of the second opinion. In the sign-off run, the spec check (the critical-charge benches) took 628 s and the logic check 628 s, side by side on the two cores, and the five planted faults took 28 s.

## Critical-charge study

The bench struck 105 states at each corner in that run, as it printed them:

| Cell | Struck states per corner | Bench time, typical | Bench time, slow |
|---|---|---|---|
| cohard_inv_1 | 2 | 1.0 s | 1.1 s |
| cohard_xor2_1 | 11 | 23.8 s | 25.4 s |
| cohard_ao21_1 | 20 | 32.9 s | 37.9 s |
| cohard_fa_1 | 72 | 486.0 s | 479.3 s |

The full adder costs about 6.7 s for each struck state with its 9 transients, against 1.8 s for cohard_ao21_1, because each transient evaluates its 55 transistors and 105 wiring capacitors. The spec check took 628 s against the study's budget of 12 minutes (720 s), so the study is within its budget with 92 s to spare. The cells of the second step (cohard_xnor2_1, cohard_ha_1, cohard_inv_2, cohard_buf_2 and the tie cells) are small, but at the rates of this run they would add about 80 s to 120 s and bring the study to its budget. The fresh review of cohard_fa_1 (row F3 of the design review) found that a largest step of 5 ps instead of 1 ps gave the same charges on the extracted sn and S nodes in a quarter of the time, which has not been tried on the other nodes or cells. These projections are estimates from this run, not measurements of the second step.

Characterisation, the routed block and the energy study are not built yet, so their budgets (10 min, 6 min and part of the sign-off run) are not measured.
