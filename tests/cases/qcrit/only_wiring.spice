* stand-in where the drain net s touches only a wiring capacitor and Y a transistor
.subckt qcrit_standin A Y VDD VSS
Rhold Y VDD 1g
Cnode Y VSS 20f
Cw0 s VSS 1f
Mdrain_y Y VDD VDD VDD standin_off_p
.model standin_off_p pmos level=1 vto=-5
.ends
