# adder4 block

The adder4 block is a 4-bit ripple-carry adder (inputs a, b and ci, outputs s and co) that OpenROAD-flow-scripts places and routes twice on the IHP SG13G2 kit. The cohard block is the structural netlist block/adder4/adder4.v in cohard cells, on a copy of the kit's platform with the cohard views (build/block/platform), and is made with `make block`. Buffer insertion and timing repair are left out of its flow, because the library has no buffer cell. The kit block is block/adder4/adder4_behavioural.v, synthesized by the flow into the kit's sg13g2_stdcell cells on the kit's own platform, and is made with `make block-kit`. Both blocks use the constraints of block/adder4/adder4.sdc, a core utilization target of 45 % and no port buffers.

## Figures

| Figure | cohard | kit | cohard/kit |
|---|---|---|---|
| Core area (um²) | 1184.6016 | 364.6944 | 3.25 |
| Core utilization by logic cells (%) | 57.5 | 66.7 | n/a |
| Logic cells | 10 | 21 | 0.48 |
| Logic cell area (um²) | 681.4080 | 243.1296 | 2.8 |
| Tap and end cells | 11 | 0 | n/a |
| Filler and decap cells | 181 | 20 | n/a |
| Worst path delay at typ_1p20V_25C (ns) | 0.6522 | 0.5428 | 1.20 |
| Worst path at typ_1p20V_25C | b[0] rise to s[3] rise | ci fall to s[3] rise | n/a |
| Slack at typ_1p20V_25C against the 2 ns clock (ns) | 1.3478 | 1.4572 | n/a |
| Worst path delay at slow_1p08V_125C (ns) | 1.0276 | 0.8226 | 1.25 |
| Worst path at slow_1p08V_125C | b[0] rise to s[3] rise | ci fall to s[3] rise | n/a |
| Slack at slow_1p08V_125C against the 2 ns clock (ns) | 0.9724 | 1.1774 | n/a |
| Max slew violations at typ_1p20V_25C | 0 | 0 | n/a |
| Max slew violations at slow_1p08V_125C | 0 | 0 | n/a |
| Max capacitance violations at typ_1p20V_25C | 0 | 0 | n/a |
| Max capacitance violations at slow_1p08V_125C | 0 | 0 | n/a |
| Max fanout violations at typ_1p20V_25C | no limit | 0 | n/a |
| Max fanout violations at slow_1p08V_125C | no limit | 0 | n/a |
| Internal power at typ_1p20V_25C (uW) | 136.375 | 52.627 | 2.59 |
| Switching power at typ_1p20V_25C (uW) | 109.146 | 106.106 | 1.03 |
| Leakage power at typ_1p20V_25C (uW) | 0.005 | 0.008 | 0.54 |
| Total power at typ_1p20V_25C (uW) | 245.526 | 158.742 | 1.55 |
| Standard-cell pins without an access point (#stdCellPinNoAp of #stdCellPinCnt) | 0 of 35 | 0 of 69 | n/a |

Areas come from the final ODB, and the logic cell area is the sum of the logic cells' LEF footprints. The flow sizes the core from the synthesized cell area and the 45 % target, then rounds it down to whole rows of each library's height, so the two cores end at different utilizations. The logic cell area compares the libraries' density, and the core area includes the rounding. The dies differ by their margins (2 um for cohard, the kit platform's 17.5 um) and are not compared. Tap and end cells and fillers are counted apart from the logic cells, and the kit's decap cells count as fillers. Timing comes from OpenSTA inside OpenROAD on 6_final.odb with 6_final.sdc, each block's own Liberty at the corner named, and the flow's 6_final.spef. The flow extracts the parasitics once, so both corners use the same SPEF. With input and output delays of 0, the data arrival time at the end of the worst path is the path delay. No limit means that STA found no limit to check against in the Liberty or the SDC. The kit block's Liberty is the flow platform's copy, because its flow was run with it: typ_1p20V_25C (revision 0.1.3) differs from the kit's own copy in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib (revision 0.1.4), and slow_1p08V_125C (revision 0.1.3) differs from the kit's own copy in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib (revision 0.1.4).

