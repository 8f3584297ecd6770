* cohard_fa_1 carry held high while A falls, second opinion
.include header.spice
.include cells.spice

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vb B 0 {vdd}
Vci CI 0 {vdd}

* A falls from VDD to 0 in 50 ps, starting at 200 ps
Va A 0 PULSE({vdd} 0 200p 50p 50p 10n 20n)

Xfa A B CI S CO VDD VSS cohard_fa_1
Cs S 0 4f
Cco CO 0 4f

.control
set noaskquit
save v(co) v(s) v(vdd)

* Step at 0.25 ps, a quarter of the bench's largest step, over 2.2 ns
tran 0.25p 2.2n 0 0.25p

let supply = v(vdd)[0]
meas tran co_rest find v(co) at=190p
meas tran co_min min v(co) from=0 to=2.2n
meas tran co_max max v(co) from=0 to=2.2n
meas tran co_end find v(co) at=2.2n
meas tran s_end find v(s) at=2.2n

* Take the larger excursion from VDD, below it or above it
let below = supply - co_min
let above = co_max - supply
let excursion = below
if above gt below
  let excursion = above
end
let excursion_pct = 100 * excursion / supply

echo vdd = $&supply
echo co_rest_v = $&co_rest
echo co_min_v = $&co_min
echo co_max_v = $&co_max
echo co_end_v = $&co_end
echo s_end_v = $&s_end
echo excursion_pct = $&excursion_pct
quit
.endc

.end
