cohard_tap_1 supply current and capacitance from VDD to VSS

* Feed through a stated source resistance, so a short reads about vdd / 1 kOhm
.param rsource=1k
Vsupply supply 0 dc {vdd} ac 1
Rsource supply vdd_cell {rsource}
Vground vss_cell 0 0
xdut vdd_cell vss_cell cohard_tap_1

.control
* DC current into VSS, in nA
op
let idd_na = i(vground) * 1e9
echo "idd = $&idd_na"

* Capacitance at 1 MHz, in fF
ac lin 1 1meg 1meg
let cap_ff = mag(i(vground)) / (2 * pi * 1e6) * 1e15
echo "cap = $&cap_ff"
.endc

.end
