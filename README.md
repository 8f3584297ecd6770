# cohard

cohard is a standard-cell library for the IHP SG13G2 process, made for read-out arithmetic on a space payload. Every cell is closed by an ntap1 ring in NWell and a ptap1 ring in pSD, and every transistor sits in a diffusion strip whose taps stand next to its sources, at the kit's least separation. The strips follow the floorplan strings (B tap, S source, G gate, D drain) of the layout study of gate-grounded NMOS devices, so the parasitic bipolar of each source sees a low base resistance.

Each cell is drawn by a Magic Tcl generator from a short description and is checked against a hand-written CDL schematic.

## What you need

You need a machine with the IHP SG13G2 PDK under `$PDK_ROOT`, Magic, Netgen, KLayout, ngspice, OpenSTA, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Yosys, Icarus Verilog, Tcl 8.6 with tcllib, GNU Make and the machine's `signoff` command. `signoff` is the project's sign-off tool. A run is signed off only when its last line says `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`, and nothing in that state is signed off.

## Building

Two commands do everything, including the set-up of Debian packages on a fresh machine:

```
make        # builds every cell and its views, checks their floorplans, characterises the logic cells, routes the adder4 block, runs signoff on the library, the strike check and the critical-charge report, then signoff on the unringed variants and the two checks of cohard_fa_1's carry and sum arcs
make test   # runs the tests, which end with a line "N passed, N failed"
```

`make` writes everything to `build/`, which is never committed. The views land in these places:

| Path | Contents |
|---|---|
| build/gds/NAME.gds, build/mag/NAME.mag | layout of each cell and of its unringed variant NAME_nr |
| build/lef/cohard.lef | LEF abstracts of the ringed cells with the site `cohard_site` |
| build/lef/cohard_nr.lef | LEF abstracts of the unringed variants |
| build/cdl/NAME_nr.cdl, build/verilog/cohard_nr.v | schematics and functional models of the unringed variants, renamed from the ringed ones |
| build/doc/template.md | the cell stack, written from the kit's rule values |
| build/limits.txt | the library limits of rules/cohard.rules, resolved on every `make`, which stops when the rules file does not resolve |
| build/reports/floorplan.md | the floorplan check of every ringed cell: strings declared and read back, BS, same-node drain spacing and ring widths |

`make floorplan` runs the floorplan checker, `check/floorplan.py`, on every ringed cell and fails when a cell breaks one of the library's floorplan invariants (see `doc/rules.md`). `make views-commit` copies the rebuilt LEF, template document and floorplan report over the committed `lef/cohard.lef`, `doc/template.md` and `reports/floorplan.md`, which `signoff` compares with the rebuilt ones in every run. `make signoff-nr` signs the unringed variants with `signoff/cohard_nr.toml`. `make -j` builds the cells side by side, each in its own folder under `build/cells/`.

## Cells

| Cell | Function | Size (um) |
|---|---|---|
| cohard_inv_1 | Y = !A | 2.40 x 5.46 |
| cohard_xor2_1 | Y = A ^ B | 10.08 x 5.46 |
| cohard_ao21_1 | CO = G \| (P & CI), CI the fast input | 7.68 x 5.46 |
| cohard_fa_1 | S = A ^ B ^ CI, CO = majority, CI the late input | 27.36 x 5.46 |
| cohard_tap_1 | well and substrate ties, row end | 0.48 x 5.46 |
| cohard_fill_1 | rings only | 0.48 x 5.46 |

Every cell has the supply pins VDD and VSS and sits on `cohard_site`, which is 0.48 um wide and 5.46 um high. Because that height differs from the kit's CoreSite, a placer can't abut a cohard cell with an sg13g2_stdcell cell. `doc/template.md` gives every edge of the stack, `doc/floorplans.md` the strings and sizes of each cell, and `doc/rules.md` the library's own limits.

## Adding a cell

A cell is a folder `cells/NAME/` with a description `NAME.tcl` and a schematic `NAME.cdl`. Write the schematic first, apart from the layout, with a `*.PININFO` line that gives each port's direction. The description then reads as follows.

