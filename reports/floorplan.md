# Floorplan check

This file is written by check/floorplan.py. Do not edit it, run the command again:

    check/floorplan.py --limits build/limits.txt --report build/reports/floorplan.md cohard_inv_1 cohard_xor2_1 cohard_ao21_1 cohard_fa_1 cohard_tap_1 cohard_fill_1

Token numbers count from 0 along the string read back, as the points of a description do. BS is the distance along the strip from a source to its nearest tap with a contact, and invariant 1 is judged on the greatest.

| Limit | Value |
|---|---|
| bs_max_n | 210 nm |
| bs_max_p | 210 nm |
| drain_space_min | 720 nm |
| ring_width_min | 300 nm |

6 cells pass, 0 fail.

## cohard_inv_1

Layout `build/gds/cohard_inv_1.gds`, description `cells/cohard_inv_1/cohard_inv_1.tcl`.

| Band | Declared | Read back | Least BS | Greatest BS | Same-node drain spacing |
|---|---|---|---|---|---|
| NMOS | B:VSS S:VSS G:A D:Y G:A S:VSS B:VSS | B:VSS S:VSS G:A D:Y G:A S:VSS B:VSS | 210 nm (S 1 to B 0) | 210 nm (S 1 to B 0) | Y: one drain |
| PMOS | B:VDD S:VDD G:A D:Y G:A S:VDD B:VDD | B:VDD S:VDD G:A D:Y G:A S:VDD B:VDD | 210 nm (S 1 to B 0) | 210 nm (S 1 to B 0) | Y: one drain |

| Ring | Least diffusion width | Closed |
|---|---|---|
| ptap | 360 nm at x 1200, y 1890 | yes |
| ntap | 420 nm at x 1200, y 5460 | yes |

| Invariant | Verdict | Findings |
|---|---|---|
| 1 every source within the BS limit of a tap | pass |  |
| 2 no strip starts or ends on D | pass |  |
| 3 closed rings no narrower than ring_width_min | pass |  |
| 4 read-back string equals the declared one | pass |  |
| 5 same-node drains at least drain_space_min apart | pass |  |

Verdict: pass

## cohard_xor2_1

Layout `build/gds/cohard_xor2_1.gds`, description `cells/cohard_xor2_1/cohard_xor2_1.tcl`.

| Band | Declared | Read back | Least BS | Greatest BS | Same-node drain spacing |
|---|---|---|---|---|---|
| NMOS | B:VSS S:VSS G:A D:t G:B S:VSS B:VSS S:VSS G:t D:Y G:t S:VSS B:VSS S:VSS G:B D:k G:A D:Y G:A D:k G:B S:VSS B:VSS | B:VSS S:VSS G:A D:t G:B S:VSS B:VSS S:VSS G:t D:Y G:t S:VSS B:VSS S:VSS G:B D:k G:A D:Y G:A D:k G:B S:VSS B:VSS | 210 nm (S 1 to B 0) | 210 nm (S 1 to B 0) | t: one drain; Y: 2650 nm (D 9 and D 17); k: 720 nm (D 15 and D 19) |
| PMOS | B:VDD S:VDD G:A D:j G:B D:t G:B D:j G:A S:VDD B:VDD S:VDD G:A D:x G:t D:Y G:t D:x G:t D:Y G:t D:x G:B S:VDD B:VDD S:VDD G:B D:x G:A S:VDD B:VDD | B:VDD S:VDD G:A D:j G:B D:t G:B D:j G:A S:VDD B:VDD S:VDD G:A D:x G:t D:Y G:t D:x G:t D:Y G:t D:x G:B S:VDD B:VDD S:VDD G:B D:x G:A S:VDD B:VDD | 210 nm (S 1 to B 0) | 210 nm (S 1 to B 0) | j: 720 nm (D 3 and D 7); t: one drain; x: 720 nm (D 13 and D 17); Y: 720 nm (D 15 and D 19) |

| Ring | Least diffusion width | Closed |
|---|---|---|
| ptap | 360 nm at x 5040, y 1890 | yes |
| ntap | 420 nm at x 5040, y 5460 | yes |

| Invariant | Verdict | Findings |
|---|---|---|
| 1 every source within the BS limit of a tap | pass |  |
| 2 no strip starts or ends on D | pass |  |
| 3 closed rings no narrower than ring_width_min | pass |  |
| 4 read-back string equals the declared one | pass |  |
| 5 same-node drains at least drain_space_min apart | pass |  |

