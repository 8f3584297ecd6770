# Library rules

The library's own limits are kept in rules/cohard.rules as expressions of the kit's rule names. The resolver, layout/rules.tcl, reads the kit's values from the PDK's sg13g2_tech_default.json, converts them to integer nanometres and computes each limit. Every `make` that builds a view runs the resolver once and writes the limits to build/limits.txt, replacing the file only when a value changes. Every layout depends on that file, and the floorplan checker reads the limits from it. A rule name that the kit file does not hold, a missing or garbled kit file, or an expression that does not parse stops the build before any layout is drawn, and the message gives the path of the rules file, the line, the limit and the reason (`.../rules/cohard.rules:4: drain_space_min: unexpected '*'`). Integers are used because floating point puts 0.16 + 2 x 0.07 above 0.30.

| Limit | Expression | Value | Reason |
|---|---|---|---|
| bs_max_n | max(Act_b, pSD_c1 + pSD_d) | 210 nm | NMOS source to ptap1 in one strip, at the kit's least separation, keeps the base resistance of the parasitic lateral bipolar low |
| bs_max_p | max(Act_b, pSD_c + pSD_d1) | 210 nm | PMOS source to ntap1, the same for the well tie |
| drain_space_min | 2 Act_b + Cnt_a + 2 Cnt_c | 720 nm | drains of one net in one band, room for a contacted tap between them |
| ring_width_min | Cnt_a + 2 Cnt_c | 300 nm | ring diffusion, wide enough to take a contact anywhere |

The values are those printed by `tclsh layout/rules.tcl` with ihp-sg13g2 0.3.0.

Because Act.b is also the least diffusion space, a separate tap sits exactly 210 nm from its source, so the BS window for a separate tap has no margin at all. Moving such a tap by one 5 nm grid step puts the source past the limit while the layout stays clean in the kit's DRC. A butted tie, where B touches S in one diffusion, has BS = 0. cohard draws separate taps.

The reasons follow the layout-parameter study of gate-grounded NMOS devices (Influence of layout parameters on snapback characteristic for a gate-grounded NMOS device in 0.13-um silicide CMOS technology, sections 3.4 and 4) and the SEMATECH benchmarking paper, which shows the same effect of well-tie separation for PMOS devices (Characterization of a 0.16 um CMOS Technology using SEMATECH ESD Benchmarking Structures, section IV).

## Floorplan checker

`make floorplan` runs check/floorplan.py on the GDS of every ringed cell and writes build/reports/floorplan.md, which `make views-commit` copies to reports/floorplan.md. `signoff` compares the committed report with the rebuilt one in every run. The checker reads nothing from a description but its strip strings, and it fails on any of these invariants:

1. Every S lies within the BS limit of a B in its strip.
2. No strip starts or ends on D.
3. The cell sits inside closed ptap and ntap rings whose diffusion is no narrower than ring_width_min.
4. The floorplan string read back from the layout equals the declared one.
5. Drains of one net in one band are at least drain_space_min apart, edge to edge.

A B is a tap diffusion in the band that holds a contact there, and its net is read through that contact. A tap without a contact on the cell side is ring only, and any other tap without a contact reads as a B whose net cannot be read. Nets come from contacts, Metal1, Via1 and Metal2, named by the Metal1 labels, and unlabelled internal nets are matched to the declared ones one to one. S and D are told apart by the net read back (VDD or VSS for S). BS and drain spacing are measured along x, edge to edge. The report gives both the least and the greatest BS of each band, because invariant 1 fails on the greatest. The checker exits with 0 when every cell passes, 1 on a failed invariant and 2 when an input is missing, garbled or unreadable.

The checker has these known limits:

- The band windows (y 180 to 1710 nm and 3360 to 5250 nm) and the 5460 nm cell height are written into the checker from doc/template.md. A template that moved the bands without changing the height would be read wrongly without a warning.
- A port net that carries no label is matched like an internal net, so invariant 4 does not catch a missing port label. LVS does.
- A ring's contacts are not checked. A ring without cuts passes invariant 3, and its tie is only seen through the B tokens of the strips (the fault untied_tap).
- Once invariant 4 fails, the figures for invariants 1 and 5 can be wrong. A drain shorted to a supply, for example, turns the sources on that supply into drains in the read string, so they are not measured.
