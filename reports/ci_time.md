# CI stage times

The times below come from `taskset -c 0,1 bash .ci/run` on a clean clone of commit 708c591, with an empty HOME and a copy of the shared lock beside the clone, on an 8-core Intel Xeon at 2.00 GHz limited to cores 0 and 1. Each stage's time is the one that `.ci/run` printed.

| Stage | Time on 2 cores | Budget on 2 cores |
|---|---|---|
| set-up | 0 s | |
| tests (`make test`) | 1 s | 3 min |
| cell builds (`make views`, six layouts) | 2 s | 3 min |
| `signoff run signoff/cohard.toml` | 33 s | 35 min |
| `signoff run signoff/cohard_nr.toml` | 21 s | |
| whole CI | 57 s | 60 min |

Characterisation, the routed block and the three studies are not built yet, so their budgets (10 min, 6 min and part of the sign-off run) are not measured. The test stage grew after this run by the eight supply-bench tests, which run ngspice on stand-in cells and took under a second on this machine.
