# Power check tests

source [file join $root char power_check.tcl]
set power_cases [file join $cases power_check]
set power_script [file join $root char power_check.tcl]

# Run the check script on a case Liberty with a stand-in ngspice first on the PATH
proc power_run {fake liberty {corner typ_1p20V_25C}} {
    global env power_cases power_script scratch
    set saved $env(PATH)
    set env(PATH) "[file join $power_cases $fake]:$saved"
    try {
        return [run_script $power_script [file join $power_cases $liberty] $corner \
            [file join $scratch power_check_$fake] [file join $power_cases cohard_ao21_1.spice]]
    } finally {
        set env(PATH) $saved
    }
}

proc power_ok {check} {
    return [lindex $check 0]
}

proc power_has {output expected} {
    if {[string first $expected $output] < 0} {
        error "output lacks '$expected':\n$output"
    }
}

# Tolerances

test "power check: leakage 0.49 % off passes, 0.51 % off fails, above and below" {
    set verdicts {}
    foreach liberty {200.98 201.02 199.02 198.98} {
        lappend verdicts [power_ok [cohard::power_check::check_leakage 010 $liberty 200.0]]
    }
    check_equal $verdicts {1 0 1 0} verdicts
}

test "power check: energy 4.9 % off passes, 5.1 % off fails, above and below" {
    set verdicts {}
    foreach liberty {0.01049 0.01051 0.00951 0.00949} {
        lappend verdicts [power_ok [cohard::power_check::check_energy P rise_power "!G&CI" $liberty 0.01]]
    }
    check_equal $verdicts {1 0 1 0} verdicts
}

test "power check: a check line holds both values, their ratio and the verdict" {
    check_equal [lindex [cohard::power_check::check_energy G fall_power "!P&!CI" 0.0227302 0.0228108] 1] \
        "fall_power of CO related to G when \"!P&!CI\": liberty 0.0227302 pJ, deck 0.0228108 pJ, ratio 0.9965, pass" line
    check_equal [lindex [cohard::power_check::check_leakage 110 150.0 154.016] 1] \
        "leakage \"G&P&!CI\": liberty 150.0 pW, deck 154.016 pW, ratio 0.9739, FAIL" line
}

test "power check: states 0.4 % apart are a pair whose swap would pass, 0.6 % apart are not, in both orders" {
    set tolerance $cohard::power_check::leakage_tolerance
    check_equal [cohard::power_check::close_pairs {000 100 001 100.4} $tolerance] {{000 001}} "100 then 100.4"
    check_equal [cohard::power_check::close_pairs {000 100.4 001 100} $tolerance] {{000 001}} "100.4 then 100"
    check_equal [cohard::power_check::close_pairs {000 100 001 100.6} $tolerance] {} "100 then 100.6"
    check_equal [cohard::power_check::close_pairs {000 100.6 001 100} $tolerance] {} "100.6 then 100"
}

test "power check: the leakage order runs from the lowest value whichever state comes first" {
    set expected [list "leakage order: \"!G&!P&CI\" 100 pW" \
        "leakage order: \"!G&!P&!CI\" 150 pW, 1.5000 x \"!G&!P&CI\""]
    check_equal [cohard::power_check::leakage_order {000 150 001 100}] $expected "150 then 100"
    check_equal [cohard::power_check::leakage_order {001 100 000 150}] $expected "100 then 150"
}

test "power check: a Liberty for 1.08 V and 125 C fails its supply and temperature at the typical corner" {
    set liberty [cohard::power_check::liberty_figures [file join $power_cases good.lib]]
    dict set liberty vdd 1.08
    dict set liberty temp 125
    set deck [cohard::power_check::deck_figures [read_text [file join $power_cases deck_typ.txt]]]
    lassign [cohard::power_check::judge $liberty $deck typ_1p20V_25C] checks
    check_equal [lmap check $checks {power_ok $check}] {0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1} verdicts
    check_equal [lmap check [lrange $checks 0 1] {lindex $check 1}] [list \
        "supply of the Liberty: liberty 1.08 V, corner 1.20 V, FAIL" \
        "temperature of the Liberty: liberty 125 C, corner 25 C, FAIL"] lines
}

