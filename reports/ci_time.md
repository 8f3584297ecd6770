# CI stage times

The times below come from `taskset -c 0,1 bash .ci/run` on a clean clone of commit 851364a, with an empty HOME and no shared lock beside the clone (so `signoff` reports the lock check as not applicable), on an 8-core AMD EPYC limited to cores 0 and 1. Each stage's time is the one that `.ci/run` printed, and the run ended with every stage passed.

| Stage | Time on 2 cores | Budget on 2 cores |
|---|---|---|
| set-up | 0 s | |
| tests (`make test`, 119 tests) | 34 s | 3 min |
| cell builds (`make views`, ten layouts) | 2 s | 3 min |
| floorplan check (`make floorplan`, five cells) | 0 s | |
| `signoff run signoff/cohard.toml` | 35 s | 35 min |
| `signoff run signoff/cohard_nr.toml` | 13 s | |
| whole CI | 84 s | 60 min |

The tests include one `signoff run --only drc,lvs` on a copy of the project with the fault source_past_bs planted. The sign-off run includes the five planted faults. Characterisation, the routed block and the three studies are not built yet, so their budgets (10 min, 6 min and part of the sign-off run) are not measured.