```
cell cohard_inv_1 -sites 5
strip n {B:VSS S:VSS G:A:620 D:Y G:A:620 S:VSS B:VSS}
strip p {B:VDD S:VDD G:A:1080 D:Y G:A:1080 S:VDD B:VDD}
contact A n -x 480
contact A p -x 480
wire A {n -x 480} {p -x 480}
wire Y {n 3} {p 3}
pin A {n -x 480}
pin Y {n 3}
```

| Statement | Meaning |
|---|---|
| `cell NAME -sites N` | the cell's name and its width in sites |
| `class CORE WELLTAP` | the LEF class where it is not CORE (also CORE SPACER) |
| `strip n\|p {TOKENS}` | one strip of the NMOS or PMOS band; a token is KIND:NET, a gate KIND:NET:WIDTH in nm, and a B, S or D may add its drawn length in nm (`D:n:460`) |
| `contact NET n\|p -site K` | a gate contact of NET in the band's contact row at the centre of site K, joined by poly to every gate of NET in the strip; `-x X` places it at X nm, and `-gates {2 8}` joins only those gate tokens |
| `wire NET POINT POINT ...` | a Metal1 wire through points that line up in x or y |
| `jumper NET POINT POINT ?-y Y?` | a Metal2 wire with Via1 at both ends: between two points on one channel track, along a band's contact row between two gate contacts (or from a drain column whose wire crosses that row), or over a band between two drain columns, at the middle of the height they share or at Y nm, where the via must still meet both columns |
| `join NET n\|p {INDEX INDEX ...}` | a Metal1 wire on the rail side of the strip that joins drain columns of NET |
| `pin NET POINT` | the port label, on the Metal1 at that point |

A point is a diffusion column `{n|p TOKEN}` (tokens counted from 0), a gate contact `{n|p -site K}` or `{n|p -x X}`, either of them moved onto a channel track with `-track T`, or a free point `{-site K -track T}` or `{-x X -track T}`. The channel tracks 1 to 3 are the horizontal Metal1 tracks between the two gate contact rows. `doc/floorplans.md` explains the routing and why crossings go on Metal2.

The build stops with the file, line and reason on an unknown token, a gate without a width, a token drawn shorter than its least length, a strip that starts or ends on D, a D net joined by an odd number of transistors in a band, a tap or source on the wrong supply, a net that the schematic lacks, a wire, jumper or pin whose point lies on another net, a contact whose poly bar would touch another gate, a join that would cross a source, a jumper whose ends are of different kinds, a band jumper whose two columns share no height, a contact-row jumper from a drain column that no wire takes into the row, or a Metal1 island under the least area (M1.d) that has no room to grow. The generator grows every smaller island, such as a gate contact that only a Metal2 jumper joins to its net. Add the new cell to `CELLS` in the Makefile, to `signoff/cohard.toml` with a critical-charge bench (and a held-output bench where some input edge leaves an output at its value), and to `signoff/cohard_nr.toml`. A logic cell also goes into `LOGIC` in the Makefile and, with the Liberty function of each output, into `char/cells.tcl`, and cells without logic into the `physical` list there.

## Critical charge

Every drain node of a logic cell must hold a strike of 20 fC at both corners. The bench `char/qcrit.tcl` measures it inside `signoff run`, once for each logic cell and corner (the `[[bench]]` entries named `qcrit_*` in `signoff/cohard.toml`), on the extracted netlist that `signoff` hands it. For every net that carries a D token in the description, it runs one ngspice process, which steps through every input vector. A node above 10 % of VDD is struck through its NMOS drains and a node below 90 % of VDD through its PMOS drains, so a node between the rails is struck both ways, with a double-exponential current of 5 ps and 50 ps time constants. The search starts at 128 fC and bisects 8 times, down to 0.5 fC, for the least charge that drives an output across VDD/2 with 4 fF on it. A state that has no drain of the kind it calls for is reported as no upset. Where 128 fC flips nothing, the bench reports above 128 fC only if the node itself moved half way to the opposite rail, and fails otherwise. It prints `min_fc` for the specification row and writes every state to `qcrit.tsv` in its run folder.

