* stand-in node, 160 fF; Y sits 0.3 V above s, so 128 fC moves s past 0.6 V but not Y
.subckt qcrit_standin A Y VDD VSS
Rhold s VDD 1g
Cnode s VSS 160f
Vshift shifted VSS 0.3
Ebuffer Y shifted s VSS 1
* Off transistors, so that s and Y are device terminals as in an extracted cell
Mdrain_s s VSS VSS VSS standin_off_n
Mdrain_y Y VDD VDD VDD standin_off_p
.model standin_off_n nmos level=1 vto=5
.model standin_off_p pmos level=1 vto=-5
.ends
