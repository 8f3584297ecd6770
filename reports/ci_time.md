# CI stage times

The times below come from `taskset -c 0,1 bash .ci/run` on a clean clone of commit 96156a9, with an empty HOME and a copy of the shared lock beside the clone (so `signoff` ran the lock check, which passed), on an 8-core Intel Xeon at 2.0 GHz limited to cores 0 and 1. Each stage's time is the one that `.ci/run` printed, and the run ended with every stage passed. Other work ran on the machine's other cores at the same time.

| Stage | Time on 2 cores | Budget on 2 cores |
|---|---|---|
| set-up | 0 s | |
| tests (`make test`, 632 tests) | 104 s | 3 min |
| cell builds and extraction (`make views extract`, twelve layouts, four netlists) | 8 s | 3 min |
| characterisation (`make liberty`, eight ngspice runs) | 405 s | 10 min |
| power check of cohard_ao21_1 (`make power-check`, both corners) | 36 s | |
| S fall power of cohard_fa_1 (`make power-check-fa`, both corners) | 36 s | |
| carry arcs of cohard_fa_1 (`make carry-ratio`, both corners) | 0 s | |
| floorplan check (`make floorplan`, six cells) | 1 s | |
| routed block (`make block`, the flow and `block/check.tcl`) | 63 s | 6 min |
| `signoff run signoff/cohard.toml` | 771 s | 35 min |
| `signoff run signoff/cohard_nr.toml` | 62 s | |
| `make second-opinion` | 16 s | |
| `make carry-check` | 0 s | |
| `make hazard-check` | 8 s | |
| block report and second simulation (`make block-check`) | 189 s | |
| `make reports` and the list of nodes below 20 fC | 0 s | |
| whole CI | 1699 s | 60 min |

The tests include two `signoff run --only drc,lvs` on copies of the project, one with the fault source_past_bs and one with swap_p_ci_sim planted, and short ngspice runs on stand-in cells.

## Routed block

The `block` stage ran the flow on the two cores (`NUM_CORES` is what `nproc` gives), with Yosys before it and the pin-access and testbench checks after it. The `block_check` stage ran the kit block's flow, eight OpenSTA runs and the second simulation, which took 105 s in all by its own log.

## Characterisation

`make -j2 liberty` starts the two cohard_fa_1 runs first, because they set the stage time, and runs the other six after them:

| Cell | Sweeps of 49 points | Typical | Slow |
|---|---|---|---|
| cohard_inv_1 | 2 | 2.6 s | 2.8 s |
| cohard_xor2_1 | 8 | 33.3 s | 33.7 s |
| cohard_ao21_1 | 10 | 34.4 s | 31.6 s |
| cohard_fa_1 | 24 | 338.7 s | 316.1 s |

The stage took 405 s of its 10 minutes. The cells of the second step are smaller than cohard_fa_1 except cohard_ha_1, which at the adder's rate per sweep (8 sweeps) would add about 110 s of ngspice to each corner, an estimate from this run.

## Sign-off run

The checks of the sign-off run, as its report gives them, ran side by side on the two cores: the spec check (the critical-charge, carry-lead and held-output benches) 700 s, the arcs check 687 s, the logic check 625 s, the routed check 150 s, abutment 100 s, the seven planted faults 69 s and DRC 57 s.

## Critical-charge study

The bench struck 105 states at each corner, as it printed them:

| Cell | Struck states per corner | Bench time, typical | Bench time, slow |
|---|---|---|---|
| cohard_inv_1 | 2 | 1.7 s | 1.5 s |
| cohard_xor2_1 | 11 | 25.8 s | 27.2 s |
| cohard_ao21_1 | 20 | 29.6 s | 45.8 s |
| cohard_fa_1 | 72 | 514.4 s | 500.2 s |

The spec check, which holds these benches with the carry-lead and held-output benches, took 700 s against the study's budget of 12 minutes (720 s), so the study has 20 s left. The two cohard_fa_1 runs took longer than the 403 s and 381 s of the run of cc9c405, because the logic and arcs checks shared the two cores with them in this run. The cells of the second step will not fit without making the bench cheaper first. The fresh review of cohard_fa_1 (row F3 of the design review) found that a largest step of 5 ps instead of 1 ps gave the same charges on the extracted sn and S nodes in a quarter of the time, which has not been tried on the other nodes or cells.

## Held-output study

The held-output bench ran one ngspice process for each cell and corner, inside the spec check:

| Cell | Held edges | ngspice, typical | ngspice, slow |
|---|---|---|---|
| cohard_ao21_1 | 14 | 4.5 s | 7.0 s |
| cohard_fa_1 | 12 | 17.3 s | 16.4 s |

Together that is 45 s of its 2-minute budget. The fault landed_carry runs the cohard_fa_1 bench once more at each corner, inside the 69 s of the faults check.

The energy study is not built yet, so its part of the sign-off run is not measured.