Verdict: pass

## cohard_ao21_1

Layout `build/gds/cohard_ao21_1.gds`, description `cells/cohard_ao21_1/cohard_ao21_1.tcl`.

| Band | Declared | Read back | Least BS | Greatest BS | Same-node drain spacing |
|---|---|---|---|---|---|
| NMOS | B:VSS S:VSS G:P D:m G:CI D:n G:CI D:m G:P S:VSS B:VSS S:VSS G:G D:n G:G S:VSS B:VSS S:VSS G:n D:CO G:n S:VSS B:VSS | B:VSS S:VSS G:P D:m G:CI D:n G:CI D:m G:P S:VSS B:VSS S:VSS G:G D:n G:G S:VSS B:VSS S:VSS G:n D:CO G:n S:VSS B:VSS | 210 nm (S 1 to B 0) | 210 nm (S 1 to B 0) | m: 720 nm (D 3 and D 7); n: 2170 nm (D 5 and D 13); CO: one drain |
| PMOS | B:VDD S:VDD G:G D:x G:CI D:n G:CI D:x G:P D:n G:P D:x G:G S:VDD B:VDD S:VDD G:n D:CO G:n S:VDD B:VDD | B:VDD S:VDD G:G D:x G:CI D:n G:CI D:x G:P D:n G:P D:x G:G S:VDD B:VDD S:VDD G:n D:CO G:n S:VDD B:VDD | 210 nm (S 1 to B 0) | 210 nm (S 1 to B 0) | x: 720 nm (D 3 and D 7); n: 720 nm (D 5 and D 9); CO: one drain |

| Ring | Least diffusion width | Closed |
|---|---|---|
| ptap | 360 nm at x 3840, y 1890 | yes |
| ntap | 420 nm at x 3840, y 5460 | yes |

| Invariant | Verdict | Findings |
|---|---|---|
| 1 every source within the BS limit of a tap | pass |  |
| 2 no strip starts or ends on D | pass |  |
| 3 closed rings no narrower than ring_width_min | pass |  |
| 4 read-back string equals the declared one | pass |  |
| 5 same-node drains at least drain_space_min apart | pass |  |

Verdict: pass

## cohard_fa_1

Layout `build/gds/cohard_fa_1.gds`, description `cells/cohard_fa_1/cohard_fa_1.tcl`.

| Band | Declared | Read back | Least BS | Greatest BS | Same-node drain spacing |
|---|---|---|---|---|---|
| NMOS | B:VSS S:VSS G:A D:t G:B S:VSS B:VSS S:VSS G:B D:k G:A D:p G:t S:VSS B:VSS S:VSS G:B D:g G:A D:cn G:A D:g G:B S:VSS B:VSS S:VSS G:A D:e G:CI D:cn G:CI D:e G:B S:VSS B:VSS S:VSS G:cn D:CO G:cn S:VSS B:VSS S:VSS G:p D:m G:CI D:u G:CI D:m G:p S:VSS B:VSS S:VSS G:u D:w G:p D:sn G:p D:w G:CI D:sn G:CI D:w G:u S:VSS B:VSS S:VSS G:sn D:S G:sn S:VSS B:VSS | B:VSS S:VSS G:A D:t G:B S:VSS B:VSS S:VSS G:B D:k G:A D:p G:t S:VSS B:VSS S:VSS G:B D:g G:A D:cn G:A D:g G:B S:VSS B:VSS S:VSS G:A D:e G:CI D:cn G:CI D:e G:B S:VSS B:VSS S:VSS G:cn D:CO G:cn S:VSS B:VSS S:VSS G:p D:m G:CI D:u G:CI D:m G:p S:VSS B:VSS S:VSS G:u D:w G:p D:sn G:p D:w G:CI D:sn G:CI D:w G:u S:VSS B:VSS S:VSS G:sn D:S G:sn S:VSS B:VSS | 210 nm (S 1 to B 0) | 210 nm (S 1 to B 0) | t: one drain; k: one drain; p: one drain; g: 720 nm (D 17 and D 21); cn: 4750 nm (D 19 and D 29); e: 720 nm (D 27 and D 31); CO: one drain; m: 720 nm (D 43 and D 47); u: one drain; w: 720 nm (D 53 and D 57); sn: 720 nm (D 55 and D 59); S: one drain |
| PMOS | B:VDD S:VDD G:A D:j G:B D:t G:B D:j G:A S:VDD B:VDD S:VDD G:A D:x G:t D:p G:t D:x G:B S:VDD B:VDD S:VDD G:B D:z G:CI D:cn G:CI D:z G:A S:VDD B:VDD S:VDD G:A D:z G:B S:VDD B:VDD S:VDD G:B D:h G:A D:cn G:A D:h G:B S:VDD B:VDD S:VDD G:cn D:CO G:cn S:VDD B:VDD S:VDD G:CI D:u G:p S:VDD B:VDD S:VDD G:p D:y G:CI D:sn G:CI D:y G:p S:VDD B:VDD S:VDD G:u D:sn G:u S:VDD B:VDD S:VDD G:sn D:S G:sn S:VDD B:VDD | B:VDD S:VDD G:A D:j G:B D:t G:B D:j G:A S:VDD B:VDD S:VDD G:A D:x G:t D:p G:t D:x G:B S:VDD B:VDD S:VDD G:B D:z G:CI D:cn G:CI D:z G:A S:VDD B:VDD S:VDD G:A D:z G:B S:VDD B:VDD S:VDD G:B D:h G:A D:cn G:A D:h G:B S:VDD B:VDD S:VDD G:cn D:CO G:cn S:VDD B:VDD S:VDD G:CI D:u G:p S:VDD B:VDD S:VDD G:p D:y G:CI D:sn G:CI D:y G:p S:VDD B:VDD S:VDD G:u D:sn G:u S:VDD B:VDD S:VDD G:sn D:S G:sn S:VDD B:VDD | 210 nm (S 1 to B 0) | 210 nm (S 1 to B 0) | j: 720 nm (D 3 and D 7); t: one drain; x: 720 nm (D 13 and D 17); p: one drain; z: 720 nm (D 23 and D 27); cn: 4750 nm (D 25 and D 41); h: 720 nm (D 39 and D 43); CO: one drain; u: one drain; y: 720 nm (D 61 and D 65); sn: 2185 nm (D 63 and D 71); S: one drain |

