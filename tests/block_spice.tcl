# Block second-opinion tests

source [file join $root block spice.tcl]
set spice_cases [file join $cases block_spice]
set spice_cells [file join $spice_cases cells]

# Copy a case netlist, SPEF and SDC into a results folder under the flow's names
proc spice_results {name netlist spef sdc} {
    global scratch spice_cases
    set folder [file join $scratch block_spice_$name]
    file mkdir $folder
    foreach {source target} [list $netlist 6_final.v $spef 6_final.spef $sdc 6_final.sdc] {
        file copy -force [file join $spice_cases $source] [file join $folder $target]
    }
    return $folder
}

# Write a variant of a case file with some text replaced
proc spice_variant {case name map} {
    global scratch spice_cases
    set folder [file join $scratch block_spice_variants]
    file mkdir $folder
    set path [file join $folder $name]
    set text [read_text [file join $spice_cases $case]]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the map changes nothing in $case"
    }
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $path
}

proc spice_ok {check} {
    return [lindex $check 0]
}

proc spice_near {actual expected tolerance what} {
    if {abs($actual - $expected) > $tolerance * abs($expected)} {
        error "$what: got $actual, expected $expected within [expr {$tolerance * 100}] %"
    }
}

setup "read the tiny case" {
    set tiny [cohard::block_spice::read_netlist [file join $spice_cases tiny.v]]
    set tiny_spef [cohard::block_spice::read_spef [file join $spice_cases tiny.spef.txt]]
    set tiny_ports {}
    foreach cell {cohard_inv_1 cohard_xor2_1} {
        dict set tiny_ports $cell [cohard::block_spice::subckt_ports [file join $spice_cells $cell.spice] $cell]
    }
}

# Figures

test "block spice: the figures file gives the path's pins, edges and arrivals" {
    set figures [cohard::block_spice::read_figures [file join $spice_cases tiny.figures]]
    check_equal [dict get $figures pins] {{a rise} {first/A rise} {first/Y fall} {last/A fall} {last/Y fall} {y fall}} pins
    check_equal [dict get $figures delay_ns] 0.2 delay_ns
    check_equal [llength [dict get $figures path_arrivals_ns]] 6 arrivals
}

test "block spice: a missing figures file fails naming it" {
    set path [file join $spice_cases no_such.figures]
    check_error {cohard::block_spice::read_figures $path} [list "figures file $path is missing"]
}

test "block spice: a figures file without power_total_w fails naming it" {
    check_error {cohard::block_spice::read_figures [file join $spice_cases tiny_no_power.figures]} \
        {"has no power_total_w"}
}

test "block spice: a name without a value fails at its line" {
    set path [file join $spice_cases tiny_garbled.figures]
    check_error {cohard::block_spice::read_figures $path} [list "$path:1: 'delay_ns' is not a name and a value"]
}

test "block spice: an edge that is neither rise nor fall fails" {
    set path [spice_variant tiny.figures edge_up.figures {"to_edge fall" "to_edge up"}]
    check_error {cohard::block_spice::read_figures $path} {"to_edge is 'up', neither rise nor fall"}
}

test "block spice: path_pins that end at another edge than to_edge fail" {
    set path [spice_variant tiny.figures end_rise.figures {"to_edge fall" "to_edge rise"}]
    check_error {cohard::block_spice::read_figures $path} {"path_pins ends with y:fall, but path_to and to_edge give y:rise"}
}

test "block spice: a delay that is not a number fails" {
    set path [spice_variant tiny.figures delay_text.figures {"delay_ns 0.2" "delay_ns 0.2ns"}]
    check_error {cohard::block_spice::read_figures $path} {"delay_ns is '0.2ns', not a positive number"}
}

test "block spice: five arrivals for six pins fail" {
    set path [spice_variant tiny.figures five_arrivals.figures {" 0.2000\n" "\n"}]
    check_error {cohard::block_spice::read_figures $path} {"path_arrivals_ns holds 5 values for 6 pins"}
}

