* stand-in that calls a subcircuit nobody defines
.subckt qcrit_standin A Y VDD VSS
Rhold s VDD 1g
Cnode s VSS 20f
Ebuffer Y VSS s VSS 1
Xmissing s VSS nosuchcell
* Off transistors, so that s and Y are device terminals as in an extracted cell
Mdrain_s s VSS VSS VSS standin_off_n
Mdrain_y Y VDD VDD VDD standin_off_p
.model standin_off_n nmos level=1 vto=5
.model standin_off_p pmos level=1 vto=-5
.ends
