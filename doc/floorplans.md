# Floorplans

Every transistor of a cohard cell sits in a horizontal diffusion strip, and each strip is written as a floorplan string of tokens: B (a tap of the strip's own band), S (diffusion on VDD or VSS), D (diffusion on any other net) and G (a gate). The description gives a net for every token and a width for every gate, such as `G:A:560`. The NMOS strip lies in the band above the VSS rail and the PMOS strip in the band below the VDD rail, one strip per band. A strip may hold several runs, each from S to S, separated by a middle tap (`S B S`), so every source keeps a tap beside it.

A strip is laid out from the left in this order of lengths, all in nm. The lengths follow from the kit's rules, so they change with the rule values that the build reads.

| Token | Length | Made of |
|---|---|---|
| B | 300 | Cnt.c, Cnt.a, Cnt.c: a contacted tap island |
| gap after or before B | 210 | Act.b, which is also pSD.c1 + pSD.d for NMOS and pSD.c + pSD.d1 for PMOS |
| S or D beside one gate | 340 | Cnt.c, Cnt.a, Cnt.f |
| S or D between two gates | 380 | Cnt.f, Cnt.a, Cnt.f |
| G | 130 | Gat.a, the drawn channel length |

A B, S or D token may be drawn longer by giving its length, such as `D:n:460`. A longer S or D keeps its contact Cnt.f from its gate (the left gate when it lies between two), and a longer B keeps its contact at its left end. The last tap of a strip is stretched to the right margin of the cell, where it merges with the ring's side band.

Every tap is drawn as a separate diffusion at exactly Act.b from its source, so BS is 210 nm wherever a B stands next to an S. That meets bs_max_n and bs_max_p (both 210 nm) with no margin, which is the tightest tie that the kit allows without butting. The first tap's cut lies 100 nm from the left cell edge, which keeps its Metal1 half a Metal1 space from the neighbour. In a ringed cell the strip-end taps overlap the side bands of the rings, and in the unringed variant they stand alone, so both variants keep every tie.

A ptap island that stands alone must meet the least pSD area (pSD.k, 0.25 um2), so the generator makes it taller than its source where needed: 0.635 um for the 0.30 um island, which gives 0.36 um x 0.695 um of pSD. A middle ntap island, which stands Act.b from the sources on both sides, is drawn at least 315 nm long. Magic's GDS output closes pSD gaps under 370 nm (grow 185 nm, shrink 185 nm) before it cuts the ntap out, and the gap between the pSD of the two sources beside a 300 nm island is only 360 nm, which left 270 nm slivers of pSD above and below the island (pSD.a).

Contacts in a column are placed from the rail side, and the column's Metal1, with its 50 nm end cap (M1.c1), ends at least Cnt.c inside the diffusion on the gate side, so it clears the Metal1 of the gate contact row by M1.b. A drain column that no other Metal1 touches (an internal node of a stack) is stretched along its diffusion to the least Metal1 area, M1.d (0.09 um2).

## Routing inside a cell

Gate poly runs from the strip into the gate contact row of its band, where a poly bar joins fingers of one net to a contact. A contact sits at a site centre (`-site K`) or at any x on the 5 nm grid (`-x X`), and joins every gate of its net in the strip unless it lists the gates it joins (`-gates {2 8}`). A bar may pass under a drain column but never touches another gate.

The inner ring bands stop gate poly, so the channel between the two gate contact rows carries Metal1 only. Vertical wires and pads are 260 nm wide. Horizontal wires lie on the channel tracks, which are the track lines whose 240 nm wires clear both pad rows by M1.b. In the ringed cell these are track lines 5, 6 and 7 (2.10, 2.52 and 2.94 um), and a description names them channel tracks 1 to 3 (`{n 5 -track 2}` is the n drain column's x on channel track 2).

When the nets of a cell interleave across the channel, no one-layer routing exists. In cohard_ao21_1 the PMOS pull-up offers the channel the order P, G, n, CI and the NMOS pull-down P, CI, n, G, and n must also reach the inverter. Such nets cross on a short horizontal Metal2 jumper on a channel track (`jumper NET POINT POINT`). A jumper is a 200 nm Metal2 wire with a 200 nm Via1 box at each end (Magic cuts a 190 nm via 5 nm inside it), landed on a 260 nm x 290 nm Metal1 box whose long side gives the via its 50 nm end caps. Every Metal2 shape is an obstruction in the LEF, and pins stay on Metal1. The kit's sg13g2_sdfbbp_1 carries a horizontal Metal2 obstruction in the same way.

Two drains of one net in one run, such as the x drains of an AOI pull-up, are joined on the rail side of the strip (`join x p {3 7}`). The join is a 160 nm Metal1 wire that runs M1.e (0.22 um, the space for parallel runs over 1 um) from the rail, at 4.87 to 5.03 um under the VDD rail and 0.43 to 0.59 um over the VSS rail. Columns of other nets under the join lose the cuts that would come within M1.b of it, and a join over a source or tap column stops the build.

The unringed variant of a cell that routes on channel tracks keeps a channel of as many tracks as its description uses. Its tracks are 240 nm wires at a 420 nm pitch starting M1.b above the NMOS pad row, so the variant's height is its own, while a cell without channel tracks keeps the 3.78 um unringed stack of doc/template.md.

## Sizing for the critical-charge target

The hardening study holds every drain node to 20 fC at both corners with a 4 fF load. The bench that measures it is not built yet, so no strike was simulated on cohard_xor2_1 or cohard_ao21_1, and the hardening study resizes every cell from its own runs. Until then the widths come from the slow-corner points that the cohard architecture gives in its section Hardening study, measured on extracted inverters.

| Strike | Restored by | Points at the slow corner | Slope |
|---|---|---|---|
| NMOS drain, node high | PMOS | 12.8 fC at 1.12 um (sg13g2_inv_1), 17.3 fC at 1.68 um (cohard_inv_1) | 8.0 fC per um |
| PMOS drain, node low | NMOS | 14.9 fC at 0.74 um, 19.9 fC at 1.12 um | 13.2 fC per um |

A node restored through a two-device stack is taken at the series width W1 W2 / (W1 + W2), so a stack needs about twice the width per device. A single restoring device then needs about 2.0 um of PMOS and 1.15 um of NMOS for 20 fC. The estimates below extend these lines, which were measured only between the two points, and they ignore the differences in node capacitance, so they are estimates to be replaced by the bench.

cohard_inv_1 was sized earlier at 1.5 times sg13g2_inv_1 per restoring path (NMOS 2 x 0.56 um, PMOS 2 x 0.84 um). The architecture's measurement puts it at 17.3 fC and 19.9 fC at the slow corner, under the target, and the hardening study resizes it.

## cohard_inv_1

| Band | String | Nets | Gates |
|---|---|---|---|
| NMOS | B S G D G S B | VSS VSS A Y A VSS VSS | 2 x 0.56 um = 1.12 um (1.51 x 0.74 um) |
| PMOS | B S G D G S B | VDD VDD A Y A VDD VDD | 2 x 0.84 um = 1.68 um (1.50 x 1.12 um) |

The single inverter finger is split in two, so the output Y is joined by two transistors in each band and the strings end on taps, as in the multi-finger GGNMOS floorplans of the layout-parameter study (Influence of layout parameters on snapback characteristic for a gate-grounded NMOS device in 0.13-um silicide CMOS technology, sections 3.5 and 4.4). The cell is 5 sites (2.40 um) wide. The drain column of Y lies on the centre of site 2 (1.20 um), and the gate contacts of A on the centre of site 1 (0.72 um), above and below the left source.

Paper check against the library limits:

| Limit | Value | cohard_inv_1 |
|---|---|---|
| bs_max_n | 210 nm | every NMOS source 210 nm from its tap |
| bs_max_p | 210 nm | every PMOS source 210 nm from its tap |
| drain_space_min | 720 nm | one Y drain per band, so no pair to space |
| ring_width_min | 300 nm | narrowest ring diffusion 360 nm (ptap bands under the rail and between the bands) |
| even degree | | Y joined by 2 transistors in each band |
| strip ends | | both strips start and end on B |

## cohard_ao21_1

CO = G | (P & CI), built as an AOI21 with output n followed by an inverter. In the NMOS stack CI sits next to n (n, CI, m, P, VSS), so a late carry only has to discharge n, and G pulls n down on its own.

| Band | String | Nets |
|---|---|---|
| NMOS | B S G D G D G S B S G D G S B | VSS VSS P m CI n G VSS VSS VSS n CO n VSS VSS |
| PMOS | B S G D G D G D G S B S G D G S B | VDD VDD G x P n CI x G VDD VDD VDD n CO n VDD VDD |

The pull-up follows the architecture: G, split into two fingers, runs from VDD to x, and P and CI run in parallel from x to n. The two x drains are joined on the rail side, and the middle drain n is drawn 460 nm long, so the x drains lie exactly drain_space_min apart. A pull-up with P and CI at the ends and G split around n routes with one jumper less, but with G on, its x node hangs on n, and the fresh review of this change measured a carry lead of only 4.96 % for it at the slow corner in its own schematic decks, against 6.5 % for this order.

| Device | Width | Restores |
|---|---|---|
| NMOS G | 0.74 um | n low (when G is 1) |
| NMOS CI, P | 0.74 um each, in series | n low (when P and CI are 1) |
| PMOS G | 2 x 1.12 um | n high, with P or CI in series |
| PMOS P, CI | 1.12 um each, in parallel | n high, with G in series |
| NMOS inverter | 2 x 0.58 um = 1.16 um | CO low |
| PMOS inverter | 2 x 1.04 um = 2.08 um | CO high |

The inverter is sized for the target: 20.5 fC (CO high) and 20.4 fC (CO low) by the slopes above. Every AOI device is at the largest finger of its band and appears once in the strip, except G. The node n is then estimated at 9.8 fC when it is high and only P or CI conducts (1.12 um in series with 2.24 um), 14.9 fC when it is low with G alone and 10.0 fC with the P and CI stack. These estimates ignore that n also carries the 3.24 um of inverter gate and reaches CO only through the inverter. The fresh review of this change simulated the schematic at the slow corner in its own decks and found 15.2 fC for the worst state of n in this order, so the misses there are smaller than the slopes say. A further round would add a second pull-up run for P and CI, with x joined across the channel, and a second pull-down run for the stack, about 8 more sites and more than twice the gate capacitance of the AOI stage, against energy, which is the library's figure of merit. The hardening study decides it from the bench.

The cell is 12 sites (5.76 um x 5.46 um = 31.45 um2, sg13g2_a21o_1 is 3.36 um x 3.78 um = 12.70 um2). The inverter runs of both bands are lined up, so CO and the inverter input drop straight through the channel. CI and G cross the channel straight, and P with a Metal1 jog on channel track 2. The outer G finger reaches the inner one on a Metal2 jumper on channel track 3, and n crosses CI and G to the inverter's gate contacts on a Metal2 jumper on channel track 1.

The NMOS drain n is drawn 1.10 um long, so that the NMOS CI contact sits between n and G, under the PMOS one, and the CI wire runs 320 nm from the n wire. The coupling of CI onto n delays n exactly when CI switches, so it eats into the carry lead, while the coupling of P onto n adds to it. The carry-lead bench of the characterisation step measures the lead on the extracted cell.

| Limit | Value | cohard_ao21_1 |
|---|---|---|
| bs_max_n, bs_max_p | 210 nm | every source 210 nm from its tap |
| drain_space_min | 720 nm | x drains 720 nm apart (1.46 um to 2.18 um), every other D net has one drain per band |
| ring_width_min | 300 nm | narrowest ring diffusion 360 nm |
| even degree | | NMOS: m 2, n 2, CO 2; PMOS: x 4, n 2, CO 2 |
| strip ends | | both strips start and end on B |

## cohard_xor2_1

Y = A ^ B, built as in sg13g2_xor2_1: t = NOR2(A, B) and Y = AOI21(A & B, t). It uses ten devices, against twelve for a complementary XOR with input inverters, and fewer of them switch on each input edge. Its strings meet the even-degree rule once the NOR pull-up is doubled into two parallel stacks and the AOI's t gate is split around Y.

| Band | String | Nets |
|---|---|---|
| NMOS | B S G D G S B S G D G D G S B | VSS VSS A t B VSS VSS VSS B k A Y t VSS VSS |
| PMOS | B S G D G D G D G S B S G D G D G D G S B | VDD VDD A j1 B t B j2 A VDD VDD VDD A x t Y t x B VDD VDD |

The NOR pull-up stacks are separate (j1 and j2 are separate nets), because both stacks see the same inputs. The AOI's x drains are joined on the rail side and Y is drawn 460 nm long. In the NMOS strip the first source (0.85 um) and the middle ptap (0.825 um) are drawn long, so that t and Y drop straight through the channel.

| Device | Width | Restores |
|---|---|---|
| NMOS A, B (NOR) | 0.74 um each, in parallel | t low |
| PMOS A, B (NOR) | two stacks of 1.12 um in series | t high |
| NMOS A, B (AOI) | 0.74 um each, in series | Y low (when A and B are 1) |
| NMOS t | 0.74 um | Y low (when A and B are 0) |
| PMOS A, B (AOI) | 1.12 um each, in parallel | Y high, with t in series |
| PMOS t | 2 x 1.12 um | Y high, with A or B in series |

Every device is at the largest finger of its band. By the slopes above, Y is estimated at 9.8 fC when high, 14.9 fC when low with t alone and 10.0 fC when low through the A and B stack, and t at 12.8 fC when high and 14.9 fC when low with one input high. All of these states are expected to miss the target. Y drives the load directly, so it is the worst node of the two cells: the fresh review's schematic decks gave 12.9 fC, 11.9 fC and 16.8 fC for its three states at the slow corner (9.7 fC, 11.1 fC and 16.4 fC for sg13g2_xor2_1). A further round costs about as much as for cohard_ao21_1, or an output inverter after an XNOR core, which the hardening study weighs.

The cell is 14 sites (6.72 um x 5.46 um = 36.69 um2, sg13g2_xor2_1 is 3.84 um x 3.78 um = 14.52 um2). A, B and t each cross the channel once on Metal2 jumpers on channel tracks 2, 1 and 3, and the second A contact (the bar over the middle tap, which joins the NOR's right A finger to the AOI's A finger) reaches the NMOS AOI A gate by a Metal1 jog on channel track 1.

| Limit | Value | cohard_xor2_1 |
|---|---|---|
| bs_max_n, bs_max_p | 210 nm | every source 210 nm from its tap |
| drain_space_min | 720 nm | x drains 720 nm apart (4.535 um to 5.255 um), every other D net has one drain per band |
| ring_width_min | 300 nm | narrowest ring diffusion 360 nm |
| even degree | | NMOS: t 2, k 2, Y 2; PMOS: j1 2, t 2, j2 2, x 4, Y 2 |
| strip ends | | both strips start and end on B |

## cohard_tap_1

| Band | String | Nets |
|---|---|---|
| NMOS | B | VSS |
| PMOS | B | VDD |

A strip that is a single B fills its band with tap diffusion over the whole cell width, with a contact column at every site centre joined to the rail. The cell is one site (0.48 um) wide, so its side bands would stand 60 nm apart, which is under Act.b. The generator closes such gaps, so the ring region of a one-site cell is solid tap diffusion.

## cohard_fill_1

cohard_fill_1 has no strips. It is one site wide and carries only the two rings, contacted to the rails at the site centre. For the reason given above, its ptap and ntap regions are solid diffusion.