# Constraints and thresholds

test "block spice: the SDC gives the period, every input's transition and every output's load" {
    set sdc [cohard::block_spice::read_sdc [file join $spice_cases tiny.sdc]]
    check_equal [dict get $sdc period] 2.0000 period
    check_equal [dict get $sdc transitions] {a 0.0966 b 0.0966 c 0.0966} transitions
    check_equal [dict get $sdc loads] {y 0.0234 z 0.0234} loads
}

test "block spice: a set_load without its value fails at its line" {
    set path [file join $spice_cases tiny_garbled.sdc]
    check_error {cohard::block_spice::read_sdc $path} [list "$path:9: unreadable set_load"]
}

test "block spice: the Liberty's 20-80 % thresholds turn 0.0966 ns into a 0.161 ns ramp" {
    set thresholds [cohard::block_spice::read_thresholds [file join $spice_cases thresholds.lib]]
    spice_near [cohard::block_spice::ramp $thresholds 0.0966 rise] 0.161 1e-9 "rise ramp"
    spice_near [cohard::block_spice::ramp $thresholds 0.0966 fall] 0.161 1e-9 "fall ramp"
}

test "block spice: 10-90 % thresholds and a derate of 0.5 change the ramp as Liberty defines them" {
    set thresholds {slew_lower_threshold_pct_rise 10 slew_upper_threshold_pct_rise 90 slew_derate_from_library 0.5}
    spice_near [cohard::block_spice::ramp $thresholds 0.0966 rise] [expr {0.0966 * 0.5 / 0.8}] 1e-9 ramp
}

test "block spice: a Liberty without slew_upper_threshold_pct_fall fails naming it" {
    check_error {cohard::block_spice::read_thresholds [file join $spice_cases thresholds_missing.lib]} \
        {"has no slew_upper_threshold_pct_fall"}
}

# Netlist

test "block spice: the netlist reader keeps three logic instances and counts one tap and two fills" {
    check_equal [dict get $tiny module] tiny module
    check_equal [dict get $tiny inputs] {a b c} inputs
    check_equal [dict get $tiny outputs] {y z} outputs
    check_equal [lsort [dict keys [dict get $tiny instances]]] {first last other} instances
    check_equal [dict get $tiny instances last] {cell cohard_xor2_1 pins {A n1 B b Y y}} last
    check_equal [dict get $tiny left_out] {cohard_tap_1 1 cohard_fill_1 2} "left out"
}

test "block spice: a bus declaration gives its bits from the first index to the last" {
    check_equal [cohard::block_spice::declared_bits {[3:0]} {a}] {{a[3]} {a[2]} {a[1]} {a[0]}} "3:0"
    check_equal [cohard::block_spice::declared_bits {[0:1]} {b c}] {{b[0]} {b[1]} {c[0]} {c[1]}} "0:1"
}

test "block spice: a missing netlist fails naming it" {
    set path [file join $spice_cases no_such.v]
    check_error {cohard::block_spice::read_netlist $path} [list "netlist $path is missing"]
}

test "block spice: a cell from another library fails naming the instance" {
    check_error {cohard::block_spice::read_netlist [file join $spice_cases tiny_unknown_cell.v]} \
        {"instance other is a sg13g2_inv_1, which is no cohard logic cell"}
}

test "block spice: a statement the reader does not know fails" {
    check_error {cohard::block_spice::read_netlist [file join $spice_cases tiny_garbled.v]} \
        {"unparsed statement 'always @(posedge a) n1 <= b'"}
}

test "block spice: a pin tied to a constant fails" {
    check_error {cohard::block_spice::read_netlist [file join $spice_cases tiny_tied.v]} \
        {"instance last pin B is tied to the constant 1'b0"}
}