# Energy of one bench

# With 1 nW high and 2 nW low, the fall window holds 0.1805 ns high and
# 2.4195 ns low, the rise window 0.1805 ns low and 2.4195 ns high
test "power check: a bench's energy is the window integral less leakage, and less C x VDD^2 on the rise" {
    set edges {fall -2e-14 rise -4e-14 start 1.2 low 0 high 1.2}
    set energy [cohard::power_check::bench_energy x00 $edges {100 1e-9 000 2e-9} 1.2]
    check_equal [format %.6e [dict get $energy fall]] [format %.6e [expr {2e-14 - 0.1805e-18 - 4.839e-18}]] fall
    check_equal [format %.6e [dict get $energy rise]] \
        [format %.6e [expr {4e-14 - 0.361e-18 - 2.4195e-18 - 0.0234e-12 * 1.44}]] rise
}

test "power check: CO 0.9 % of VDD from its rail at a window end passes, 1.1 % fails" {
    set leakage {100 0 000 0}
    cohard::power_check::bench_energy x00 {fall -2e-14 rise -4e-14 start 1.1892 low 0.0108 high 1.1892} $leakage 1.2
    check_error {cohard::power_check::bench_energy x00 {fall -2e-14 rise -4e-14 start 1.2 low 0.0132 high 1.2} $leakage 1.2} \
        {"bench x00: CO is 0.0132 V at 2.7 ns, not within 1 % of VDD of 0 V"}
    check_error {cohard::power_check::bench_energy x00 {fall -2e-14 rise -4e-14 start 1.2 low 0 high 1.1868} $leakage 1.2} \
        {"CO is 1.1868 V at 5.3 ns"}
    check_error {cohard::power_check::bench_energy x00 {fall -2e-14 rise -4e-14 start 1.1868 low 0 high 1.2} $leakage 1.2} \
        {"CO is 1.1868 V at 0.1 ns"}
}

# Conditions

test "power check: the function gives three side states for G and one each for P and CI" {
    check_equal [lmap input {G P CI} {cohard::power_check::arc_benches $input}] {{x00 x01 x10} 0x1 01x} benches
    check_equal [cohard::power_check::when_benches "!P&!CI | !P&CI | P&!CI" G here] {x00 x01 x10} "G when"
    check_equal [cohard::power_check::side_product 01x CI] "!G&P" "CI side"
}

test "power check: a when that names the related pin, an unknown pin or a stray mark fails" {
    check_error {cohard::power_check::when_benches "G&!CI" G here} {"here: when \"G&!CI\" depends on the related pin G"}
    check_error {cohard::power_check::truth "!Q&P" 000} {"condition '!Q&P' names Q, which is no input"}
    check_error {cohard::power_check::truth "!G&&" 000} {"condition '!G&&' is unreadable"}
    check_error {cohard::power_check::truth "G=P" 000} {"holds '='"}
}

# Liberty reader

test "power check: the typical case Liberty gives eight leakage states and ten energies" {
    set figures [cohard::power_check::liberty_figures [file join $power_cases good.lib]]
    check_equal [dict get $figures leakage] {000 273.281 001 255.069 010 293.508 011 389.252 100 174.167 101 210.271 110 210.271 111 186.421} leakage
    check_equal [dict get $figures energy] {x00 {rise_power 0.00755963 fall_power 0.0225014} x01 {rise_power 0.00752196 fall_power 0.0240535} x10 {rise_power 0.00743652 fall_power 0.0216843} 0x1 {rise_power 0.0063095 fall_power 0.0202514} 01x {rise_power 0.00630542 fall_power 0.0177044}} energy
    check_equal [list [dict get $figures vdd] [dict get $figures temp]] {1.20 25} "supply and temperature"
}