Power is given at 1.2 V and typ_1p20V_25C only. Every input port toggles with an activity of 0.5 per 2 ns clock period, that is 0.25 transitions per ns, with a duty of 0.5, and OpenSTA propagates the activity through the cell functions. The propagation takes the inputs as independent, so the transition density at an XOR output is the sum of its inputs' densities. The figure is therefore the power of inputs that toggle one at a time, and it overstates the power of inputs that change together on one clock edge. The second simulation in ngspice (`make block-check`, committed as reports/block_spice.txt) measures the cohard block both ways. Switching power counts the nets that cell outputs drive, which include the output loads of the SDC, but not the nets that the input ports drive, because OpenSTA books switching power on the driving cell and an input port has none. Leakage includes every cell with a Liberty leakage figure, fillers and decap cells too, and OpenSTA files the kit's decap cells under its clock group because they have no output. The total here is the sum over all groups.

## Worst paths at typ_1p20V_25C

The worst path of the cohard block runs from b[0] to s[3].

| Pin | Edge | Arrival (ns) |
|---|---|---|
| b[0] | rise | 0.0000 |
| bit0/B | rise | 0.0012 |
| bit0/CO | rise | 0.1790 |
| bit1/CI | rise | 0.1799 |
| bit1/CO | rise | 0.3359 |
| bit2/CI | rise | 0.3387 |
| bit2/CO | rise | 0.4936 |
| sum3/B | rise | 0.4951 |
| sum3/Y | rise | 0.6511 |
| s[3] | rise | 0.6522 |

The worst path of the kit block runs from ci to s[3].

| Pin | Edge | Arrival (ns) |
|---|---|---|
| ci | fall | 0.0000 |
| _19_/A2 | fall | 0.0004 |
| _19_/Y | rise | 0.1065 |
| _20_/C | rise | 0.1068 |
| _20_/Y | fall | 0.1571 |
| _24_/A1 | fall | 0.1579 |
| _24_/Y | rise | 0.2952 |
| _28_/A | rise | 0.2960 |
| _28_/Y | rise | 0.5415 |
| s[3] | rise | 0.5428 |

## Not compared

The report compares setup timing only, and no hold or minimum-delay paths. The slow corner uses the parasitics of the one extraction, and no fast corner is run. Power is vectorless, at the typical corner only, and leaves out the input ports' nets. The two netlists differ in structure (a hand-mapped ripple of full adders against the flow's synthesis), so the ratios compare the two libraries together with their netlists. The cohard block's DRC and LVS are checked by the routed check of `signoff run`, the kit block's are not checked, and neither block's antennas or IR drop are checked here. The report does not measure the guard rings' effect on single-event upsets.

## How the figures were made

This report is written by block/report.tcl (`make block-report`). The figures come from commit 2e6f9a8, with no uncommitted changes in block/, lib/, lef/, cells/, layout/, with OpenROAD 26Q2. The blocks were made with `make block` and `make block-kit`, and the figures with these commands, whose outputs and figures files are kept in build/block/figures:

    BLOCK_LIBERTY=lib/cohard_typ_1p20V_25C.lib BLOCK_ODB=build/block/cohard/results/ihp-sg13g2/adder4/base/6_final.odb BLOCK_SPEF=build/block/cohard/results/ihp-sg13g2/adder4/base/6_final.spef BLOCK_SDC=build/block/cohard/results/ihp-sg13g2/adder4/base/6_final.sdc BLOCK_POWER=1 openroad -no_init -no_splash -exit block/figures.tcl
    BLOCK_LIBERTY=lib/cohard_slow_1p08V_125C.lib BLOCK_ODB=build/block/cohard/results/ihp-sg13g2/adder4/base/6_final.odb BLOCK_SPEF=build/block/cohard/results/ihp-sg13g2/adder4/base/6_final.spef BLOCK_SDC=build/block/cohard/results/ihp-sg13g2/adder4/base/6_final.sdc BLOCK_POWER=0 openroad -no_init -no_splash -exit block/figures.tcl
    BLOCK_LIBERTY=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib BLOCK_ODB=build/block/kit/results/ihp-sg13g2/adder4/base/6_final.odb BLOCK_SPEF=build/block/kit/results/ihp-sg13g2/adder4/base/6_final.spef BLOCK_SDC=build/block/kit/results/ihp-sg13g2/adder4/base/6_final.sdc BLOCK_POWER=1 openroad -no_init -no_splash -exit block/figures.tcl
    BLOCK_LIBERTY=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib BLOCK_ODB=build/block/kit/results/ihp-sg13g2/adder4/base/6_final.odb BLOCK_SPEF=build/block/kit/results/ihp-sg13g2/adder4/base/6_final.spef BLOCK_SDC=build/block/kit/results/ihp-sg13g2/adder4/base/6_final.sdc BLOCK_POWER=0 openroad -no_init -no_splash -exit block/figures.tcl
    tclsh block/report.tcl build/reports/block.md