test "block spice: a tap instance with a connection fails" {
    set path [spice_variant tiny.v tap_with_pin.v {"cohard_tap_1 TAP_1 ()" "cohard_tap_1 TAP_1 (.A(a))"}]
    check_error {cohard::block_spice::read_netlist $path} {"cohard_tap_1 instance TAP_1 connects A"}
}

test "block spice: a connection without its comma fails" {
    set path [spice_variant tiny.v no_comma.v {".A(a),\n    .Y(n1)" ".A(a)\n    .Y(n1)"}]
    check_error {cohard::block_spice::read_netlist $path} {"instance first: no comma before '.Y(n1)'"}
}

# Parasitics

test "block spice: the SPEF reader gives n1's total, capacitors and resistors in F and ohm" {
    set n1 [dict get $tiny_spef n1]
    spice_near [dict get $n1 total] 1.2e-15 1e-9 total
    check_equal [llength [dict get $n1 caps]] 4 capacitors
    check_equal [lmap resistor [dict get $n1 resistors] {lrange $resistor 0 1}] \
        {{{{inner first Y} {inner n1 2}} 40.0} {{{inner n1 2} {inner last A}} 41.0}} resistors
    check_equal [dict get $n1 conn] {{pin first:Y} {pin last:A}} connections
}

test "block spice: a missing SPEF fails naming it" {
    set path [file join $spice_cases no_such.spef.txt]
    check_error {cohard::block_spice::read_spef $path} [list "SPEF $path is missing"]
}

test "block spice: a capacitor line without its value fails at its line" {
    set path [file join $spice_cases tiny_garbled.spef.txt]
    check_error {cohard::block_spice::read_spef $path} [list "$path:[line_of $path {3 *1:3}]: unparsed capacitor '3 *1:3'"]
}

test "block spice: a net whose capacitors do not add up to its total fails" {
    set path [file join $spice_cases tiny_total.spef.txt]
    check_error {cohard::block_spice::read_spef $path} \
        [list "$path:66: the capacitors of net n1 add up to 1.2e-15 F, but its total is 2.4e-15 F"]
}

test "block spice: a reduced net fails" {
    set path [spice_variant tiny.spef.txt reduced.spef.txt {"*D_NET *2 " "*R_NET *2 "}]
    check_error {cohard::block_spice::read_spef $path} {"reduced net '*R_NET *2 0.0006' is not supported"}
}

test "block spice: a name that the name map lacks fails" {
    set path [spice_variant tiny.spef.txt unmapped.spef.txt {"*I *8:B I" "*I *18:B I"}]
    check_error {cohard::block_spice::read_spef $path} {"SPEF name *18 is not in the name map"}
}

# Block subcircuit

test "block spice: the block places every cell on its pin nodes in the subcircuit's port order" {
    set lines [cohard::block_spice::block_subckt $tiny $tiny_spef $tiny_ports]
    check_equal [lindex $lines 0] ".subckt tiny_routed a b c y z vdd vss" "first line"
    check_equal [lindex $lines end] ".ends tiny_routed" "last line"
    foreach line {"Xfirst p_first_A p_first_Y vdd vss cohard_inv_1"
            "Xlast p_last_A p_last_B p_last_Y vdd vss cohard_xor2_1"
            "R_n1_1 p_first_Y w_n1_2 40" "R_n1_2 w_n1_2 p_last_A 41"
            "C_y_4 w_y_2 vss 2e-16" "C_z_4 w_z_2 vss 2e-16"} {
        if {$line ni $lines} {
            error "no line '$line' in\n[join $lines \n]"
        }
    }
    check_equal [llength [lsearch -all -glob $lines C_*]] 18 "capacitors other than the zero ones"
}

test "block spice: a net whose resistors leave a pin apart fails" {
    set spef [cohard::block_spice::read_spef [file join $spice_cases tiny_open.spef.txt]]
    check_error {cohard::block_spice::block_subckt $tiny $spef $tiny_ports} \
        {"net n1: the SPEF resistors leave its pins in 2 separate parts"}
}

