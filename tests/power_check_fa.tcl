# S fall energy check tests

source [file join $root char power_check_fa_1.tcl]
set fa_cases [file join $cases power_check_fa]
set fa_script [file join $root char power_check_fa_1.tcl]
set fa_good [read_text [file join $fa_cases good.lib]]

# Run the check script on a Liberty with a stand-in ngspice first on the PATH
proc fa_run {fake liberty} {
    global env fa_cases fa_script scratch
    set saved $env(PATH)
    set env(PATH) "[file join $fa_cases $fake]:$saved"
    try {
        return [run_script $fa_script $liberty typ_1p20V_25C [file join $scratch power_check_fa_$fake] \
            [file join $fa_cases cohard_fa_1.spice]]
    } finally {
        set env(PATH) $saved
    }
}

# Write a changed copy of the case Liberty into the scratch folder
proc fa_variant {name text} {
    global scratch
    set folder [file join $scratch power_check_fa]
    file mkdir $folder
    set path [file join $folder $name.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc fa_has {output expected} {
    if {[string first $expected $output] < 0} {
        error "output lacks '$expected':\n$output"
    }
}

# Tolerance

test "fa power check: energy 9.9 % off passes, 10.1 % off fails, above and below" {
    set verdicts {}
    foreach liberty {0.1099 0.1101 0.0901 0.0899} {
        lappend verdicts [lindex [cohard::fa_power::check_point A B&CI 0.0966 0.108 $liberty 0.1 0.02] 0]
    }
    check_equal $verdicts {1 0 1 0} verdicts
}

test "fa power check: a check line holds both energies, their ratio, the CO dip and the verdict" {
    check_equal [lindex [cohard::fa_power::check_point B A&CI 0.0186 0.3 0.1331 0.0889621 -0.0124] 1] \
        "fall_power of S related to B when \"A&CI\" at 0.0186 ns, 0.3 pF: liberty 0.1331 pJ, deck 0.0889621 pJ, ratio 1.4961, CO down to -0.012 V, FAIL" line
}

# Energy of one bench

# With 1.2 V, 0.1 nA in state 111 and 0.2 nA in state 011, the window holds
# 0.2805 ns of the first state and 3.1195 ns of the final one
test "fa power check: a bench's energy is the supply energy less leakage on both sides of the input's midpoint" {
    set figures {leakage {111 -1e-10 011 -2e-10 101 -3e-10} benches {a_slow_108 {charge -7e-14 s_start 1.2 s_end 0 co_start 1.2 co_end 1.2 co_low 0.5}}}
    check_equal [format %.6e [cohard::fa_power::bench_energy a_slow_108 $figures 1.2]] \
        [format %.6e [expr {1.2 * 7e-14 - 1.2e-10 * 0.2805e-9 - 2.4e-10 * 3.1195e-9}]] energy
}

# B falls, so the final state is 101; the fast ramp's midpoint is at 0.2155 ns
test "fa power check: a B bench takes the leakage of 101, and a CO that ends higher adds its charge" {
    set figures {leakage {111 -1e-10 011 -2e-10 101 -3e-10} benches {b_fast_1 {charge -7e-14 s_start 1.2 s_end 0 co_start 1.194 co_end 1.2 co_low 0.5}}}
    check_equal [format %.6e [cohard::fa_power::bench_energy b_fast_1 $figures 1.2]] \
        [format %.6e [expr {1.2 * 7e-14 - 1.2e-10 * 0.2155e-9 - 3.6e-10 * 3.1845e-9 - 1e-15 * 1.2 * 0.006}]] energy
}

test "fa power check: S or CO 0.9 % of VDD from its rail passes, 1.1 % fails" {
    set leakage {111 0 011 0 101 0}
    set good {charge -7e-14 s_start 1.2 s_end 0 co_start 1.2 co_end 1.2 co_low 0.5}
    cohard::fa_power::bench_energy a_fast_1 [dict create leakage $leakage benches \
        [dict create a_fast_1 [dict merge $good {s_start 1.1892 s_end 0.0108 co_start 1.1892 co_end 1.1892}]]] 1.2
    foreach {key value expected} {
        s_end 0.0132 "bench a_fast_1: S at the end is 0.0132 V, not within 1 % of VDD of 0 V"
        s_start 1.1868 "S at the start is 1.1868 V"
        co_end 1.1868 "CO at the end is 1.1868 V, not within 1 % of VDD of 1.2 V"
        co_start 1.1868 "CO at the start is 1.1868 V"
    } {
        set figures [dict create leakage $leakage benches [dict create a_fast_1 [dict replace $good $key $value]]]
        check_error {cohard::fa_power::bench_energy a_fast_1 $figures 1.2} [list $expected]
    }
}

# Conditions

test "fa power check: B&CI and A&CI hold in exactly the states that the arcs need" {
    check_equal [cohard::fa_power::true_states "B&CI"] {011 111} "B&CI"
    check_equal [cohard::fa_power::true_states "A&CI"] {101 111} "A&CI"
    check_equal [cohard::fa_power::true_states "B & CI | !A & B & CI"] {011 111} "a longer form"
    check_error {cohard::fa_power::truth "B&D" 011} {"condition 'B&D' names D, which is no input of cohard_fa_1"}
    check_error {cohard::fa_power::truth "B&&" 011} {"condition 'B&&' is unreadable"}
}

# Liberty reader

test "fa power check: the case Liberty gives sixteen energies, the supply and the temperature" {
    set figures [cohard::fa_power::liberty_figures [file join $fa_cases good.lib]]
    check_equal [dict get $figures energy A 0.0966] {0.001 0.08057 0.0234 0.0812926 0.108 0.0816798 0.3 0.0817835} "A at 96.6 ps"
    check_equal [dict get $figures energy B 0.0186] {0.001 0.0877843 0.0234 0.08847 0.108 0.0888587 0.3 0.0889621} "B at 18.6 ps"
    check_equal [list [dict get $figures vdd] [dict get $figures temp]] {1.20 25} "supply and temperature"
}

test "fa power check: a missing or garbled Liberty stops the reader" {
    set path [file join $fa_cases none.lib]
    check_error {cohard::fa_power::liberty_figures $path} [list "Liberty file $path is missing"]
    check_error {cohard::fa_power::liberty_figures [file join $fa_cases garbled.lib]} \
        {"garbled.lib:233: attribute when does not end with ';'"}
}

foreach {title map expected} {
    "a missing B&CI group" {"when : \"B&CI\"" "when : \"B&!CI\""} {"pin S has 0 internal_power groups related to A for \"B&CI\", expected one (found \"!B&!CI\", \"!B&CI\", \"B&!CI\", \"B&!CI\")"}
    "a missing fall_power table" {"fall_power (power_7x7)" "fall_energy (power_7x7)"} {"internal_power of A when \"B&CI\", fall_power: found 0 tables, expected one"}
    "a table without the point" {"0.0234, 0.039" "0.0235, 0.039"} {"index_2 has no point at 0.0234"}
    "a missing pin S" {"pin (S)" "pin (Z)"} {"cell cohard_fa_1 has no pin (S)"}
} {
    test "fa power check: $title stops the reader" [list apply {{map expected} {
        set path [fa_variant incomplete [string map $map $::fa_good]]
        check_error {cohard::fa_power::liberty_figures $path} $expected
    }} $map $expected]
}

# Deck output

test "fa power check: the recorded typical run gives three leakage states and sixteen benches" {
    set figures [cohard::fa_power::deck_figures [read_text [file join $fa_cases deck_typ.txt]]]
    check_equal [lsort [dict keys [dict get $figures leakage]]] {001 011 101 111} states
    check_equal [dict size [dict get $figures benches]] 16 benches
    check_equal [dict get $figures leakage 111] -5.90411E-10 "current of 111"
    check_equal [format %.6g [expr {[cohard::fa_power::bench_energy a_slow_108 $figures 1.2] * 1e12}]] 0.0816798 "energy of a_slow_108"
}

test "fa power check: a garbled, missing, repeated or late deck line fails naming it" {
    set good [read_text [file join $fa_cases deck_typ.txt]]
    check_error {cohard::fa_power::deck_figures [read_text [file join $fa_cases deck_garbled.txt]]} \
        {"deck output line 505: charge = '-7..28197E-14' is not a number"}
    check_error {cohard::fa_power::deck_figures [regsub -line {^bench name=b_fast_300 .*$} $good ""]} \
        {"the deck printed no figures for bench b_fast_300"}
    check_error {cohard::fa_power::deck_figures [regsub -line {^leakage a=0 b=1 .*$} $good ""]} \
        {"the deck printed no leakage for state 011 (A B CI)"}
    check_error {cohard::fa_power::deck_figures [regsub -line {^done$} $good ""]} \
        {"the deck output ends before its closing line"}
    check_error {cohard::fa_power::deck_figures "$good\nleakage a=1 b=1 current=1e-10\n"} \
        {"follows the closing line"}
    check_error {cohard::fa_power::deck_figures "bench name=a_fast_1 charge=1 s_start=1 s_end=0 co_start=1 co_end=1 co_low=1\n$good"} \
        {"bench a_fast_1 appears twice"}
    check_error {cohard::fa_power::deck_figures [regsub -line {^(bench name=a_slow_1 .*) co_low=\S+$} $good {\1}]} \
        {"no co_low in 'bench name=a_slow_1"}
}

# Deck text

test "fa power check: the slow deck holds the corner, the netlist's port order, both ramps and every bench" {
    set text [cohard::fa_power::deck_text slow_1p08V_125C [file join $fa_cases cohard_fa_1.spice]]
    foreach expected {
        "cornerMOSlv.lib mos_ss" ".temp 125" "Xcell VDD VSS A B CI CO S cohard_fa_1"
        "Vfast fast 0 pwl(0 1.08 0.2n 1.08 0.231n 0)" "Vslow slow 0 pwl(0 1.08 0.2n 1.08 0.361n 0)"
        "Xa_fast_1 fast high high s_a_fast_1 co_a_fast_1 vdd_a_fast_1 0 fa_bench"
        "Xb_slow_300 high slow high s_b_slow_300 co_b_slow_300 vdd_b_slow_300 0 fa_bench"
        "Cs_a_slow_23p4 s_a_slow_23p4 0 0.0234p" "Cco_a_slow_23p4 co_a_slow_23p4 0 0.001p"
        "Vs_b_fast_108 vdd_b_fast_108 0 1.08" "tran 10p 3.4n 0 10p" "to=3.4n"
    } {
        fa_has $text $expected
    }
    check_equal [regexp -all -line {^X[ab]_} $text] 16 "bench instances"
    if {[regexp {@[A-Z_0-9]+@} $text]} {
        error "a placeholder is left in the deck"
    }
}

test "fa power check: a netlist without CO, without the cell or with an unknown corner fails" {
    check_error {cohard::fa_power::netlist_ports ".subckt cohard_fa_1 A B CI S VDD VSS\n.ends\n" x.spice} \
        {"x.spice: cohard_fa_1 has the ports A B CI S VDD VSS, expected A B CI S CO VDD VSS in any order"}
    check_error {cohard::fa_power::netlist_ports ".subckt cohard_ao21_1 G P CI CO VDD VSS\n.ends\n" x.spice} \
        {"x.spice has no subcircuit cohard_fa_1"}
    check_error {cohard::fa_power::deck_text fast_1p32V_m40C x.spice} \
        {"no corner named fast_1p32V_m40C (known: typ_1p20V_25C, slow_1p08V_125C)"}
}

# Whole script with a stand-in ngspice

test "fa power check: the case Liberty passes all 18 checks against the recorded run" {
    lassign [fa_run fake_good [file join $fa_cases good.lib]] status output
    check_equal $status 0 "exit status of\n$output\n"
    check_equal [regexp -all -line {, pass$} $output] 18 "pass lines"
    fa_has $output "fall_power of S related to A when \"B&CI\" at 0.0966 ns, 0.108 pF: liberty 0.0816798 pJ, deck 0.0816798 pJ, ratio 1.0000, CO down to 0.025 V, pass"
    fa_has $output "fa power check: every check passes"
    set spiceinit [read_text [file join $scratch power_check_fa_fake_good .spiceinit]]
    if {![string match "set num_threads=1\nosdi *.osdi\n*" $spiceinit]} {
        error "unexpected .spiceinit:\n$spiceinit"
    }
}

test "fa power check: the landed cell's typical Liberty fails the twelve points above 10 %" {
    lassign [fa_run fake_good [file join $fa_cases landed.lib]] status output
    check_equal $status 1 "exit status"
    check_equal [regexp -all -line {, FAIL$} $output] 12 "failed lines"
    fa_has $output "fall_power of S related to B when \"A&CI\" at 0.0186 ns, 0.3 pF: liberty 0.1331 pJ, deck 0.0889621 pJ, ratio 1.4961, CO down to -0.012 V, FAIL"
    fa_has $output "fa power check: 12 checks failed"
}

# One point of the case Liberty moved just past and just inside 10 % of the deck
foreach {factor status verdict} {1.101 1 FAIL 1.099 0 pass 0.899 1 FAIL 0.901 0 pass} {
    test "fa power check: one point at $factor times the deck gives $verdict" [list apply {{factor status verdict} {
        set value [format %.6g [expr {0.0816798 * $factor}]]
        set path [fa_variant point_$factor [string map [list 0.0816798 $value] $::fa_good]]
        lassign [fa_run fake_good $path] actual output
        check_equal $actual $status "exit status of\n$output\n"
        check_equal [regexp -all -line {, FAIL$} $output] [expr {$status ? 1 : 0}] "failed lines"
        fa_has $output "at 0.0966 ns, 0.108 pF: liberty $value pJ, deck 0.0816798 pJ, ratio [format %.4f $factor], CO down to 0.025 V, $verdict"
    }} $factor $status $verdict]
}

foreach {title fake liberty expected} {
    "on a garbled deck figure" fake_garbled good.lib "fa power check: deck output line 505: charge = '-7..28197E-14' is not a number"
    "when ngspice exits 1" fake_status good.lib "fa power check: ngspice exited with status 1"
    "on a garbled Liberty" fake_good garbled.lib "garbled.lib:233: attribute when does not end with ';'"
    "on a missing Liberty" fake_good none.lib "none.lib is missing"
} {
    test "fa power check: the script exits 1 $title" [list apply {{fake liberty expected} {
        lassign [fa_run $fake [file join $::fa_cases $liberty]] status output
        check_equal $status 1 "exit status"
        fa_has $output $expected
    }} $fake $liberty $expected]
}

test "fa power check: the script exits 1 on a missing netlist and with a usage line on two arguments" {
    lassign [run_script $fa_script [file join $fa_cases good.lib] typ_1p20V_25C \
        [file join $scratch power_check_fa_no_netlist] [file join $fa_cases none.spice]] status output
    check_equal $status 1 "exit status"
    fa_has $output "netlist [file join $fa_cases none.spice] is missing"
    lassign [run_script $fa_script [file join $fa_cases good.lib] typ_1p20V_25C] status output
    check_equal $status 1 "exit status"
    fa_has $output "usage:"
}