# Case Liberty and the substrings of the message it must stop with
foreach {liberty expected} {
    missing.lib {"Liberty file" "missing.lib is missing"}
    garbled.lib {"garbled.lib:59: attribute value does not end with ';'"}
    no_internal_ci.lib {"pin CO has no internal_power group related to CI"}
    no_leakage_state.lib {"has no leakage_power group for \"!G&P&CI\""}
    no_point.lib {"pin CO internal_power of P when \"!G&CI\", fall_power index_1 has no point at 0.0966"}
} {
    test "power check: $liberty stops the reader" [list apply {{path expected} {
        check_error {cohard::power_check::liberty_figures $path} $expected
    }} [file join $power_cases $liberty] $expected]
}

test "power check: an open comment, an open string and a stray brace stop the reader" {
    set folder [file join $scratch power_check_liberty]
    file mkdir $folder
    foreach {text expected} {
        "library (x) \{\n/* open\n\}" "x.lib:2: a comment that is never closed"
        "library (x) \{\n  a : \"open;\n\}" "x.lib:2: a string that is never closed"
        "library (x) \{\n\}\n\}" "x.lib:3: a closing brace without a group"
        "library (x) \{\n  a : 1;\n" "x.lib: the file ends inside a group"
    } {
        set path [file join $folder x.lib]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        check_error {cohard::power_check::read_liberty $path} [list $expected]
    }
}

# Deck output

test "power check: the recorded typical run gives every state and bench" {
    set figures [cohard::power_check::deck_figures [read_text [file join $power_cases deck_typ.txt]]]
    check_equal [dict size [dict get $figures leakage]] 8 states
    check_equal [dict keys [dict get $figures edges]] {x00 x01 x10 0x1 01x} benches
    check_equal [dict get $figures leakage 011] -2.63268E-10 "current of 011"
}

test "power check: a garbled, missing, repeated or late deck line fails naming it" {
    set good [read_text [file join $power_cases deck_typ.txt]]
    check_error {cohard::power_check::deck_figures [read_text [file join $power_cases deck_garbled.txt]]} \
        {"rise = '-4.123.47E-14' is not a number"}
    check_error {cohard::power_check::deck_figures [regsub -line {^edges bench=0x1 .*$} $good ""]} \
        {"the deck printed no edges for bench 0x1"}
    check_error {cohard::power_check::deck_figures [regsub -line {^leakage state=101 .*$} $good ""]} \
        {"the deck printed no leakage for state 101 (G&!P&CI)"}
    check_error {cohard::power_check::deck_figures [regsub -line {^done$} $good ""]} \
        {"the deck output ends before its closing line"}
    check_error {cohard::power_check::deck_figures "$good\nleakage state=000 current=1e-10 gate=0\n"} \
        {"follows the closing line"}
    check_error {cohard::power_check::deck_figures "leakage state=000 current=1e-10 gate=0\n$good"} \
        {"leakage 000 appears twice"}
    check_error {cohard::power_check::deck_figures [regsub -line {^(edges bench=x01 .*) high=\S+$} $good {\1}]} \
        {"no high in 'edges bench=x01"}
}

# Deck text

test "power check: the slow deck holds the corner, the 161 ps ramps and the fixed 0.5 ps step" {
    set text [cohard::power_check::deck_text slow_1p08V_125C [file join $power_cases cohard_ao21_1.spice]]
    foreach expected {
        "cornerMOSlv.lib mos_ss" ".temp 125" "Vin in 0 pwl(0 1.08 0.2n 1.08 0.361n 0 2.8n 0 2.961n 1.08)"
        "Cx00 co_x00 0 0.0234p" "tran 0.5p 5.3n 0 0.5p" "from=0.1n to=2.7n" "from=2.7n to=5.3n"
    } {
        power_has $text $expected
    }
    if {[regexp {@[A-Z_0-9]+@} $text]} {
        error "a placeholder is left in the deck"
    }
}

test "power check: an unknown corner fails naming the known ones" {
    check_error {cohard::power_check::deck_text fast_1p32V_m40C x.spice} \
        {"no corner named fast_1p32V_m40C (known: typ_1p20V_25C, slow_1p08V_125C)"}
}