test "block spice: a net with no parasitics fails" {
    set spef [cohard::block_spice::read_spef [file join $spice_cases tiny_no_z.spef.txt]]
    check_error {cohard::block_spice::block_subckt $tiny $spef $tiny_ports} \
        {"net z of the netlist has no parasitics in the SPEF"}
}

test "block spice: a SPEF that joins another pin than the netlist fails" {
    set path [spice_variant tiny.spef.txt moved_pin.spef.txt {"*I *9:A I" "*I *9:B I" "*9:A 0.0003" "*9:B 0.0003" "c *9:A 30" "c *9:B 30"}]
    set spef [cohard::block_spice::read_spef $path]
    check_error {cohard::block_spice::block_subckt $tiny $spef $tiny_ports} \
        {"net c joins c, other:A in the netlist but c, other:B in the SPEF"}
}

test "block spice: a pin that the subcircuit lacks fails" {
    set ports [dict replace $tiny_ports cohard_xor2_1 {A Y VDD VSS}]
    check_error {cohard::block_spice::block_subckt $tiny $tiny_spef $ports} \
        {"instance last connects pin B, which the subcircuit cohard_xor2_1 lacks"}
}

test "block spice: an input that the instance leaves open fails" {
    set netlist [cohard::block_spice::read_netlist [spice_variant tiny.v open_input.v {"    .B(b),\n" ""}]]
    check_error {cohard::block_spice::block_subckt $netlist $tiny_spef $tiny_ports} \
        {"instance last leaves input B of cohard_xor2_1 unconnected"}
}

test "block spice: a cell with no extracted netlist stops the check" {
    set results [spice_results no_cell tiny.v tiny.spef.txt tiny.sdc]
    set cells [file join $scratch block_spice_inv_only]
    file mkdir $cells
    file copy -force [file join $spice_cells cohard_inv_1.spice] $cells
    check_error {cohard::block_spice::main [file join $spice_cases tiny.figures] $results $cells \
        [file join $spice_cases thresholds.lib] [file join $scratch block_spice_no_cell_run] \
        [file join $scratch block_spice_no_cell.txt]} \
        [list "cohard_xor2_1 has no extracted netlist [file join $cells cohard_xor2_1.spice]"]
}

# Vectors

test "block spice: the cell functions give the tiny block's outputs" {
    set values [cohard::block_spice::evaluate $tiny {a 1 b 1 c 0}]
    check_equal [list [dict get $values n1] [dict get $values y] [dict get $values z]] {0 1 1} "n1 y z"
    set values [cohard::block_spice::evaluate $tiny {a 0 b 1 c 1}]
    check_equal [list [dict get $values n1] [dict get $values y] [dict get $values z]] {1 0 0} "n1 y z"
}

# a rises and y falls only with b low, so vectors 0 and 4 (c high) qualify
test "block spice: two vectors move the path, the lowest number first" {
    set pins {{a rise} {first/A rise} {first/Y fall} {last/A fall} {last/Y fall} {y fall}}
    set vectors [cohard::block_spice::qualifying_vectors $tiny $pins]
    check_equal [lmap vector $vectors {lindex $vector 0}] {0 4} numbers
    check_equal [lindex $vectors 1 1] {a 0 b 0 c 1} before
    check_equal [lindex $vectors 1 2] {a 1 b 0 c 1} after
}

test "block spice: the slowest vector is chosen in both orders, the lowest number among equals" {
    check_equal [cohard::block_spice::slowest {{0 0.5} {4 0.6}}] {4 0.6} "0 then 4"
    check_equal [cohard::block_spice::slowest {{4 0.6} {0 0.5}}] {4 0.6} "4 then 0"
    check_equal [cohard::block_spice::slowest {{4 0.6} {0 0.6}}] {0 0.6} "equal, 4 then 0"
    check_equal [cohard::block_spice::slowest {{0 0.6} {4 0.6}}] {0 0.6} "equal, 0 then 4"
}

