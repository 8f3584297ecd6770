# Floorplan check

Stand-in for the floorplan checker's report, with no drain of Y in either band.

## cohard_inv_1

| Band | Declared | Read back | Least BS | Greatest BS | Same-node drain spacing |
|---|---|---|---|---|---|
| NMOS | B:VSS S:VSS G:A S:VSS B:VSS | B:VSS S:VSS G:A S:VSS B:VSS | 210 nm (S 1 to B 0) | 210 nm (S 1 to B 0) | none |
| PMOS | B:VDD S:VDD G:A S:VDD B:VDD | B:VDD S:VDD G:A S:VDD B:VDD | 210 nm (S 1 to B 0) | 210 nm (S 1 to B 0) | none |
