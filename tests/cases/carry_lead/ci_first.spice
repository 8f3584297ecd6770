* stand-in carry cell: P reaches CO 40 ps after its input, CI 30 ps
.subckt cohard_ao21_1 G P CI CO VDD VSS
* Matched lossless lines delay each input exactly
Tg G VSS g_late VSS Z0=50 TD=10p
Rg g_late VSS 50
Tp P VSS p_late VSS Z0=50 TD=40p
Rp p_late VSS 50
Tci CI VSS ci_late VSS Z0=50 TD=30p
Rci ci_late VSS 50
Bco CO VSS V = max(v(g_late, VSS), min(v(p_late, VSS), v(ci_late, VSS)))
.ends