test "block spice: a swapped end edge leaves no vector, and the check fails" {
    set pins {{a rise} {first/A rise} {first/Y fall} {last/A fall} {last/Y fall} {y rise}}
    check_error {cohard::block_spice::qualifying_vectors $tiny $pins} {"no input vector moves every pin of the path"}
}

test "block spice: a path from c to y has no vector" {
    set pins {{c rise} {y fall}}
    check_error {cohard::block_spice::qualifying_vectors $tiny $pins} {"no input vector moves every pin of the path c:rise y:fall"}
}

test "block spice: a path pin on no instance fails" {
    check_error {cohard::block_spice::qualifying_vectors $tiny {{a rise} {middle/A rise}}} \
        {"path pin middle/A is neither a port nor a connected pin of an instance"}
}

# Sequences

test "block spice: the synchronous sequence repeats with its seed and toggles about half the chances" {
    set inputs {a b c d e f g h i}
    set first [cohard::block_spice::random_sequence $inputs 64 1 0.5]
    check_equal [cohard::block_spice::random_sequence $inputs 64 1 0.5] $first "same seed"
    if {[cohard::block_spice::random_sequence $inputs 64 2 0.5] eq $first} {
        error "seeds 1 and 2 give the same sequence"
    }
    check_equal [llength $first] 65 vectors
    set share [expr {[cohard::block_spice::toggle_count $first] / 576.0}]
    if {$share < 0.4 || $share > 0.6} {
        error "[format %.3f $share] of the chances toggle"
    }
}

test "block spice: the isolated sequence toggles each input alone, once a round" {
    set inputs {a b c}
    set sequence [cohard::block_spice::isolated_sequence $inputs 4 1]
    check_equal [llength $sequence] [expr {1 + 4 * 3 + 3}] entries
    set counts {}
    foreach previous [lrange $sequence 0 end-1] next [lrange $sequence 1 end] {
        lassign $next vector label
        if {$label eq "reset"} {
            continue
        }
        set moved [lmap input $inputs {
            if {[dict get [lindex $previous 0] $input] == [dict get $vector $input]} continue
            set input
        }]
        check_equal $moved [list $label] "inputs that moved"
        dict incr counts $label
    }
    check_equal [lsort -stride 2 $counts] {a 4 b 4 c 4} "toggles of each input"
}

# Comparisons

test "block spice: delay 4.9 % off passes and 5.1 % off fails, above and below" {
    set verdicts [lmap sta {1.049 1.051 0.951 0.949} {spice_ok [cohard::block_spice::check_delay $sta 1.0]}]
    check_equal $verdicts {1 0 1 0} verdicts
}

test "block spice: a delay off by a factor of 2 either way fails" {
    set verdicts [lmap sta {2.0 0.5} {spice_ok [cohard::block_spice::check_delay $sta 1.0]}]
    check_equal $verdicts {0 0} verdicts
}

test "block spice: power 24.9 % off passes and 25.1 % off fails, above and below" {
    set verdicts [lmap sta {1.249e-4 1.251e-4 0.751e-4 0.749e-4} {spice_ok [cohard::block_spice::check_power $sta 1e-4]}]
    check_equal $verdicts {1 0 1 0} verdicts
}

test "block spice: a power off by a factor of 2 either way fails" {
    set verdicts [lmap sta {2e-4 0.5e-4} {spice_ok [cohard::block_spice::check_power $sta 1e-4]}]
    check_equal $verdicts {0 0} verdicts
}

test "block spice: a check line holds both values, their ratio and the verdict" {
    check_equal [lindex [cohard::block_spice::check_delay 0.8588 0.8690] 1] \
        "delay: STA 0.8588 ns, ngspice 0.8690 ns, ratio 0.9883, within 5 %: pass" line
}

