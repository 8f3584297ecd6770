# CI stage times

The times below come from `taskset -c 0,1 bash .ci/run` on a clean clone of commit c3a835c, with an empty HOME and no shared lock beside the clone (so `signoff` reports the lock check as not applicable), on an 8-core AMD EPYC limited to cores 0 and 1. Each stage's time is the one that `.ci/run` printed, and the run ended with every stage passed.

| Stage | Time on 2 cores | Budget on 2 cores |
|---|---|---|
| set-up | 0 s | |
| tests (`make test`, 215 tests) | 47 s | 3 min |
| cell builds (`make views`, ten layouts) | 3 s | 3 min |
| floorplan check (`make floorplan`, five cells) | 0 s | |
| `signoff run signoff/cohard.toml` | 77 s | 35 min |
| `signoff run signoff/cohard_nr.toml` | 15 s | |
| `make second-opinion` | 8 s | |
| `make reports` and the list of nodes below 20 fC | 0 s | |
| whole CI | 150 s | 60 min |

The tests include one `signoff run --only drc,lvs` on a copy of the project with the fault source_past_bs planted, and about 10 s of ngspice for the bench's stand-in cells and the kept netlist of the second opinion. The sign-off run includes the five planted faults and the critical-charge benches, whose spec check took 61 s.

## Critical-charge study

In that run the bench struck 33 states at each corner (2 on cohard_inv_1, 11 on cohard_xor2_1, 20 on cohard_ao21_1), 66 in all, in 70.2 s of bench time as the bench printed it, so 1.06 s for each struck state with its 9 transients. The first release has about 230 node and vector pairs at each of the two corners, so at this rate the study would take about 480 s, 4.0 minutes on 2 cores, against its budget of 12 minutes. A cell with more devices than cohard_ao21_1 takes longer for each transient, so the twelve cells are projected at about 4 to 8 minutes, if the full adder's states cost up to twice those of cohard_ao21_1. The projection is an estimate from this run, not a measurement of the twelve cells.

Characterisation, the routed block and the energy study are not built yet, so their budgets (10 min, 6 min and part of the sign-off run) are not measured.
