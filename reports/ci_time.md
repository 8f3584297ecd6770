# CI stage times

The times below come from `taskset -c 0,1 bash .ci/run` on a clean clone of commit aaa46f3, with an empty HOME and a copy of the shared lock beside the clone (so `signoff` ran the lock check, which passed), on an 8-core Intel Xeon at 2.0 GHz limited to cores 0 and 1. Each stage's time is the one that `.ci/run` printed, and the run ended with every stage passed. Other work ran on the machine's other cores at the same time.

| Stage | Time on 2 cores | Budget on 2 cores |
|---|---|---|
| set-up | 0 s | |
| tests (`make test`, 514 tests) | 94 s | 3 min |
| cell builds and extraction (`make views extract`, twelve layouts, four netlists) | 8 s | 3 min |
| characterisation (`make liberty`, eight ngspice runs) | 317 s | 10 min |
| power check of cohard_ao21_1 (`make power-check`, both corners) | 34 s | |
| floorplan check (`make floorplan`, six cells) | 1 s | |
| routed block (`make block`, the flow and `block/check.tcl`) | 55 s | 6 min |
| `signoff run signoff/cohard.toml` | 534 s | 35 min |
| `signoff run signoff/cohard_nr.toml` | 49 s | |
| `make second-opinion` | 11 s | |
| `make carry-check` | 0 s | |
| block report and second simulation (`make block-check`) | 145 s | |
| `make reports` and the list of nodes below 20 fC | 0 s | |
| whole CI | 1248 s | 60 min |

The tests include two `signoff run --only drc,lvs` on copies of the project, one with the fault source_past_bs and one with swap_p_ci_sim planted, and short ngspice runs on stand-in cells.

## Routed block

The `block` stage ran the flow on the two cores (`NUM_CORES` is what `nproc` gives), 16 s of OpenROAD steps by the flow's own log, with Yosys before it and the pin-access and testbench checks after it. The `block_check` stage ran the kit block's flow (19 s of steps), eight OpenSTA runs and the second simulation, whose ngspice decks took 77 s on the two cores.

## Characterisation

`make -j2 liberty` starts the two cohard_fa_1 runs first, because they set the stage time, and runs the other six after them:

| Cell | Sweeps of 49 points | Typical | Slow |
|---|---|---|---|
| cohard_inv_1 | 2 | 2.3 s | 1.9 s |
| cohard_xor2_1 | 8 | 28.3 s | 29.7 s |
| cohard_ao21_1 | 10 | 29.1 s | 29.7 s |
| cohard_fa_1 | 24 | 257.0 s | 254.9 s |

The stage took 317 s of its 10 minutes. The cells of the second step are smaller than cohard_fa_1 except cohard_ha_1, which at the adder's rate per sweep (8 sweeps) would add about 90 s of ngspice to each corner.

## Sign-off run

The checks of the sign-off run, as its report gives them, ran side by side on the two cores: the arcs check 507 s, the spec check (the critical-charge and carry-lead benches) 488 s, the logic check 478 s, the routed check 58 s, abutment 51 s, DRC 38 s and the six planted faults 26 s.

## Critical-charge study

The bench struck 105 states at each corner in the run of cc9c405, as it printed them:

| Cell | Struck states per corner | Bench time, typical | Bench time, slow |
|---|---|---|---|
| cohard_inv_1 | 2 | 0.9 s | 0.9 s |
| cohard_xor2_1 | 11 | 21.2 s | 21.7 s |
| cohard_ao21_1 | 20 | 32.1 s | 33.4 s |
| cohard_fa_1 | 72 | 402.9 s | 380.6 s |

The spec check took 501 s against the study's budget of 12 minutes (720 s). The cells of the second step (cohard_xnor2_1, cohard_ha_1, cohard_inv_2, cohard_buf_2 and the tie cells) are small, but at the rates of this run they would add about 80 s to 120 s. The fresh review of cohard_fa_1 (row F3 of the design review) found that a largest step of 5 ps instead of 1 ps gave the same charges on the extracted sn and S nodes in a quarter of the time, which has not been tried on the other nodes or cells. These projections are estimates from this run, not measurements of the second step.

The energy study is not built yet, so its part of the sign-off run is not measured.