test "block spice: a rise from rail to rail passes as a rise and fails as a fall" {
    check_equal [spice_ok [cohard::block_spice::check_edge end rise 0.01 1.19]] 1 rise
    check_equal [spice_ok [cohard::block_spice::check_edge end fall 0.01 1.19]] 0 fall
    check_equal [spice_ok [cohard::block_spice::check_edge end fall 1.19 0.01]] 1 "falling fall"
}

test "block spice: an end 0.121 V above VSS before its rise fails, 0.119 V passes" {
    check_equal [spice_ok [cohard::block_spice::check_edge end rise 0.121 1.19]] 0 "0.121 V"
    check_equal [spice_ok [cohard::block_spice::check_edge end rise 0.119 1.19]] 1 "0.119 V"
}

# Deck output

test "block spice: a measurement that ngspice left empty fails naming it" {
    check_error {cohard::block_spice::output_fields "crossings vector=0 t0=2.8e-10 t1=\n" crossings vector {t0 t1} "delay deck"} \
        {"delay deck: no measurement t1 in 'crossings vector=0 t0=2.8e-10 t1='"}
}

test "block spice: two lines for one vector fail" {
    check_error {cohard::block_spice::output_fields "levels vector=4 b0=0\nlevels vector=4 b0=1.2\n" levels vector {b0} "delay deck"} \
        {"delay deck: two levels lines for vector 4"}
}

test "block spice: an end that crosses before the start fails" {
    set run [dict create vectors [list [list 0 {a 0 b 0 c 0} {a 1 b 0 c 0}]]]
    set figures [dict create delay_ns 0.2 pins {{a rise} {y fall}}]
    set text "crossings vector=0 t0=3e-10 t1=2e-10\nlevels vector=0 b0=1.2 a0=0 b1=1.2 a1=1.2\n"
    check_error {cohard::block_spice::judge_delay $tiny $figures $run $text} \
        {"delay deck: in vector 0 the end crosses 0.1000 ns before the start"}
}

test "block spice: an output away from its logic level fails the logic check" {
    set run [dict create vectors [list [list 0 {a 0 b 0 c 0} {a 1 b 0 c 0}]]]
    set figures [dict create delay_ns 0.2 pins {{a rise} {y fall}}]
    set text "crossings vector=0 t0=3e-10 t1=5e-10\nlevels vector=0 b0=1.2 a0=0 b1=1.2 a1=0.6\n"
    lassign [cohard::block_spice::judge_delay $tiny $figures $run $text] checks
    check_equal [lmap check $checks {spice_ok $check}] {1 0 1} "edge, logic and delay verdicts"
    check_equal [lindex $checks 1 1] "logic: z in vector 0 is 1.200 V then 0.600 V, the functions give 1 then 1: FAIL" line
}

test "block spice: a power deck output without a cycle's window fails" {
    set synchronous [cohard::block_spice::random_sequence {a} 2 1 0.5]
    set isolated [cohard::block_spice::isolated_sequence {a} 2 1]
    set text "window name=all charge=-1e-13 source=1e-15\n"
    check_error {cohard::block_spice::power_figures {a} $synchronous $isolated 2.0 $text "window name=quiet charge=-1e-21 source=0\n"} \
        {"isolated power deck: no window c1"}
}

# Made-up charges: 1 pC a cycle for the synchronous deck is 600 uW, and
# 0.1 pC a toggle at 0.25 toggles a ns is 30 uW
test "block spice: power follows from the charges of each window" {
    set saved $cohard::block_spice::rounds
    set cohard::block_spice::rounds 2
    set synchronous [cohard::block_spice::random_sequence {a} 2 1 0.5]
    set isolated [cohard::block_spice::isolated_sequence {a} 2 1]
    try {
        set power [cohard::block_spice::power_figures {a} $synchronous $isolated 2.0 \
            "window name=all charge=-2e-12 source=4e-15\n" \
            "window name=quiet charge=0 source=0\nwindow name=c1 charge=-1e-13 source=0\nwindow name=c3 charge=-1e-13 source=0\n"]
    } finally {
        set cohard::block_spice::rounds $saved
    }
    spice_near [dict get $power synchronous] 600e-6 1e-9 synchronous
    spice_near [dict get $power isolated] 30e-6 1e-9 isolated
    spice_near [dict get $power source] 1e-6 1e-9 source
}

