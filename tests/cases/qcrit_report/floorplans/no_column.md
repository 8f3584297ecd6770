# Floorplan check

Stand-in for the floorplan checker's report, with a band table that has no spacing column.

## cohard_inv_1

| Band | Declared | Read back | Least BS | Greatest BS |
|---|---|---|---|---|
| NMOS | B:VSS S:VSS G:A D:Y G:A S:VSS B:VSS | B:VSS S:VSS G:A D:Y G:A S:VSS B:VSS | 210 nm (S 1 to B 0) | 210 nm (S 1 to B 0) |
| PMOS | B:VDD S:VDD G:A D:Y G:A S:VDD B:VDD | B:VDD S:VDD G:A D:Y G:A S:VDD B:VDD | 210 nm (S 1 to B 0) | 210 nm (S 1 to B 0) |
