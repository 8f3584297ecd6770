# CI stage times

The times below come from `taskset -c 0,1 bash .ci/run` on a clean clone of commit 211db34, with an empty HOME and a copy of the shared lock beside the clone, on an 8-core AMD EPYC limited to cores 0 and 1. Each stage's time is the one that `.ci/run` printed, and the run ended with every stage passed.

| Stage | Time on 2 cores | Budget on 2 cores |
|---|---|---|
| set-up | 1 s | |
| tests (`make test`, 120 tests) | 27 s | 3 min |
| cell builds (`make views`, ten layouts) | 2 s | 3 min |
| floorplan check (`make floorplan`, five cells) | 0 s | |
| `signoff run signoff/cohard.toml` | 31 s | 35 min |
| `signoff run signoff/cohard_nr.toml` | 11 s | |
| whole CI | 72 s | 60 min |

The tests include one `signoff run --only drc,lvs` on a copy of the project with the fault source_past_bs planted. The sign-off run includes the five planted faults. Characterisation, the routed block and the three studies are not built yet, so their budgets (10 min, 6 min and part of the sign-off run) are not measured.