# Stand-in ngspice runs

foreach {fake reason} {
    fake_status {"exited with status 3"}
    fake_error {"ngspice reported an error on one.sp: Error: measure  t_0_5  when(WHEN) : out of interval"}
    fake_unfinished {"the output of one.sp ends before its closing line"}
} {
    test "block spice: $fake stops the run with [lindex $reason 0]" [list apply {{fake reason} {
        global env spice_cases scratch
        set folder [file join $scratch block_spice_$fake]
        file mkdir $folder
        set saved $env(PATH)
        set env(PATH) "[file join $spice_cases $fake]:$saved"
        try {
            check_error {cohard::block_spice::run_decks $folder {one.sp}} $reason
        } finally {
            set env(PATH) $saved
            unset -nocomplain ::auto_execs(ngspice)
        }
    }} $fake $reason]
}

test "block spice: a run fails when ngspice is not on the PATH" {
    set saved $env(PATH)
    set empty [file join $scratch block_spice_empty_path]
    file mkdir $empty
    set env(PATH) $empty
    try {
        check_error {cohard::block_spice::run_decks $empty {one.sp}} {"ngspice is not on the PATH"}
    } finally {
        set env(PATH) $saved
        unset -nocomplain ::auto_execs(ngspice)
    }
}

test "block spice: the script exits 1 and says why when the figures file is missing" {
    set out [file join $scratch block_spice_missing.txt]
    set path [file join $spice_cases no_such.figures]
    lassign [run_script [file join $root block spice.tcl] $path -out $out] status output
    check_equal $status 1 "exit status"
    if {[string first "figures file $path is missing" $output] < 0} {
        error "output lacks the reason:\n$output"
    }
    if {[string first "could not run" [read_text $out]] < 0} {
        error "the result file does not say that the check could not run"
    }
}

# Real ngspice run on a stand-in inverter that drives 0.1 pF and 2 fF of
# wire, checked against the C V^2 that VDD spends on each rise of y

