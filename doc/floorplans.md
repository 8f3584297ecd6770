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

The unringed variant of a cell that routes on channel tracks keeps a channel of as many tracks as its description uses. Its tracks are 240 nm wires at a 420 nm pitch starting M1.b above the NMOS pad row, so the variant's height is its own, while a cell without channel tracks keeps the 3.78 um unringed stack of doc/template.md. A cell that runs Metal2 along a gate contact row also keeps its first track and its PMOS contact row a Metal2 pitch (a 200 nm wire and Mn.b, 410 nm in all) from the contact rows, so its channel starts 30 nm higher than one without.

Three channel tracks are too few for a cell as large as cohard_fa_1, so a jumper may also run in two other places. A jumper between two gate contacts of one band (`jumper A {n -x 760} {n -x 4600}`) runs along that band's contact row, over the pads and wires of other nets, with a via on each pad. One end may instead be a drain column whose wire crosses the contact row (`jumper cn {n 29} {n -x 13600}`), and the generator stops unless such a wire is there. A jumper between two drain columns of one band (`jumper sn {p 57} {p 65}`) runs over the diffusion at the middle of the height that both columns share. Where a rail-side join under a column has pushed its cut away from the rail, that middle can leave no room for a landing, so such a jumper may give its height (`jumper sn {n 55} {n 59} -y 900`). The generator stops on a jumper whose two columns share no height, or whose given height puts its via off that shared height. Every Metal2 shape stays a LEF obstruction.

A pad or drain column that only a via joins to its net forms a Metal1 island of its own, which must still meet M1.d (0.09 um2). A pad with a via landing covers 260 nm x 290 nm, so the generator grows every such island away from the rails in 10 nm steps until it is large enough, a pad towards the channel and a drain column towards its contact row, and stops the build where Metal1 of another net leaves no room.

## Sizing for the critical-charge target

Every drain node must hold 20 fC at both corners with a 4 fF load, and the critical-charge bench (`char/qcrit.tcl`) decides the widths. An NMOS-drain strike hits a high node, which the PMOS network restores, and a PMOS-drain strike hits a low node, which the NMOS network restores. The slow corner (ss, 1.08 V, 125 C) sets every width. Each cell was sized in one round at schematic level, with at most two devices in series in a restoring path. First each restoring device was widened alone from the cell as drawn before this round (commit cb0555b), then the chosen set was run once more as a whole. You can repeat a run with

    tclsh char/sizing.tcl CELL TAG DEVICE=WIDTH ...

which writes a copy of the schematic with those widths under `build/sizing/`, runs `signoff sim --schematic` with the bench at both corners and prints every struck state. The tables give the least charge of the states that each device restores, at the slow corner.

