# Floorplans

Every transistor of a cohard cell sits in a horizontal diffusion strip, and each strip is written as a floorplan string of tokens: B (a tap of the strip's own band), S (diffusion on VDD or VSS), D (diffusion on any other net) and G (a gate). The description gives a net for every token and a width for every gate, such as `G:A:560`. The NMOS strip lies in the band above the VSS rail, and the PMOS strip in the band below the VDD rail, so each cell has one strip per band for now.

A strip is laid out from the left in this order of lengths, all in nm. The lengths follow from the kit's rules, so they change with the rule values that the build reads.

| Token | Length | Made of |
|---|---|---|
| B | 300 | Cnt.c, Cnt.a, Cnt.c: a contacted tap island |
| gap after or before B | 210 | Act.b, which is also pSD.c1 + pSD.d for NMOS and pSD.c + pSD.d1 for PMOS |
| S or D beside one gate | 340 | Cnt.c, Cnt.a, Cnt.f |
| S or D between two gates | 380 | Cnt.f, Cnt.a, Cnt.f |
| G | 130 | Gat.a, the drawn channel length |

Every tap is drawn as a separate diffusion at exactly Act.b from its source, so BS is 210 nm wherever a B stands next to an S. That meets bs_max_n and bs_max_p (both 210 nm) with no margin, which is the tightest tie that the kit allows without butting. The first tap's cut lies 100 nm from the left cell edge, which keeps its Metal1 half a Metal1 space from the neighbour. In a ringed cell the strip-end taps overlap the side bands of the rings, and in the unringed variant they stand alone, so both variants keep every tie.

A ptap island that stands alone must meet the least pSD area (pSD.k, 0.25 um2), so the generator makes it taller than its source where needed: 0.635 um for the 0.30 um island, which gives 0.36 um x 0.695 um of pSD.

Contacts in a column are placed from the rail side, and the column's Metal1, with its 50 nm end cap (M1.c1), ends at least Cnt.c inside the diffusion on the gate side, so it clears the Metal1 of the gate contact row by M1.b. Gate poly runs from the strip into the gate contact row, where a poly bar joins the fingers of one net to a contact at a site centre.

## Sizing for the critical-charge target

The hardening study holds every drain node to 20 fC at both corners with a 4 fF load. A kit-sized inverter is estimated to reach about 17 fC at the typical corner and 15 fC at the slow corner (cohard architecture, section Hardening study, not yet simulated in this project), so every restoring path is sized at about 1.5 times sg13g2_inv_1 (NMOS 0.74 um, PMOS 1.12 um), and more in series stacks. The restoring current of a struck node grows about linearly with the width of the device that holds it, while the collected charge needed to flip it grows with that current times the pulse's fall time constant, so 1.5 times the width is expected to lift 15 fC to about 20 fC at the slow corner. The bench that measures it comes with the hardening study.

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

## cohard_tap_1

| Band | String | Nets |
|---|---|---|
| NMOS | B | VSS |
| PMOS | B | VDD |

A strip that is a single B fills its band with tap diffusion over the whole cell width, with a contact column at every site centre joined to the rail. The cell is one site (0.48 um) wide, so its side bands would stand 60 nm apart, which is under Act.b. The generator closes such gaps, so the ring region of a one-site cell is solid tap diffusion.

## cohard_fill_1

cohard_fill_1 has no strips. It is one site wide and carries only the two rings, contacted to the rails at the site centre. For the reason given above, its ptap and ntap regions are solid diffusion.