setup "run the inverter block through ngspice" {
    need_tool ngspice
    set inverter [cohard::block_spice::read_netlist [file join $spice_cases inv.v]]
    set inverter_spef [cohard::block_spice::read_spef [file join $spice_cases inv.spef.txt]]
    set inverter_sdc [cohard::block_spice::read_sdc [file join $spice_cases inv.sdc]]
    set thresholds [cohard::block_spice::read_thresholds [file join $spice_cases thresholds.lib]]
    set inverter_setup [dict create period 2.0 loads [dict get $inverter_sdc loads] thresholds $thresholds \
        ramp_rise [cohard::block_spice::ramp $thresholds 0.0966 rise] \
        ramp_fall [cohard::block_spice::ramp $thresholds 0.0966 fall]]
    set cell_paths [dict create cohard_inv_1 [file join $spice_cells cohard_inv_1.spice]]
    set subckt [cohard::block_spice::block_subckt $inverter $inverter_spef \
        [dict create cohard_inv_1 {A Y VDD VSS}]]
    set inverter_folder [file join $scratch block_spice_inverter]
    set inverter_figures [dict create delay_ns 1.0 power_total_w 1e-5 \
        pins {{a rise} {only/A rise} {only/Y fall} {y fall}}]

    # Both power decks short, the delay deck on its one vector
    set saved [list $cohard::block_spice::cycles $cohard::block_spice::rounds]
    set cohard::block_spice::cycles 16
    set cohard::block_spice::rounds 8
    set synchronous [cohard::block_spice::random_sequence {a} 16 1 0.5]
    set isolated [cohard::block_spice::isolated_sequence {a} 8 1]
    lassign [cohard::block_spice::power_windows $synchronous $isolated 2.0] sync_windows lone_windows
    file mkdir $inverter_folder
    cohard::block_spice::write_text [file join $inverter_folder power_sync.sp] \
        [cohard::block_spice::power_deck test $inverter $subckt $cell_paths $synchronous $sync_windows $inverter_setup]
    cohard::block_spice::write_text [file join $inverter_folder power_isolated.sp] \
        [cohard::block_spice::power_deck test $inverter $subckt $cell_paths \
            [lmap entry $isolated {lindex $entry 0}] $lone_windows $inverter_setup]
    set inverter_run [cohard::block_spice::delay_run $inverter $subckt $cell_paths $inverter_figures \
        $inverter_setup $inverter_folder]
    set started [clock milliseconds]
    set inverter_outputs [cohard::block_spice::run_decks $inverter_folder \
        [concat [dict get $inverter_run decks] {power_sync.sp power_isolated.sp}]]
    puts "     (the inverter decks ran in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s)"
    set inverter_power [cohard::block_spice::power_figures {a} $synchronous $isolated 2.0 \
        [dict get $inverter_outputs power_sync.sp] [dict get $inverter_outputs power_isolated.sp]]
    lassign $saved cohard::block_spice::cycles cohard::block_spice::rounds
}

# Rises of y, as falls of a
proc inverter_rises {vectors} {
    set count 0
    foreach previous [lrange $vectors 0 end-1] next [lrange $vectors 1 end] {
        if {[dict get $previous a] == 1 && [dict get $next a] == 0} {
            incr count
        }
    }
    return $count
}

test "block spice: the synchronous deck draws C V^2 from VDD for each rise of y, within 5 %" {
    set rises [inverter_rises $synchronous]
    set hand [expr {$rises * 102e-15 * 1.2 * 1.2 / (16 * 2e-9)}]
    spice_near [dict get $inverter_power synchronous] $hand 0.05 "power for $rises rises"
}

test "block spice: the isolated deck gives C V^2 for the rises at 0.25 toggles a ns, within 5 %" {
    set rises 0
    foreach previous [lrange $isolated 0 end-1] next [lrange $isolated 1 end] {
        if {[lindex $next 1] eq "a" && [dict get [lindex $previous 0] a] == 1} {
            incr rises
        }
    }
    set hand [expr {0.25e9 * $rises * 102e-15 * 1.2 * 1.2 / 8}]
    spice_near [dict get $inverter_power isolated] $hand 0.05 "power for $rises rises in 8 toggles"
}

test "block spice: the inverter's y falls in its one vector, and a swapped end edge fails" {
    set text [join [lmap deck [dict get $inverter_run decks] {dict get $inverter_outputs $deck}] \n]
    lassign [cohard::block_spice::judge_delay $inverter $inverter_figures $inverter_run $text] checks notes worst delay
    check_equal [lmap check $checks {spice_ok $check}] {1 1 0} "edge, logic and delay verdicts"
    if {$delay <= 0 || $delay >= 1.0} {
        error "delay $delay ns"
    }
    dict set inverter_figures pins {{a rise} {only/A rise} {only/Y fall} {y rise}}
    lassign [cohard::block_spice::judge_delay $inverter $inverter_figures $inverter_run $text] checks
    check_equal [lmap check $checks {spice_ok $check}] {0 1 0} "verdicts with y:rise"
    if {![string match "edge: y in vector 0: 1.* V before, 0.* V after, a rise: FAIL" [lindex $checks 0 1]]} {
        error "edge line '[lindex $checks 0 1]'"
    }
}
