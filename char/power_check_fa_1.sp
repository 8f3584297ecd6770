* cohard_fa_1 S fall energy with CO lightly loaded, second opinion
.lib @MODELS@ mos_@PROCESS@
.temp @TEMP@
.include @NETLIST@

* Cell with its ports in the netlist's own order
.subckt fa_bench A B CI S CO VDD VSS
Xcell @PORTS@ cohard_fa_1
.ends

* Level for side inputs held high
Vhigh high 0 @VDD@

* Leakage bench, its A and B set for each state by the control section
Vleak vdd_leak 0 @VDD@
Vleak_a a_leak 0 @VDD@
Vleak_b b_leak 0 @VDD@
Xleak a_leak b_leak high s_leak co_leak vdd_leak 0 fa_bench

* Falling inputs, one for each input transition. The transient starts from
* the DC solution with every input high.
Vfast fast 0 pwl(0 @VDD@ @EDGE_AT@ @VDD@ @FAST_END@ 0)
Vslow slow 0 pwl(0 @VDD@ @EDGE_AT@ @VDD@ @SLOW_END@ 0)

* Edge benches, each with its own supply, S at its table load and CO at 1 fF
@BENCHES@

.control
set noaskquit

* Supply current of the first state and of both final states, CI high
foreach a 0 1
  foreach b 0 1
    let level_a = $a * @VDD@
    let level_b = $b * @VDD@
    alter vleak_a dc = $&level_a
    alter vleak_b dc = $&level_b
    op
    let current = i(vleak)
    echo leakage a=$a b=$b current=$&current
    destroy all
  end
end

* Every bench in one run, at a step small enough for the fast edge
tran @STEP@ @STOP@ 0 @STEP@

* Supply charge over the whole window and both outputs at its ends
foreach bench @NAMES@
  meas tran charge integ i(vs_$bench) from=0 to=@STOP@
  meas tran s_start find v(s_$bench) at=0
  meas tran s_end find v(s_$bench) at=@STOP@
  meas tran co_start find v(co_$bench) at=0
  meas tran co_end find v(co_$bench) at=@STOP@
  meas tran co_low min v(co_$bench) from=0 to=@STOP@
  echo bench name=$bench charge=$&charge s_start=$&s_start s_end=$&s_end co_start=$&co_start co_end=$&co_end co_low=$&co_low
end
echo done
.endc
.end