After a `signoff run`, two more targets read those runs:

| Command | What it does |
|---|---|
| `make reports` | writes `reports/qcrit.md` with every node's critical charge at both corners, the worst vector and the same-node drain spacing from the floorplan report |
| `make second-opinion` | runs the separately written deck `char/strike_inv_1.sp`, a linear sweep of one NMOS-drain and one PMOS-drain strike on cohard_inv_1 at tt, and fails unless each strike moves Y towards the opposite rail, finds the bench's charge within 0.5 fC and integrates to the set charge within 1 % |
| `tclsh char/qcrit_report.tcl below 20` | lists the nodes under the target, which CI prints |

`tclsh char/sizing.tcl CELL TAG DEVICE=WIDTH ...` runs the bench on a copy of a schematic with some widths changed, which is how the cells were sized (`doc/floorplans.md`). The transistor models carry no substrate or well potential, so the rings enter the simulation only through their extracted capacitance.

## Held outputs

An output whose logic value does not change across an input edge must stay within 10 % of VDD of its rail. The Liberty files have no arc for such an edge, so timing analysis never sees a glitch on it. The bench `char/hazard.tcl` checks this inside `signoff run`, once for each cell and corner (the `[[bench]]` entries `hazard_ao21_1` and `hazard_fa_1` in `signoff/cohard.toml`), on the extracted netlist that `signoff` hands it. The schematic is not enough, because on it the carry that cohard_fa_1 first landed with dips by only 5.5 % of VDD at tt, while the extracted cell swings CO to the opposite rail.

From the Liberty function of each output in `char/cells.tcl`, the bench finds every input edge, in every side state of the other inputs and in both directions, that leaves some output at its value. Those edges alone are simulated, in one single-threaded ngspice process for each corner, and each starts from its own DC operating point:

| Setting | Value |
|---|---|
| Input edge | straight ramp from 0 to 100 % of the swing in 50 ps (30 ps from 20 % to 80 %), starting at 50 ps |
| Load | 4 fF on every output |
| Supply | the corner's VDD, from `.param vdd` in the header that `signoff` writes |
| Window | 2 ns from the start, with a largest time step of 2 ps |

For every held output the figure is the largest distance from its rail over the window, below or above it, in percent of VDD. An edge that toggles one output and holds another, such as S and CO of cohard_fa_1, is judged on the held one. The bench prints one line for every held output and marks those past the limit of the locked row, then the worst edge and `worst_pct`, which the row judges. Every figure is rounded up to three decimals, so an excursion of 10.0004 % is printed as 10.001 % and fails a limit of 10 %. The bench writes every figure with its edge and side state to `hazard.tsv` in its run folder. Both cells take about 40 s of processor time over both corners.

After each edge the deck reads back every input and every output, and ngspice writes them to `hazard.log` in the run folder:

| Line | Values |
|---|---|
| `hazard_input INDEX INPUT start end` | the input at the start and at the end of the window, in V |
| `hazard_output INDEX OUTPUT start low high end settle` | the output at the start, its lowest and highest value, its value at the end, in V, and the last time it was more than 1 % of VDD from its final rail, in s |

The bench stops without a figure when the netlist or header is missing, the netlist holds no closed subcircuit of the cell, ngspice fails, its log holds an unreadable line, misses an input or output of an edge or reads one twice, or an output sits more than 10 % of VDD from the rail that its function gives before the edge. It also stops when an output is not within 1 % of VDD of its final rail by 1 ns after the edge starts, half the window, which shows that the window is long enough. In the run that `reports/hazard.md` names, the slowest output, S of cohard_fa_1 at the slow corner, got there 555 ps after the edge started. The switched input must start within 1 % of VDD of the rail it leaves and end within 1 % of VDD of the other rail, and every side input must stay within 1 % of VDD of its level at both ends of the window, or the bench stops too. This check is needed because no edge of cohard_ao21_1 toggles an output, so an edge whose source ngspice did not alter would read a quiet output and pass. A cell with no held edge, such as cohard_inv_1 or cohard_xor2_1, stops the bench too, because a bench that judged nothing must not print a figure.