| Cell | Run | Widths changed (each device of the CDL) | Worst state it restores |
|---|---|---|---|
| cohard_inv_1 | base | none (NMOS 2 x 0.56 um, PMOS 2 x 0.84 um) | Y high 17.5 fC, Y low 20 fC |
| cohard_inv_1 | p0920, p1000, p1120 | MP1, MP2 at 0.92, 1.00, 1.12 um | Y high 18.5, 20, 21.5 fC |
| cohard_inv_1 | n0600, n0650, n0740 | MN1, MN2 at 0.60, 0.65, 0.74 um | Y low 21, 22.5, 25.5 fC |
| cohard_inv_1 | final | MP1, MP2 1.08 um, MN1, MN2 0.62 um | Y high 21 fC, Y low 22 fC |
| cohard_ao21_1 | base | none | n high 15.5 fC (G=0, P=1, CI=0), m 16.5 fC, n low 16 fC (G=0, P=1, CI=1), CO 21.5 fC |
| cohard_ao21_1 | pci1680, pci2240 | MP3, MP4 (P, CI) at 1.68, 2.24 um | n high 18.5, 21.5 fC, m 19.5, 22.5 fC |
| cohard_ao21_1 | g1680 | MP1, MP2 (G) at 1.68 um | n high 16.5 fC, m 17.5 fC |
| cohard_ao21_1 | stack1110, stack1480 | MN2, MN3 (CI, P) at 1.11, 1.48 um | n low 21, 25.5 fC |
| cohard_ao21_1 | c1, c2, c3 | MP3, MP4 2.24 um, MN2, MN3 at 1.20, 1.11, 1.12 um | least state 21 fC (CO high) in all three, n high 21.5 fC, n low at least 22.5 fC |
| cohard_xor2_1 | base | none | Y high 13 fC (A and B differ), Y low 12 fC (A=B=1) and 17 fC (A=B=0), k 14 fC, x 14.5 fC, t 20 fC |
| cohard_xor2_1 | ab1680, ab2240 | MP5, MP6 (A, B) at 1.68, 2.24 um | Y high 14.5, 15.5 fC |
| cohard_xor2_1 | t1680 | MP7, MP8 (t) at 1.68 um | Y high 15.5 fC |
| cohard_xor2_1 | stack1110, stack1480 | MN3, MN4 (A, B) at 1.11, 1.48 um | Y low (A=B=1) 16, 20 fC, x 18.5, 22.5 fC |
| cohard_xor2_1 | mn5_1110 | MN5 (t) at 1.11 um | Y low (A=B=0) 23.5 fC |
| cohard_xor2_1 | nor1680 | MP1 to MP4 (NOR) at 1.68 um | t high 26.5 fC |
| cohard_xor2_1 | c2 | MP5, MP6 2.24 um, MN3, MN4 1.48 um, MN5 1.11 um | Y high 16.5 fC, k 18.5 fC |
| cohard_xor2_1 | c1, c4, c5 | as c2 (MN5 1.12 um in c4 and c5), with MP7, MP8 at 1.68, 1.96, 2.24 um | Y high 20, 21.5, 23 fC, Y low and t at least 21 fC |
| cohard_xor2_1 | c3 | MP5, MP6 3.36 um, MP7, MP8 2.24 um, MN3, MN4 1.48 um, MN5 1.11 um | least state 21.5 fC (Y low, A=B=1) |
| cohard_fa_1 | base | every stack at the finger maximum (NMOS 0.74 um, PMOS 1.12 um), inverters as in cohard_inv_1, OAI21 pull-down sn, u, then one p and one CI finger | sn low 21 fC (A=0, B=0, CI=1), restored through one 0.74 um CI finger, every other node at least 21.5 fC |
| cohard_fa_1 | base2 | base with a second p and CI finger in the OAI21 pull-down | sn 23 fC, least state 21.5 fC (CO high) |
| cohard_fa_1 | nor | base2 with the NOR2 NMOS at 0.50 um and its PMOS at 0.80 um | t low 20.5 fC, t high 21.5 fC |
| cohard_fa_1 | aoi21 | base2 with the AOI21 NMOS stack at 0.50 um, its t fingers at 0.40 um and its PMOS at 0.84 um | p 25.5 fC, k 26.5 fC |
| cohard_fa_1 | aoi22nand | base2 with the AOI22 and NAND2 NMOS at 0.60 um | cn 22 fC, u 22 fC, m 23.5 fC |
| cohard_fa_1 | c1 | NOR2 0.60 and 0.90 um, AOI21 0.45, 0.40 and 0.80 um, AOI22 and NAND2 NMOS 0.60 um, OAI21 NMOS 0.62 um, OAI21 u PMOS 0.70 um | u low 21 fC, t 21.5 fC, every other node at least 22 fC |
| cohard_fa_1 | c2 | NOR2 0.55 and 0.85 um, AOI21 0.40, 0.37 and 0.70 um, AOI22 and NAND2 NMOS 0.50 um, OAI21 NMOS 0.56 um, u PMOS 0.56 um | u 17.5, t 19.5, cn 20, sn 20 fC |
| cohard_fa_1 | c3 | c1 with the NOR2 NMOS at 0.64 um and the NAND2 NMOS at 0.68 um | least state 22 fC (cn, CO, u, sn and S) |
| cohard_fa_1 | final | c3 with the OAI21 pull-down in one run, p and CI next to sn | sn high 21 fC (A=B=CI=0) |
| cohard_fa_1 | final2 | final with the AOI21 pull-down in one run at 0.74 um and the AOI22 pull-up split into two halves with middle nets of their own | cn high 18 fC, g 19.5 fC, so the split was dropped |
| cohard_fa_1 | final3 | final with the AOI21 pull-down in one run at 0.74 um (the cell first landed, with an AOI22 carry on p) | sn high 21 fC, every other node at least 22 fC |

The runs of cohard_inv_1, cohard_ao21_1 and cohard_xor2_1 were made while the bench still reported the upper end of its last 0.5 fC interval, the least charge that flipped an output. It now reports the lower end, the largest charge that held (row H3 of the design review), so each value above is 0.5 fC higher than the bench gives today for the same circuit. The runs of cohard_fa_1 were made with today's bench. Its runs up to final were made on earlier schematics, with other finger counts in the AOI21 and OAI21 pull-downs, which are not kept. final3 was the schematic first landed, whose carry was later replaced, and the section cohard_fa_1 gives the second round that sized the new carry.

At the slow corner the PMOS of the inverter gives about 6.7 fC per um of total width and the NMOS about 15 fC per um, close to the 8 and 13 fC per um that the extracted inverters of the first landing suggested. In cohard_ao21_1 the P and CI devices, not the G pair, set the high state of n, because G is twice as wide already (the G pair at 3.36 um gained 1 fC, the P and CI devices at 2.24 um gained 6 fC). In cohard_xor2_1 the high state of Y needs both the A and B devices and the t pair widened, and its low states need the A and B stack and the t device. The devices of a series path add up to more than their single gains: A and B at 2.24 um gained 2.5 fC alone and the t pair at 1.68 um 2.5 fC alone, but both together (c1) gained 7 fC. The NOR node t meets the target as drawn. The runs at tt gave at least 29 fC for every state of the chosen sets.

The chosen widths are those of the runs final, c3 and c4, and the cells are drawn with them, with the small changes that their sections give. The devices that the round adds make cohard_ao21_1 and cohard_xor2_1 much larger than before, and the cell sections give the strings, the site counts and the areas. They also cost energy, the library's figure of merit. The fresh review of this change simulated the schematics before and after the round in decks of its own (tt, 1.2 V, 4 fF, 50 ps input), which are not kept in the project, and found the largest energy per output edge up by 12 % for cohard_inv_1 (12.2 fJ to 13.6 fJ), 24 % for cohard_ao21_1 (20.3 fJ to 25.2 fJ) and 37 % for cohard_xor2_1 (21.5 fJ to 29.4 fJ). The input charge of P and CI of cohard_ao21_1 rises from 4.4 fC to 8.0 fC per edge, which the cell that drives the carry pays. The energy study measures these on the extracted cells.

