* stand-in output Y held low with 17 fF, 21 fF with the load, so it flips at 12.6 fC; s only moves
.subckt qcrit_standin A Y VDD VSS
Rhold Y VSS 1g
Cnode Y VSS 17f
Rinner s VDD 1g
Cinner s VSS 20f
* Off transistors, so that s and Y are device terminals as in an extracted cell
Mdrain_s s VSS VSS VSS standin_off_n
Mdrain_y Y VDD VDD VDD standin_off_p
.model standin_off_n nmos level=1 vto=5
.model standin_off_p pmos level=1 vto=-5
.ends