| Command | What it does |
|---|---|
| `signoff sim signoff/cohard.toml hazard_fa_1` | runs the bench at both corners while you work, and prints the row's verdict |
| `make reports` | also writes `build/reports/hazard.md` with each cell's worst held output at both corners and a table of every held edge, from the last `signoff run` |
| `make reports-commit` | copies `build/reports/hazard.md` over `reports/hazard.md` |
| `make hazard-check` | runs the separately written deck `char/hazard_fa_1.sp` (A falls with B and CI high) on the netlist and corner of a bench run of cohard_fa_1 at tt, and fails unless its CO excursion agrees with the bench's within 1 % of VDD |

`make hazard-check` reads the run of the planted fault `landed_carry`, which puts that first carry of cohard_fa_1 back into a copy of the project. `signoff run` keeps that run in `build/signoff/cohard/faults/landed_carry/run/spec/hazard_fa_1/typ_1p20V_25C/`, with the copy's extracted netlist as `cells.spice`, while the copy itself is deleted. Without that folder the target fails. You can point it at any other run of the bench with `make hazard-check HAZARD_RUN=build/signoff/cohard/spec/hazard_fa_1/typ_1p20V_25C`.

## Timing views

`make liberty` writes the Liberty files and Verilog models from the extracted netlists. It extracts each logic cell with `signoff extract signoff/cohard.toml NAME` into `build/extracted/NAME.spice`, then runs `char/liberty.tcl` once for each logic cell and corner. Each run writes one ngspice deck and runs it in its own folder under `build/char/CORNER/NAME/`, so `make -j` sets the number of workers. The deck finds the leakage of every input state, then sweeps every input edge in every side state that toggles an output over the 7 x 7 table.

| View | Contents |
|---|---|
| build/lib/cohard_typ_1p20V_25C.lib | tt, 1.20 V, 25 C |
| build/lib/cohard_slow_1p08V_125C.lib | ss, 1.08 V, 125 C |
| build/verilog/cohard.v | one module for each cell, with its function and a specify block |

The tables use the kit's own index values, input transition 18.6 ps to 2.51 ns and load 1 fF to 300 fF, with 50 % delay thresholds and 20 % to 80 % slews. The input is a straight ramp, so its full length is the index divided by 0.6. The values are:

| Figure | How it is measured |
|---|---|
| delay and slew | one timing group for each side state, so that each `when` allows exactly one state and the delay and slew of a group come from one simulation |
| internal power | energy drawn from VDD over the event, less the leakage of the first state before the input's midpoint and of the final state after it, and less the charge that VDD puts on every rising load, in the group's own side state with the table's load on every output |
| pin capacitance | charge from the input driver over VDD at 18.6 ps and 1 fF, the largest over side states and the larger of both edges |
| leakage | power from VDD and the input drivers held high (gate leakage), in every input state |

Internal power therefore excludes the energy that charges the external load, as the Liberty header says, so a power tool counts that energy once. The window after the input ramp is 1 ns plus 12 kOhm times the load, doubled until every toggled output is within 1 % of VDD of its rail. Its first nanosecond lets the inner nodes finish charging after the outputs have settled, so the energy of the event falls inside it. A node that creeps up through a device near threshold still draws a current that falls as 1/t, which adds about 0.5 % of the event at each doubling of the window and is left out. Input edges that toggle no output carry no internal power. An input edge of cohard_fa_1 that toggles both S and CO books its whole energy under S, which toggles on every input edge, so cohard_fa_1 has no internal power group on CO. The tap and filler cells hold no device and get an area and zero leakage. `char/verilog.tcl` writes the Verilog models from the typical Liberty, with each specify delay read at 96.6 ps input transition and 23.4 fF load. Each conditional path has an `ifnone` path beside it with the slowest rise and fall of its side states, so that two inputs that change together still take time. The unringed models in `build/verilog/cohard_nr.v` leave the specify blocks out, since no Liberty describes the unringed variants.