# Whole script with a stand-in ngspice

test "power check: the case Liberty passes all 20 checks against the recorded run" {
    lassign [power_run fake_good good.lib] status output
    check_equal $status 0 "exit status of\n$output\n"
    check_equal [regexp -all -line {, pass$} $output] 20 "pass lines"
    power_has $output "leakage: \"G&!P&CI\" and \"G&P&!CI\" lie within 0.5 % of each other, so a swap of the two would pass"
    power_has $output "rise/fall of G when \"!P&!CI\": liberty 0.3360, deck 0.3390"
    power_has $output "power check: every check passes"
    set spiceinit [read_text [file join $scratch power_check_fake_good .spiceinit]]
    if {![string match "set num_threads=1\nosdi *.osdi\n*" $spiceinit]} {
        error "unexpected .spiceinit:\n$spiceinit"
    }
}

test "power check: swapped rise and fall tables fail all ten energies" {
    lassign [power_run fake_good swapped_power.lib] status output
    check_equal $status 1 "exit status"
    check_equal [regexp -all -line {^(rise|fall)_power .*, FAIL$} $output] 10 "failed energy lines"
    check_equal [regexp -all -line {, FAIL$} $output] 10 "failed lines"
    power_has $output "rise/fall of G when \"!P&!CI\": liberty 2.9765, deck 0.3390"
    power_has $output "power check: 10 checks failed"
}

test "power check: swapping two leakage states 7 % apart fails both of them" {
    lassign [power_run fake_good swapped_leakage.lib] status output
    check_equal $status 1 "exit status"
    check_equal [regexp -all -inline -line {^.*, FAIL$} $output] [list \
        "leakage \"!G&!P&!CI\": liberty 255.069 pW, deck 273.281 pW, ratio 0.9334, FAIL" \
        "leakage \"!G&!P&CI\": liberty 273.281 pW, deck 255.069 pW, ratio 1.0714, FAIL"] "failed lines"
}

# The two states are equal in every digit, so this swap is one the check
# cannot see; the output must say so
test "power check: swapping the two equal leakage states passes and the output names the pair" {
    lassign [power_run fake_good swapped_equal.lib] status output
    check_equal $status 0 "exit status of\n$output\n"
    power_has $output "\"G&!P&CI\" and \"G&P&!CI\" lie within 0.5 %"
}

# Stand-in ngspice, case Liberty and the message the script must stop with
foreach {title fake liberty expected} {
    "on a missing internal_power group" fake_good no_internal_ci.lib "pin CO has no internal_power group related to CI"
    "on a garbled deck figure" fake_garbled good.lib "power check: deck output line 197: rise = '-4.123.47E-14' is not a number"
    "when ngspice exits 1" fake_status good.lib "power check: ngspice exited with status 1"
    "on an ngspice error line" fake_error good.lib "power check: ngspice reported an error: Error: unknown subckt"
} {
    test "power check: the script exits 1 $title" [list apply {{fake liberty expected} {
        lassign [power_run $fake $liberty] status output
        check_equal $status 1 "exit status"
        power_has $output $expected
    }} $fake $liberty $expected]
}

test "power check: the script exits 1 on a missing Liberty, naming it" {
    lassign [power_run fake_good missing.lib] status output
    check_equal $status 1 "exit status"
    power_has $output "power check: Liberty file [file join $power_cases missing.lib] is missing"
}

test "power check: the script exits 1 on a missing netlist and with a usage line on two arguments" {
    lassign [run_script $power_script [file join $power_cases good.lib] typ_1p20V_25C \
        [file join $scratch power_check_no_netlist] [file join $power_cases none.spice]] status output
    check_equal $status 1 "exit status"
    power_has $output "netlist [file join $power_cases none.spice] is missing"
    lassign [run_script $power_script [file join $power_cases good.lib] typ_1p20V_25C] status output
    check_equal $status 1 "exit status"
    power_has $output "usage:"
}
