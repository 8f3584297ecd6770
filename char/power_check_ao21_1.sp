* cohard_ao21_1 internal energy and leakage, second opinion
.lib @MODELS@ mos_@PROCESS@
.temp @TEMP@
.include @NETLIST@

* Level for side inputs held high
Vhigh high 0 @VDD@

* Leakage bench, its inputs set for each state by the control section
Vleak vdd_leak 0 @VDD@
Vleak_g g_leak 0 0
Vleak_p p_leak 0 0
Vleak_ci ci_leak 0 0
Xleak g_leak p_leak ci_leak co_leak vdd_leak 0 cohard_ao21_1

* Shared input, high at the start, falling and then rising. The fall comes
* first so that it starts from the DC state: after a rise of G, node x drains
* through a PMOS for many ns, and a fall that followed would find it part charged.
Vin in 0 pwl(0 @VDD@ @FALL_AT@ @VDD@ @FALL_END@ 0 @RISE_AT@ 0 @RISE_END@ @VDD@)

* Edge benches, named by G P CI with x for the input that toggles
Vs_x00 vdd_x00 0 @VDD@
Xx00 in 0 0 co_x00 vdd_x00 0 cohard_ao21_1
Cx00 co_x00 0 @LOAD@

Vs_x01 vdd_x01 0 @VDD@
Xx01 in 0 high co_x01 vdd_x01 0 cohard_ao21_1
Cx01 co_x01 0 @LOAD@

Vs_x10 vdd_x10 0 @VDD@
Xx10 in high 0 co_x10 vdd_x10 0 cohard_ao21_1
Cx10 co_x10 0 @LOAD@

Vs_0x1 vdd_0x1 0 @VDD@
X0x1 0 in high co_0x1 vdd_0x1 0 cohard_ao21_1
C0x1 co_0x1 0 @LOAD@

Vs_01x vdd_01x 0 @VDD@
X01x 0 high in co_01x vdd_01x 0 cohard_ao21_1
C01x co_01x 0 @LOAD@

.control
set noaskquit

* Leakage current of every state, one operating point each, with the
* gate current that the input drivers held high supply
foreach g 0 1
  foreach p 0 1
    foreach ci 0 1
      let level_g = $g * @VDD@
      let level_p = $p * @VDD@
      let level_ci = $ci * @VDD@
      alter vleak_g dc = $&level_g
      alter vleak_p dc = $&level_p
      alter vleak_ci dc = $&level_ci
      op
      let current = i(vleak)
      let gate = level_g * i(vleak_g) + level_p * i(vleak_p) + level_ci * i(vleak_ci)
      echo leakage state=$g$p$ci current=$&current gate=$&gate
      destroy all
    end
  end
end

* Both edges in one run at a fixed small step
tran @STEP@ @STOP@ 0 @STEP@

* Supply energy in the window of each edge and the output at the window ends
foreach bench x00 x01 x10 0x1 01x
  let power = v(vdd_$bench) * i(vs_$bench)
  meas tran fall_integral integ power from=@WINDOW_0@ to=@WINDOW_1@
  meas tran rise_integral integ power from=@WINDOW_1@ to=@WINDOW_2@
  meas tran co_start find v(co_$bench) at=@WINDOW_0@
  meas tran co_low find v(co_$bench) at=@WINDOW_1@
  meas tran co_high find v(co_$bench) at=@WINDOW_2@
  echo edges bench=$bench fall=$&fall_integral rise=$&rise_integral start=$&co_start low=$&co_low high=$&co_high
end
echo done
.endc
.end