Yosys reads the Liberty files, but ABC cannot map generic logic onto the first release's cells, which hold no NAND2 or NOR2, so a block must be written as a structural netlist of the library's cells, which Yosys reads without calling ABC.

`make views-commit` copies both Liberty files and the Verilog models over the committed `lib/` and `verilog/cohard.v`, which `signoff` compares with the rebuilt ones in every run (Liberty figures within 1 %). Every run uses fixed sweep counts, so a rebuild on the same netlists gives the same numbers.

The arcs check of `signoff run` simulates the tables again at sampled points, but compares energy only as rise plus fall and only three leakage states. Four targets of the project check the views further:

| Command | What it does |
|---|---|
| `make power-check` | runs the separately written deck `char/power_check_ao21_1.sp` on cohard_ao21_1 at both corners and fails unless every one of the eight leakage states in `build/lib/` agrees within 0.5 % and the rise and the fall internal energy of each arc agree within 5 % at 96.6 ps and 23.4 fF |
| `make carry-check` | after a `signoff run`, compares the two delays of the `carry_lead` bench with the cell_rise tables of cohard_ao21_1 at 18.6 ps and 1 fF, within 5 % |
| `make power-check-fa` | runs the separately written deck `char/power_check_fa_1.sp` on cohard_fa_1 at both corners, with the table load on S and 1 fF on CO, and fails unless the S fall_power of A when B&CI and of B when A&CI in `build/lib/` agrees within 10 % at 18.6 ps and 96.6 ps and at 1 fF, 23.4 fF, 108 fF and 300 fF |
| `make carry-ratio` | reads the committed `lib/` at both corners and fails unless the worst A to CO and the worst B to CO delay of cohard_fa_1 at 96.6 ps and 23.4 fF are each within 1.5 times the worst CI to CO delay, where the worst delay of an input is the largest cell_rise or cell_fall over its timing groups |

Because S and CO carry the same load, the S fall_power of cohard_fa_1 would hold the energy that recharges CO wherever an input edge makes CO dip without toggling it. `make power-check-fa` keeps CO at 1 fF, so such energy shows up as a difference that grows with the load. The carry that cohard_fa_1 first landed with, cn = !(A B + p CI) on p = A ^ B, let CO dip when A fell with B and CI high or B fell with A and CI high, and failed the check at most points from 23.4 fF up, by as much as 50 % at 300 fF. It also failed `make carry-ratio`, because A and B reached CO through p, about three times slower than CI. The mirror carry passes both. `tclsh char/power_check_fa_1.tcl LIB CORNER FOLDER` and `tclsh char/carry_ratio.tcl LIB` run one corner.

The `carry_lead` bench (`char/carry_lead.tcl`) runs inside `signoff run` at each corner. It holds G low and one of P and CI high, raises the other with an 18.6 ps edge, and prints the CO rising delay from P and from CI with 1 fF on CO, and `lead_pct` = 100 (t_P - t_CI) / t_P, which the locked row requires to be at least 5 %.

## Routed block

`block/adder4/adder4.v` is a 4-bit ripple adder (a and b in, ci in, s and co out) written as a structural netlist of the library's logic cells. Bits 0 to 2 are cohard_fa_1. Bit 3 uses two cohard_xor2_1 for propagate and sum and a cohard_ao21_1 for the carry, and its generate term is the complement of a NAND built from three cohard_inv_1 and a cohard_ao21_1 with P and CI tied, because the first release has no AND gate. `block/adder4/adder4.sdc` sets a 2 ns virtual clock with no input or output delay, a 96.6 ps input transition and a 23.4 fF output load.

`make block` places and routes the adder with OpenROAD-flow-scripts from `$FLOW_HOME`. It copies the kit's ihp-sg13g2 platform to `build/block/platform` and lays the files of `block/platform/` over it, so the flow reads cohard's LEF with the kit's technology LEF, the Liberty of `lib/` and the cells' GDS:

