* stand-in node, 21 fF, with 21 fF more switched on when A is high: 12.6 fC at A=0, 25.2 fC at A=1
.subckt qcrit_standin A Y VDD VSS
Rhold s VDD 1g
Cnode s VSS 21f
Sextra s extra A VSS switch
Cextra extra VSS 21f
Rextra extra VDD 1g
Ebuffer Y VSS s VSS 1
.model switch sw vt=0.6 ron=1 roff=1e12
* Off transistors, so that s and Y are device terminals as in an extracted cell
Mdrain_s s VSS VSS VSS standin_off_n
Mdrain_y Y VDD VDD VDD standin_off_p
.model standin_off_n nmos level=1 vto=5
.model standin_off_p pmos level=1 vto=-5
.ends