## cohard_inv_1

| Band | String | Nets | Gates |
|---|---|---|---|
| NMOS | B S G D G S B | VSS VSS A Y A VSS VSS | 2 x 0.62 um = 1.24 um (1.68 x 0.74 um) |
| PMOS | B S G D G S B | VDD VDD A Y A VDD VDD | 2 x 1.08 um = 2.16 um (1.93 x 1.12 um) |

The single inverter finger is split in two, so the output Y is joined by two transistors in each band and the strings end on taps, as in the multi-finger GGNMOS floorplans of the layout-parameter study (Influence of layout parameters on snapback characteristic for a gate-grounded NMOS device in 0.13-um silicide CMOS technology, sections 3.5 and 4.4). The widths come from the sizing round above (run final). In the `signoff run` of a58a918, which drew these widths, the extracted cell holds 20.5 fC with Y high and 21.5 fC with Y low at the slow corner, and 31 fC and 34.5 fC at tt. The cell stays 5 sites (2.40 um x 5.46 um = 13.10 um2, 2.4 times sg13g2_inv_1, which is 1.44 um x 3.78 um = 5.44 um2 by the kit's LEF). The drain column of Y lies on the centre of site 2 (1.20 um). The gate contacts and the vertical wire of A lie at 0.48 um, left of the left source column, so A runs 460 nm from Y across the channel. At 0.72 um, as first drawn, the two wires stood 220 nm apart, and the extraction gave 0.46 fF from A to Y, against 0.23 fF now.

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

CO = G | (P & CI), built as an AOI21 with output n followed by an inverter. In the NMOS stacks CI sits next to n (n, CI, m, P, VSS), so a late carry only has to discharge n, and G pulls n down on its own.

| Band | String | Nets |
|---|---|---|
| NMOS | B S G D G D G D G S B S G D G S B S G D G S B | VSS VSS P m CI n CI m P VSS VSS VSS G n G VSS VSS VSS n CO n VSS VSS |
| PMOS | B S G D G D G D G D G D G S B S G D G S B | VDD VDD G x CI n CI x P n P x G VDD VDD VDD n CO n VDD VDD |

The pull-down holds two CI and P stacks that share the n drain between their CI fingers. Their m drains are joined on the rail side, so m stays one net, and n is drawn 460 nm long, so the m drains lie exactly drain_space_min apart. G is split into two fingers around a second n drain in a run of its own, because one run takes one width and n must be joined by an even number of transistors. In the pull-up, G runs from VDD to x at both ends of the run, CI takes the two fingers around the first n drain and P the two around the second, and the three x drains are joined on the rail side. G stays next to VDD, because with G next to n the x node hangs on n whenever G is on, which the earlier review found to cost carry lead (4.96 % against 6.5 % at the slow corner in its schematic decks).

| Device | Width | Restores |
|---|---|---|
| NMOS G | 2 x 0.37 um = 0.74 um | n low (when G is 1) |
| NMOS CI, P | 2 x 0.59 um = 1.18 um each, in series | n low (when P and CI are 1) |
| PMOS G | 2 x 1.12 um = 2.24 um | n high, with P or CI in series |
| PMOS P, CI | 2 x 1.12 um = 2.24 um each, in parallel | n high, with G in series |
| NMOS inverter | 2 x 0.58 um = 1.16 um | CO low |
| PMOS inverter | 2 x 1.08 um = 2.16 um | CO high |

The widths are those of run c3 above, with two changes. The NMOS CI and P fingers are 0.59 um instead of 0.56 um, and the PMOS of the inverter is 2 x 1.08 um, as in cohard_inv_1, instead of 2 x 1.04 um, because the fresh review of this change found CO high only 0.5 fC above the target in the first extracted cell (row H5 of the design review). The join of m passes under the n drain column of the stacks, whose cut must then clear the join by M1.b. In the unringed variant the NMOS strip starts 50 nm lower, and a 0.56 um finger leaves no room for a cut there, so 0.59 um is the least finger that builds both variants.

The extracted cell, measured by the bench in the `signoff run` of this change, holds these charges. Each is the largest charge that held in the node's worst state, and `reports/qcrit.md` gives every node and names the commit of the run that wrote it. Every state of every node meets the 20 fC target, with 1 fC to spare at the slow corner.

| Node | Worst state at the slow corner | Slow | Typical |
|---|---|---|---|
| n high | G=0, P=1, CI=0 | 21 fC | 28.5 fC |
| n low | G=0, P=1, CI=1 | 22 fC | 31 fC |
| m high | G=0, P=0, CI=1 | 22.5 fC | 30 fC |
| x low | G=1, P=0, CI=0 | 26.5 fC | 36.5 fC |
| CO high | G=1, P=0, CI=0 | 21 fC | 31.5 fC |
| CO low | G=0, P=0, CI=0 | 21 fC | 34 fC |

The cell is 16 sites (7.68 um x 5.46 um = 41.93 um2, 3.3 times sg13g2_a21o_1 at 3.36 um x 3.78 um = 12.70 um2). The NMOS strip sets the width. The unringed variant keeps three channel tracks and is 7.68 um x 5.04 um.

The channel needs three Metal2 jumpers. A search over the orders of the runs, of the pull-up fingers and of the gate contact sides, run while the cell was drawn and not kept in the project, found no arrangement with fewer. The two G fingers of the pull-up enclose its n drains, so one of them must cross, and the two P fingers of the pull-down lie on both sides of the CI contact, so P must cross CI. With the pull-up order P, CI, CI, P between the x drains, the CI contact lies between the two n drains as well, and four jumpers are needed. CI, P, G, the inverter input and CO cross the channel straight. The left P finger reaches the P wire on a jumper on channel track 1, the left G finger reaches the G wire on a jumper on channel track 3, and n runs from the stack drains to the inverter input on a jumper on channel track 2. The middle ntap of the PMOS strip is drawn 1.07 um long, so the inverter runs of both bands line up.

CI crosses at 1.34 um, at the left of the AOI, with its gate contacts left of the n drains. The first m drain is drawn 480 nm long and the first x drain 570 nm, so the CI wire runs 210 nm from the NMOS n wire and 300 nm from the PMOS one. The NMOS strip then fills its 16 sites, and a longer PMOS drain would push the PMOS G contact right of the NMOS one, which must stay left of the n drain of the G run for G to cross straight. The n wires of both bands turn right on channel tracks 1 and 3 as soon as they leave the gate contact rows, so CI runs beside n only between a contact row and its nearest track. The extraction gives 0.33 fF of wiring capacitance from CI to n, against 0.30 fF in the 12-site cell, whose CI had one finger in each band. The coupling of CI onto n delays n exactly when CI switches, so it eats into the carry lead, while the coupling of P onto n (0.65 fF, against 0.38 fF before) adds to it. The carry-lead bench of the characterisation step measures the carry lead on the extracted cell.

| Limit | Value | cohard_ao21_1 |
|---|---|---|
| bs_max_n, bs_max_p | 210 nm | every source 210 nm from its tap |
| drain_space_min | 720 nm | NMOS: m drains 720 nm apart (1.49 um to 2.21 um), n drains 2.17 um apart; PMOS: x drains 720 nm apart (1.58 um to 2.30 um and 2.76 um to 3.48 um), n drains 720 nm apart (2.17 um to 2.89 um) |
| ring_width_min | 300 nm | narrowest ring diffusion 360 nm |
| largest finger | 740 nm, 1120 nm | NMOS 590 nm, PMOS 1120 nm |
| even degree | | NMOS: m 4, n 4, CO 2; PMOS: x 6, n 4, CO 2 |
| strip ends | | both strips start and end on B |
| site count | | NMOS strip 7.56 um with the least lengths (PMOS 6.74 um), so 16 sites of 0.48 um |
| area | | 7.68 um x 5.46 um = 41.93 um2 |

## cohard_xor2_1

Y = A ^ B, built as in sg13g2_xor2_1: t = NOR2(A, B) and Y = AOI21(A & B, t). It uses ten devices (drawn as 20 fingers), against twelve for a complementary XOR with input inverters, and fewer of them switch on each input edge. Its strings meet the even-degree rule once the NOR pull-up is doubled into two parallel stacks and every AOI device is split into two or four fingers.

| Band | String | Nets |
|---|---|---|
| NMOS | B S G D G S B S G D G S B S G D G D G D G S B | VSS VSS A t B VSS VSS VSS t Y t VSS VSS VSS B k A Y A k B VSS VSS |
| PMOS | B S G D G D G D G S B S G D G D G D G D G D G S B S G D G S B | VDD VDD A j B t B j A VDD VDD VDD A x t Y t x t Y t x B VDD VDD VDD B x A VDD VDD |

Both strips start with the NOR. In the NMOS strip the two t fingers of the AOI follow in a run of their own, because they are narrower than the stack and a run takes one width, and then the A and B stack, whose k drains are joined on the rail side. In the PMOS strip the two NOR pull-up stacks share their middle net j, whose drains are joined on the rail side, so the extraction names it and the bench can strike it. The AOI pull-up run holds the four t fingers between an A and a B finger, with its three x drains joined on the rail side, and a short run at the right end holds the second B and A fingers. Every drain between two drains of one net (t, both PMOS Y drains and the middle x drain) is drawn 460 nm long for drain_space_min. The middle ptap before the stack is drawn 780 nm long, so the stack lines up with the PMOS Y and x drains, and the right k drain 430 nm long, so the via landing of the stack's A contact clears the Y wire.

| Device | Width | Restores |
|---|---|---|
| NMOS A, B (NOR) | 0.74 um each, in parallel | t low |
| PMOS A, B (NOR) | two stacks of 1.12 um in series, sharing j | t high |
| NMOS A, B (AOI) | 2 x 0.74 um = 1.48 um each, in series | Y low (when A and B are 1) |
| NMOS t | 2 x 0.56 um = 1.12 um | Y low (when A and B are 0) |
| PMOS A, B (AOI) | 0.98 um + 1.12 um = 2.10 um each, in parallel | Y high, with t in series |
| PMOS t | 4 x 0.98 um = 3.92 um | Y high, with A or B in series |

The widths are those of run c4 above, with one change. The A and B fingers at the ends of the t run must take the 0.98 um of the t fingers, so the AOI pull-up A and B devices are 2.10 um each instead of 2.24 um. Drawing every AOI pull-up finger at 1.12 um instead keeps A and B at 2.24 um but adds 0.56 um of gate to t, as in run c5.

The extracted cell, measured by the bench in the `signoff run` of this change, holds these charges. Each is the largest charge that held in the node's worst state, and `reports/qcrit.md` gives every node and names the commit of its run. Every state meets the 20 fC target, Y with no charge to spare at the slow corner.

| Node | Worst state at the slow corner | Slow | Typical |
|---|---|---|---|
| t high | A=0, B=0 | 22 fC | 29.5 fC |
| t low | A=0, B=1 | 26 fC | 37 fC |
| Y high | A=0, B=1 | 20 fC | 28.5 fC |
| Y low | A=1, B=1 | 20 fC | 30.5 fC |
| k high | A=1, B=0 | 22 fC | 30.5 fC |
| j low | A=1, B=0 | 28.5 fC | 39.5 fC |
| x low | A=1, B=1 | 23.5 fC | 34 fC |

On the schematic the bench gives the same 20 fC for Y low at the slow corner, 21 fC for Y high and t high, and at least 23 fC for the other nodes. Run c4 gives 21 fC for Y low with today's bench, because it has one device for each input of the stack. Split into the 0.74 um fingers of the NMOS band, the stack holds 1 fC less. More margin for Y low needs a third finger for each input of the stack.

The cell is 21 sites (10.08 um x 5.46 um = 55.04 um2, 3.8 times sg13g2_xor2_1 at 3.84 um x 3.78 um = 14.52 um2). The unringed variant keeps three channel tracks and is 10.08 um x 5.04 um. A crosses the channel straight at 0.72 um, B at 2.15 um and 8.25 um, and t jogs on channel track 1 from the NMOS to the PMOS NOR drain. The four Y drains are joined in Metal1 on channel tracks 1 and 2, and A, B, t and x cross them on eight Metal2 jumpers: A on track 2 from 0.72 um to 9.13 um, B on track 1 from 2.15 um to 8.25 um, t on track 3 from 1.71 um to 5.455 um and x on track 3 from 6.635 um to 8.69 um. A search over the orders and orientations of the runs and the places of the gate contacts, run while the cell was drawn and not kept in the project, found routings only with the NOR runs at one end of both strips, and all of them need Metal2 along most of the channel. Every jumper is a Metal2 obstruction, so a router cannot cross the cell on Metal2 between 2.00 um and 3.04 um over most of its width. The extraction gives 13.7 fF of wiring capacitance, against 8.0 fF for the 14-site cell, 1.65 fF of it between A and B.

| Limit | Value | cohard_xor2_1 |
|---|---|---|
| bs_max_n, bs_max_p | 210 nm | every source 210 nm from its tap |
| drain_space_min | 720 nm | NMOS: k drains 720 nm apart (5.95 um to 6.67 um), Y drains 2.65 um apart; PMOS: j drains 720 nm apart (1.39 um to 2.11 um), x drains 720 nm apart (4.545 um to 5.265 um and 5.725 um to 6.445 um), Y drains 720 nm apart (5.135 um to 5.855 um) |
| ring_width_min | 300 nm | narrowest ring diffusion 360 nm |
| largest finger | 740 nm, 1120 nm | NMOS 740 nm, PMOS 1120 nm |
| even degree | | NMOS: t 2, Y 4, k 4; PMOS: j 4, t 2, x 8, Y 4 |
| strip ends | | both strips start and end on B |
| site count | | PMOS strip 9.86 um from the cell edge with the least lengths (NMOS 7.55 um), so 21 sites of 0.48 um |
| area | | 10.08 um x 5.46 um = 55.04 um2 |

## cohard_fa_1

S = A ^ B ^ CI and CO = majority(A, B, CI), built as six static CMOS gates with an inverter driving each output. A ripple adder carries CI late, so CI sits next to the output node in every stack that holds it.

| Gate | Output | Function |
|---|---|---|
| NOR2 | t | !(A \| B) |
| AOI21 | p | !(A & B \| t) = A ^ B |
| mirror carry | cn | !(A & B \| CI & (A \| B)) |
| inverter | CO | !cn |
| NAND2 | u | !(p & CI) |
| OAI21 | sn | !((p \| CI) & u) = !(p ^ CI) |
| inverter | S | !sn |

The carry is the consensus form of the mirror adder, with a pull-down and a pull-up of the same shape: a series pair of A and B, beside CI in series with A and B in parallel. It holds CO while A or B changes with the other input and CI high, because the CI branch conducts before and after the edge, and A and B reach cn through one gate, as CI does. The cell first landed with the carry cn = !(A & B | p & CI) on p = A ^ B, which at schematic level gave 2.5 fJ less for the largest transition but let CO fall to the far rail when A fell with B and CI high. The A & B branch turned off at once, p carried 10.2 fF of wiring and rose late, and until it did neither branch conducted. That carry also made A and B reach CO through three gates, about three times slower than CI. The planted fault `landed_carry` brings it back in a copy and must fail the hazard row (`tests/faults/landed_carry.patch`).

The sum keeps its form, so p now drives only the NAND2 and the OAI21. The 28-transistor mirror adder was not drawn, because its sum gate puts three devices in series in both networks and the library allows two. The cell has 34 devices, drawn as 57 fingers.

| Band | String | Nets |
|---|---|---|
| NMOS | B S G D G S B S G D G D G S B S G D G D G D G S B S G D G D G D G S B S G D G S B S G D G D G D G S B S G D G D G D G D G D G S B S G D G S B | VSS VSS A t B VSS VSS VSS B k A p t VSS VSS VSS B g A cn A g B VSS VSS VSS A e CI cn CI e B VSS VSS VSS cn CO cn VSS VSS VSS p m CI u CI m p VSS VSS VSS u w p sn p w CI sn CI w u VSS VSS VSS sn S sn VSS VSS |
| PMOS | B S G D G D G D G S B S G D G D G D G S B S G D G D G D G S B S G D G S B S G D G D G D G S B S G D G S B S G D G S B S G D G D G D G S B S G D G S B S G D G S B | VDD VDD A j B t B j A VDD VDD VDD A x t p t x B VDD VDD VDD B z CI cn CI z A VDD VDD VDD A z B VDD VDD VDD B h A cn A h B VDD VDD VDD cn CO cn VDD VDD VDD CI u p VDD VDD VDD p y CI sn CI y p VDD VDD VDD u sn u VDD VDD VDD sn S sn VDD VDD |

Each gate's pull-down lies under its pull-up, and the middle taps are drawn long enough that the p, cn, CO and S drains of both bands line up and cross the channel straight. Every two-device stack is doubled around its output drain, so its middle net (g, e, m, w, j, x, z, h, y) has two drains in one run, which a rail-side join connects, and the output drain between them is drawn 460 nm long for drain_space_min. The carry takes two runs in each band, each with its own middle net. In the A and B pair (g, h) both fingers of A sit next to cn. In the CI branch (e, z) the two CI fingers sit next to cn, and single A and B fingers join the middle net to the rail at the ends of the run, because CI doubled around cn gives the middle net its even count with one A and one B. The PMOS side adds a second A and B finger in a run of its own, S A z B S, whose z drain a Metal2 jumper joins to the first z drain of the CI branch over the PMOS band, so z has six transistors. The NMOS middle tap between the two carry runs is drawn 2.37 um long, so that the drains to its right line up with the PMOS strip. The OAI21 pull-down is one run, u, w, p, sn, p, w, CI, sn, CI, w, u, because its p and CI devices sit between sn and w and only the two u fingers meet VSS. The AOI21 pull-down is one run of single 0.74 um fingers, B, k, A, p, t, because a join under a 0.45 um drain leaves no room for its cut.

### Sizing

The sum part kept the widths of run final3 above, and the carry and the devices around it were sized in a second round at schematic level, with the same bench and the same rule of at most two devices in series. Each run below changes the widths named in the committed schematic, and `tclsh char/sizing.tcl cohard_fa_1 TAG DEVICE=WIDTH ...` repeats it. The figures are the least charge of the states that the named devices restore, at the slow corner.

| Run | Widths (each device of the CDL) | Worst state it restores |
|---|---|---|
| m_base | carry NMOS 0.60 um, carry PMOS 1.12 um, AOI21 PMOS 0.80 um, carry inverter NMOS 0.62 um | p high 19 fC (A=0, B=1), k 20 fC, cn high and g 19.5 fC (A=1, B=0, CI=0), cn low 20.5 fC (CI=1, A and B unequal) |
| m_ab74 | m_base with MN12, MN13 (A and B of the CI branch) at 0.74 um | cn low 22 fC, the rest as m_base |
| m_aoi100 | m_ab74 with MP5 to MP8 (AOI21 pull-up) at 1.00 um | p high 21.5 fC, k 22.5 fC, t high 21 fC |
| m_aoi112 | m_ab74 with MP5 to MP8 at 1.12 um | p high 23 fC, k 24 fC, t high 20.5 fC |
| m_c1 | m_aoi100 with MN14, MN15 (carry inverter NMOS) at 0.74 um | cn high and g 20 fC (A=1, B=0, CI=0), every other node at least 21 fC |
| m_c2 | m_aoi100 with the PMOS pair split into two stacks, A next to cn in one and B in the other, each with a middle net of its own | cn high 19.5 fC (A=0, B=1, CI=0), so the split was dropped |
| m_c3 | m_aoi100 with a second A and a second B finger of 1.12 um from z to VDD | cn high 25.5 fC, g 23.5 fC |
| m_final | m_c1 with MN10, MN11 (CI) at 0.74 um, because the fingers of one run share a width (the cell as first drawn) | cn high 20 fC and g 20.5 fC (A=1, B=0, CI=0), every other node at least 21 fC, and at tt at least 26 fC |
| m_final2 | m_final with a second A and B finger of 1.12 um from z to VDD (MP29, MP30), the drawn cell | cn low 23 fC (A=0, B=1, CI=1), cn high 24 fC (A=1, B=0, CI=0), every node at least 21 fC (sn and t), and at tt at least 27.5 fC |

Runs m_c2 and m_c3 changed the schematic's structure as well as its widths, and their schematics are not kept. Run m_final2 is the committed schematic and repeats with `tclsh char/sizing.tcl cohard_fa_1 m_final2`. With a single A and B finger in the CI branch (run m_final), only one path restores cn high in state A=1, B=0, CI=0: the B finger in series with the two CI fingers, because the A and B pair is cut by A. In state A=0, B=1, CI=0 the pair's middle net h lies on cn through A and adds its capacitance, so that state holds 2 fC more. The carry inverter's NMOS at 0.74 um lowers its switching point, so a strike must pull cn further before CO moves. The cell was first drawn with run m_final at 52 sites. It held 20 fC on cn and g at the slow corner, with nothing to spare, and its CI to CO fall, through the same single finger, was the slowest carry arc: 192.6 ps at tt and 291.9 ps at the slow corner at 96.6 ps and 23.4 fF, against 155.3 ps and 229.8 ps for the landed carry. The second A and B finger of run m_final2 restore both, at the cost of five sites (the new run is 2.055 um long) and 1.12 um more PMOS gate on each of A and B.

| Device | Width | Restores |
|---|---|---|
| NOR2 NMOS A, B | 0.64 um each | t low |
| NOR2 PMOS A, B | two stacks of 0.90 um, sharing j | t high |
| AOI21 NMOS A, B | 0.74 um each, in series | p low (A = B = 1) |
| AOI21 NMOS t | 0.74 um | p low (A = B = 0) |
| AOI21 PMOS A, B | 1.00 um each, in parallel | p high, with t in series |
| AOI21 PMOS t | 2 x 1.00 um | p high, with A or B in series |
| carry NMOS A, B (pair) | 2 x 0.60 um each, in series | cn low (A = B = 1) |
| carry NMOS CI | 2 x 0.74 um | cn low, with A or B in series |
| carry NMOS A, B (CI branch) | 0.74 um each, in parallel | cn low, with CI in series |
| carry PMOS A, B (pair) | 2 x 1.12 um each, in series | cn high (A = B = 0) |
| carry PMOS CI | 2 x 1.12 um | cn high, with A or B in series |
| carry PMOS A, B (CI branch) | 2 x 1.12 um each, in parallel | cn high, with CI in series |
| carry inverter NMOS | 2 x 0.74 um | CO low |
| sum inverter NMOS | 2 x 0.62 um | S low |
| carry and sum inverter PMOS | 2 x 1.08 um | CO high, S high |
| NAND2 NMOS CI, p | 2 x 0.68 um each, in series | u low |
| NAND2 PMOS CI, p | 1.12 um each | u high |
| OAI21 NMOS p, CI | 2 x 0.62 um each, in parallel | sn low, with u in series |
| OAI21 NMOS u | 2 x 0.62 um | sn low, with p or CI in series |
| OAI21 PMOS CI, p | 2 x 1.12 um each, in series | sn high (p = CI = 0) |
| OAI21 PMOS u | 2 x 0.70 um | sn high (u = 0) |

The extracted cell, measured by the bench with `signoff sim signoff/cohard.toml qcrit_fa_1` on the netlist of commit e5918e0, holds these charges. Each is the largest charge that held in the node's worst state at the slow corner, with the node's least charge at tt beside it, and `reports/qcrit.md` gives every node and names the commit of its run. Every node meets the 20 fC target, sn with 1 fC to spare at the slow corner, as in the landed cell. The cell as first drawn with run m_final held cn and g at exactly 20 fC there.

| Node | Worst state at the slow corner | Slow | Typical |
|---|---|---|---|
| t high | A=0, B=0, CI=0 | 24 fC | 31 fC |
| k high | A=1, B=0, CI=0 | 26 fC | 32 fC |
| p high | A=0, B=1, CI=0 | 25 fC | 31 fC |
| g high | A=1, B=0, CI=0 | 24.5 fC | 32 fC |
| cn low | A=0, B=1, CI=1 | 23 fC | 31.5 fC |
| e high | A=0, B=0, CI=1 | 24.5 fC | 32 fC |
| CO high | A=1, B=1, CI=1 | 21.5 fC | 32.5 fC |
| m high | A=0, B=0, CI=1 | 26.5 fC | 34.5 fC |
| u high | A=0, B=1, CI=0 | 24.5 fC | 33 fC |
| w high | A=0, B=1, CI=1 | 26.5 fC | 35.5 fC |
| sn high | A=0, B=0, CI=0 | 21 fC | 28.5 fC |
| S high | A=0, B=0, CI=1 | 22 fC | 33 fC |
| j low | A=1, B=0, CI=0 | 28.5 fC | 38.5 fC |
| x low | A=1, B=1, CI=0 | 28.5 fC | 36 fC |
| z low | A=1, B=1, CI=0 | 26.5 fC | 36 fC |
| h low | A=0, B=1, CI=1 | 23.5 fC | 31.5 fC |
| y low | A=0, B=1, CI=0 | 26 fC | 36 fC |

At 96.6 ps and 23.4 fF the worst CI to CO delay of the drawn cell is now the rise, 169.3 ps at tt and 256.6 ps at the slow corner, which goes through the single A or B finger of the NMOS CI branch. That is 9 % and 12 % slower than the landed carry's 155.3 ps and 229.8 ps, while A and B reach CO in 175.0 ps and 182.0 ps at tt instead of 448.8 ps and 420.4 ps (`make carry-ratio`). The NMOS band's 2.37 um middle tap between the carry runs is about as long as a run with a second A and B finger would need, so such a run could recover the delay without widening the cell, at the cost of more gate capacitance on A and B. It was not drawn.

The extraction gives 37.8 fF of wiring capacitance, against 34.9 fF for the landed carry. p carries 8.9 fF instead of 10.2 fF, while A, B and CI gained more than that, because their wires now reach the second carry run and the run of the second A and B finger. A deck written for this change and not kept in the project simulated both extracted netlists at tt (1.2 V, 4 fF on S and CO, 50 ps input edges from 0 to 100 %, each of the 24 single-input transitions from its DC state, VDD's charge over 2 ns less leakage). The mirror carry of the drawn cell gave 87.4 fJ for the largest transition (A falling with B=0, CI=1) against 91.7 fJ for the landed carry (B falling with A=1, CI=1, which is the glitch itself), and 45.2 fJ against 48.5 fJ on average. The same deck on the 52-site cell of run m_final gave 84.9 fJ and 44.5 fJ, so the second A and B finger cost about 2.5 fJ on the largest transition. In the deck CO of the mirror carry moved at most 5.7 mV (0.47 % of VDD) where its value held, against 1.21 V for the landed carry. The energy study measures the cell with the project's own bench.

### Area and the kit's mappings

The cell is 57 sites (27.36 um x 5.46 um = 149.39 um2). The kit has no full adder, so the cell is compared with the netlists that Yosys and ABC map a one-bit full adder to with the kit's typical Liberty. The sizes below are the SIZE of each cell in `sg13g2_stdcell.lef`, all 3.78 um high.

| Mapping | Kit cells | Area | cohard_fa_1 against it |
|---|---|---|---|
| default script | 2 x sg13g2_xor2_1 (3.84 um), sg13g2_a21o_1 (3.36 um), sg13g2_and2_1 (2.40 um) | 50.80 um2 | 2.94 times |
| area script (`amap`) | 2 x sg13g2_xor2_1 (3.84 um), sg13g2_a22oi_1 (2.88 um), sg13g2_inv_1 (1.44 um) | 45.36 um2 | 3.29 times |

Yosys's `stat -liberty` reports 50.80 um2 and 45.32 um2, because the Liberty's area of sg13g2_a22oi_1 is 10.849 um2 against 10.886 um2 by its LEF size. Both mappings build the carry as CO = A CI + B (A ^ CI), on an XOR of two inputs, which is the form that glitched in the landed cohard_fa_1, here without wiring between the cells. You can repeat both mappings with Yosys 0.69:

    echo 'module fa (input a, b, ci, output s, co); assign {co, s} = a + b + ci; endmodule' > fa.v
    lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    yosys -p "read_verilog fa.v; synth -top fa; abc -liberty $lib; opt_clean; stat -liberty $lib"
    yosys -p "read_verilog fa.v; synth -top fa; abc -liberty $lib -script +strash;dch,-f;amap;topo; opt_clean; stat -liberty $lib"

The unringed variant keeps three channel tracks and is 27.36 um x 5.04 um.

### Routing

The channel's three tracks carry B (track 1), p and CI (tracks 2 and 3), t and sn (track 3), mostly on Metal2, and A runs on Metal2 along both gate contact rows. p leaves its AOI21 drain on track 2, moves to track 3 at 7.45 um and runs there to the NAND2 at 17.255 um without a stop in the carry. CI comes down from its first PMOS contact at 8.665 um on track 2, drops to track 1 at 14.955 um and reaches its PMOS contact at 17.755 um, then runs on track 3 and along the NMOS contact row. In the unringed variant track 3 lies within M1.b of the via landing on the A pad at 13.915 um in the PMOS contact row, which is why CI rises from its NMOS pad there only as far as track 2. A crosses the channel at 0.76 um and 9.90 um, and B at 2.20 um, 6.70 um and 14.405 um. cn joins its two NMOS drains over the NMOS band at 900 nm and reaches the carry inverter along the NMOS contact row, z joins the drain of the second A and B run over the PMOS band, and sn joins its drains over both bands. Where a drain crosses the channel next to a pair of gates of another net, that pair's contact sits outside the pair, 440 nm or more from the drain wire, and the drain beside it is drawn long enough for the contact to clear the next gate by Gat.b (the k and x drains at 500 nm, and the e, m, w, j, z and h drains at 460 nm). Metal2 covers the contact rows and the channel over most of the cell, so a router cannot cross it on Metal2, which the kit's flow uses for vertical wires. The Metal1 of CI is free of Metal2 above it only at its PMOS contacts at 17.755 um and 20.775 um.

| Limit | Value | cohard_fa_1 |
|---|---|---|
| bs_max_n, bs_max_p | 210 nm | every source 210 nm from its tap |
| drain_space_min | 720 nm | NMOS: g, e, m, w and sn drains 720 nm apart, cn drains 4.75 um apart; PMOS: j, x, h and y drains 720 nm apart, z 720 nm within the CI branch and 1675 nm to the drain of the second A and B run, cn 4.75 um, sn 2.19 um |
| ring_width_min | 300 nm | narrowest ring diffusion 360 nm |
| largest finger | 740 nm, 1120 nm | NMOS 740 nm, PMOS 1120 nm |
| even degree | | NMOS: t 2, k 2, p 2, g 4, cn 4, e 4, CO 2, m 4, u 2, w 6, sn 4, S 2; PMOS: j 4, t 2, x 4, p 2, z 6, cn 4, h 4, CO 2, u 2, y 4, sn 4, S 2 |
| strip ends | | both strips start and end on B |
| site count | | both strips end 26.985 um from the cell edge as drawn, so 57 sites of 0.48 um |
| area | | 27.36 um x 5.46 um = 149.39 um2 |

## cohard_tap_1

| Band | String | Nets |
|---|---|---|
| NMOS | B | VSS |
| PMOS | B | VDD |

A strip that is a single B fills its band with tap diffusion over the whole cell width, with a contact column at every site centre joined to the rail. The cell is one site (0.48 um) wide, so its side bands would stand 60 nm apart, which is under Act.b. The generator closes such gaps, so the ring region of a one-site cell is solid tap diffusion.

## cohard_fill_1

cohard_fill_1 has no strips. It is one site wide and carries only the two rings, contacted to the rails at the site centre. For the reason given above, its ptap and ntap regions are solid diffusion.
