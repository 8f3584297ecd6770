* cohard_inv_1 drain strikes, second opinion
.include header.spice
.include cells.spice

Vdd VDD 0 {vdd}
Vss VSS 0 0
Va A 0 0
Xinv A Y VDD VSS cohard_inv_1
Cload Y 0 4f

* Strike sources, both idle until the sweep sets one of them
Inmos Y VSS EXP(0 0 20p 5p 20p 50p)
Ipmos VDD Y EXP(0 0 20p 5p 20p 50p)

.control
set noaskquit
save v(y) v(vdd) @inmos[current] @ipmos[current]

* Set the sweep
* The 600 ps window leaves under 0.01 percent of the 50 ps tail outside the integral.
set step_fc = 0.5
set steps = 256
set stop_time = 600p

* Read the supply
op
let supply_now = v(vdd)
set supply = "$&supply_now"
echo vdd = $supply
destroy all

* Sweep the NMOS-drain strike at A = 0, then the PMOS-drain strike at A = 1
foreach side 1 2
  if $side eq 1
    set strike = nmos
    alter va dc = 0
  else
    set strike = pmos
    alter va dc = $supply
  end

  set k = 0
  set flipped = 0
  while $k lt $steps
    let next = $k + 1
    set k = "$&next"
    let set_now = $k * $step_fc
    * Charge of the double exponential is I0 x (50 ps - 5 ps)
    let peak = set_now * 1e-15 / 45p
    alter i{$strike} exp = [ 0 $&peak 20p 5p 20p 50p ]
    tran 0.1p $stop_time 0 0.5p

    let rest = v(y)[0]
    let half = v(vdd)[0] / 2
    if $side eq 1
      meas tran extreme min v(y) from=0 to=$stop_time
      meas tran charge integ @inmos[current] from=0 to=$stop_time
      let swing = rest - extreme
      let flip_now = extreme lt half
    else
      meas tran extreme max v(y) from=0 to=$stop_time
      meas tran charge integ @ipmos[current] from=0 to=$stop_time
      let swing = extreme - rest
      let flip_now = extreme gt half
    end
    let charge_now = charge * 1e15
    * Count Y as moved only past a tenth of the supply, so a reversed source shows as 0.
    let moved_now = swing gt 0.1 * v(vdd)[0]

    set flipped = "$&flip_now"
    set set_fc = "$&set_now"
    set charge_fc = "$&charge_now"
    set moved = "$&moved_now"
    set rest_v = "$&rest"
    set extreme_v = "$&extreme"
    destroy all
    if $flipped eq 1
      break
    end
  end

  * Report the last charge of the sweep
  echo {$strike}_steps = $k
  echo {$strike}_flipped = $flipped
  echo {$strike}_fc = $set_fc
  echo {$strike}_set_fc = $set_fc
  echo {$strike}_charge_fc = $charge_fc
  echo {$strike}_rest_v = $rest_v
  echo {$strike}_extreme_v = $extreme_v
  echo {$strike}_moved = $moved

  alter i{$strike} exp = [ 0 0 20p 5p 20p 50p ]
end
quit
.endc

.end