| File | What it sets |
|---|---|
| config.mk | the cohard views, the site `cohard_site`, cohard_fill_1 as the only filler, no port buffers |
| tapcell.tcl | cohard_tap_1 as end cell of every row and as tap on the 40 um checkerboard |
| pdn.tcl | Metal1 follow-pins of the 0.42 um rail width, joined by a Metal2 VDD strap centred on the left end cells and a Metal2 VSS strap on the right ones, which run to the die edge and carry the supply pins |
| make_tracks.tcl | vertical tracks on site centres, 0.48 um pitch at 0.24 um offset |
| no_buffer.tcl | leaves out buffer insertion and clock tree synthesis, which stop on a library with no buffer cell |

Neighbouring rows are flipped and share only every second rail, so the straps are what joins the rails of one net. They run over end cells because a Metal2 strap over a logic cell would cross its Metal2 jumpers. The kit's TopMetal ring is left out, since it needs a core of 100 um or more, and the flow's `make lvs` is not used. Yosys checks that the netlist holds only library cells (`block/adder4/synth.ys`) and writes the netlist that the flow takes instead of synthesising. After the flow, `block/check.tcl` fails the target unless every cell pin of the block has a pin-access point in the global-route log and the routed netlist adds all 512 input combinations in Icarus Verilog (`block/adder4/adder4_tb.v` with `verilog/cohard.v`). The results land in `build/block/cohard/results/ihp-sg13g2/adder4/base/`, and the `[routed]` entry of `signoff/cohard.toml` points `signoff run` at its `6_final.odb` and `6_final.gds` for DRC, LVS and the check that the block uses every row cell.

`make block-report` also runs the behavioural `block/adder4/adder4_behavioural.v` through the same flow on the kit's own platform with sg13g2_stdcell (`make block-kit`, with `block/adder4/kit.mk` and a kit-style grid without the ring in `block/adder4/kit_pdn.tcl`), and writes `build/reports/block.md` with `block/report.tcl`. It compares core area, cell counts, the worst path at both corners from OpenSTA with each library's Liberty, slew and capacitance violations, and power at 1.2 V with every input toggling at 0.25 transitions per ns, taken by OpenSTA as independent toggles. `reports/block.md` is the committed copy, which names the commit and commands of the run that made it. `make block-check` fails when the cohard block misses the 2 ns clock or has a slew or capacitance violation at either corner, since its flow does no repair. It then simulates the routed cohard block again in ngspice with `block/spice.tcl`, from the extracted cells and the flow's parasitics, fails unless the worst path's delay is within 5 % of OpenSTA's and the power of inputs toggling one at a time within 25 %, and also prints the power of inputs that change together on each clock edge. `make block-commit` copies both reports over `reports/block.md` and `reports/block_spice.txt`.

## Sign-off and open items

`signoff/cohard.toml` includes the locked specification `signoff/cohard.limits.toml`, which holds the corners and the rows for critical charge, energy, carry lead and held outputs. Both locked files are copies of the project's shared lock and must not be edited. The pending list `signoff/pending` holds every item that is not met yet, and every cell, study and fault of the plan that is not built yet. CI prints it at the end of every run, and no release is cut while it holds a row.

The continuous integration script is `.ci/run`. It runs `make test`, builds and extracts every cell, characterises the logic cells, runs `make power-check`, `make power-check-fa`, `make carry-ratio` and the floorplan check, routes the block with `make block`, runs `signoff run` on both configurations, `make second-opinion`, `make carry-check`, `make hazard-check`, `make block-check` and `make reports`, and prints the pending list, the nodes under the critical-charge target and the time of each stage.

The planted faults of `signoff/cohard.toml` are patches in `tests/faults/`, each applied by `signoff` to a copy of the project: `drop_tap`, `source_past_bs` and `untied_tap` change the generator and must fail the floorplan check, `swap_p_ci_lvs` swaps P and CI in the layout of cohard_ao21_1 and must fail LVS, `swap_p_ci_sim` swaps them in both the schematic and the layout, which LVS accepts, and must fail the `carry_lead` row, and `landed_carry` brings back the first carry of cohard_fa_1, an AOI22 on p = A ^ B, in both views and must fail the `hazard_fa_1` row.