| Ring | Least diffusion width | Closed |
|---|---|---|
| ptap | 360 nm at x 13680, y 1890 | yes |
| ntap | 420 nm at x 13680, y 5460 | yes |

| Invariant | Verdict | Findings |
|---|---|---|
| 1 every source within the BS limit of a tap | pass |  |
| 2 no strip starts or ends on D | pass |  |
| 3 closed rings no narrower than ring_width_min | pass |  |
| 4 read-back string equals the declared one | pass |  |
| 5 same-node drains at least drain_space_min apart | pass |  |

Verdict: pass

## cohard_tap_1

Layout `build/gds/cohard_tap_1.gds`, description `cells/cohard_tap_1/cohard_tap_1.tcl`.

| Band | Declared | Read back | Least BS | Greatest BS | Same-node drain spacing |
|---|---|---|---|---|---|
| NMOS | B:VSS | B:VSS | no source | no source | none |
| PMOS | B:VDD | B:VDD | no source | no source | none |

| Ring | Least diffusion width | Closed |
|---|---|---|
| ptap | 900 nm at x 240, y 945 | yes |
| ntap | 960 nm at x 240, y 4305 | yes |

| Invariant | Verdict | Findings |
|---|---|---|
| 1 every source within the BS limit of a tap | pass |  |
| 2 no strip starts or ends on D | pass |  |
| 3 closed rings no narrower than ring_width_min | pass |  |
| 4 read-back string equals the declared one | pass |  |
| 5 same-node drains at least drain_space_min apart | pass |  |

Verdict: pass

## cohard_fill_1

Layout `build/gds/cohard_fill_1.gds`, description `cells/cohard_fill_1/cohard_fill_1.tcl`.

| Band | Declared | Read back | Least BS | Greatest BS | Same-node drain spacing |
|---|---|---|---|---|---|
| NMOS | no strip | nothing | no source | no source | none |
| PMOS | no strip | nothing | no source | no source | none |

| Ring | Least diffusion width | Closed |
|---|---|---|
| ptap | 900 nm at x 240, y 945 | yes |
| ntap | 960 nm at x 240, y 4305 | yes |

| Invariant | Verdict | Findings |
|---|---|---|
| 1 every source within the BS limit of a tap | pass |  |
| 2 no strip starts or ends on D | pass |  |
| 3 closed rings no narrower than ring_width_min | pass |  |
| 4 read-back string equals the declared one | pass |  |
| 5 same-node drains at least drain_space_min apart | pass |  |

Verdict: pass
