# Floorplan check

Stand-in for the floorplan checker's report, whose PMOS spacing entry lacks the colon after the node.

## cohard_inv_1

| Band | Declared | Read back | Least BS | Greatest BS | Same-node drain spacing |
|---|---|---|---|---|---|
| NMOS | B:VSS S:VSS G:A D:Y G:A S:VSS B:VSS | B:VSS S:VSS G:A D:Y G:A S:VSS B:VSS | 210 nm (S 1 to B 0) | 210 nm (S 1 to B 0) | Y: one drain |
| PMOS | B:VDD S:VDD G:A D:Y G:A S:VDD B:VDD | B:VDD S:VDD G:A D:Y G:A S:VDD B:VDD | 210 nm (S 1 to B 0) | 210 nm (S 1 to B 0) | Y one drain |
