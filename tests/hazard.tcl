# Held-output bench tests

source [file join $root char hazard.tcl]

set hazard_cases [file join $cases hazard]

# Run the bench on one stand-in netlist; returns {exit_status output figures rows}
proc hazard_bench {name cell netlist {fake ""}} {
    global env root scratch cases hazard_cases
    set folder [file join $scratch hazard $name]
    file delete -force $folder
    file mkdir $folder
    set settings [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $cases carry_lead header.spice] \
        SIGNOFF_NETLIST [file join $hazard_cases $netlist] SIGNOFF_VDD "" SPICE_USERINIT_DIR $folder]
    if {$fake ne ""} {
        lappend settings PATH [file join $hazard_cases $fake]:$env(PATH)
    }
    lassign [with_environment $settings [list run_script [file join $root char hazard.tcl] $cell]] status output
    set figures {}
    foreach {- figure value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $figure $value
    }
    set table [file join $folder hazard.tsv]
    set rows [expr {[file exists $table] ? [lrange [split [string trim [read_text $table]] \n] 1 end] : {}}]
    return [list $status $output $figures $rows]
}

proc hazard_must_fail {name cell netlist fake expected} {
    lassign [hazard_bench $name $cell $netlist $fake] status output figures
    check_equal $status 1 "exit status ($output)"
    if {[dict exists $figures worst_pct]} {
        error "a failed run printed worst_pct:\n$output"
    }
    if {[string first $expected $output] < 0} {
        error "output lacks '$expected':\n$output"
    }
}

proc hazard_line {output pattern} {
    if {![regexp -line $pattern $output]} {
        error "no line like '$pattern' in:\n$output"
    }
}

# Edges from the Liberty functions

test "hazard: cohard_ao21_1 holds CO on 14 edges, G only with P and CI high" {
    set edges [hazard::edges {G P CI} [dict get $cohard::cells::logic cohard_ao21_1]]
    check_equal [llength $edges] 14 "held edges"
    check_equal [lmap edge [lrange $edges 0 3] {hazard::edge_label $edge}] \
        {{G rise at P=1,CI=1} {G fall at P=1,CI=1} {P rise at G=0,CI=0} {P fall at G=0,CI=0}} "first edges"
    check_equal [dict get [lindex $edges 2] levels] {CO {0 0}} "CO on P rise at G=0,CI=0"
}

test "hazard: cohard_fa_1 holds CO on 12 edges while S toggles" {
    set edges [hazard::edges {A B CI} [dict get $cohard::cells::logic cohard_fa_1]]
    check_equal [llength $edges] 12 "held edges"
    set edge [lindex $edges 3]
    check_equal [hazard::edge_label $edge] {A fall at B=1,CI=1} "edge 3"
    check_equal [dict get $edge held] CO "held outputs"
    check_equal [dict get $edge levels] {S {1 0} CO {1 1}} "levels"
}

test "hazard: an inverter and an XOR hold no output on any edge" {
    check_equal [hazard::edges A [dict get $cohard::cells::logic cohard_inv_1]] {} "cohard_inv_1"
    check_equal [hazard::edges {A B} [dict get $cohard::cells::logic cohard_xor2_1]] {} "cohard_xor2_1"
}

# Worst pick and limit

test "hazard: the worst pick takes the larger excursion in both orders" {
    set low {0 CO 1 1.11 7.5}
    set high {5 CO 0 0.1 8.25}
    check_equal [hazard::worst [list $low $high]] $high "larger last"
    check_equal [hazard::worst [list $high $low]] $high "larger first"
    check_equal [hazard::worst [list $low {3 CO 1 1.11 7.5}]] $low "the first of a tie"
    check_error {hazard::worst {}} {"no held output to choose from"}
}

test "hazard: the locked rows set 10 % for cohard_ao21_1 and cohard_fa_1" {
    check_equal [hazard::read_limit $hazard::limits hazard_ao21_1] 10 "hazard_ao21_1"
    check_equal [hazard::read_limit $hazard::limits hazard_fa_1] 10 "hazard_fa_1"
    check_equal [hazard::row_name cohard_ha_1] hazard_ha_1 "row of cohard_ha_1"
}

test "hazard: 10.05 % is marked over the limit and 9.95 % is not" {
    set limit [hazard::read_limit $hazard::limits hazard_ao21_1]
    set edge [lindex [hazard::edges {G P CI} [dict get $cohard::cells::logic cohard_ao21_1]] 2]
    check_equal [hazard::summary_line $edge {2 CO 0 0.1206 10.05} $limit hazard_ao21_1] \
        "edge P rise at G=0,CI=0: CO held low, 10.050 % of VDD (0.1206 V), over the 10 % of row hazard_ao21_1" \
        "just past"
    check_equal [hazard::summary_line $edge {2 CO 0 0.1194 9.95} $limit hazard_ao21_1] \
        "edge P rise at G=0,CI=0: CO held low, 9.950 % of VDD (0.1194 V)" "just under"
}

test "hazard: a figure is rounded up, so 10.0004 % prints above 10 and 9.9996 % does not" {
    check_equal [hazard::pct_text 10.0004] 10.001 "10.0004 %"
    check_equal [hazard::pct_text 9.9996] 10.000 "9.9996 %"
    check_equal [hazard::pct_text 10.05] 10.050 "10.05 %"
    check_equal [hazard::percent_up 0.120005 0.0 1.2] 10.001 "0.120005 V above 0 V at 1.2 V"
    check_equal [hazard::percent_up 1.104 1.2 1.2] 8.000 "0.096 V below 1.2 V, exact in decimals"
    check_equal [hazard::percent_up -0.0022 0.0 1.2] 0.184 "0.0022 V below 0 V"
    check_equal [hazard::percent_up 1.2e-07 0.0 1.08] 0.001 "a trace above 0 V"
    set edge [lindex [hazard::edges {G P CI} [dict get $cohard::cells::logic cohard_ao21_1]] 2]
    check_equal [hazard::summary_line $edge {2 CO 0 0.1200048 10.0004} 10 hazard_ao21_1] \
        "edge P rise at G=0,CI=0: CO held low, 10.001 % of VDD (0.1200 V), over the 10 % of row hazard_ao21_1" \
        "summary just past"
    check_error {hazard::percent_up 1.2.3 0 1.2} {"'1.2.3' is not a decimal number"}
}

test "hazard: a limits file without the row, or with a row that judges another figure, stops the bench" {
    check_error {hazard::read_limit $hazard::limits hazard_inv_1} {"holds 0 [[spec]] rows named hazard_inv_1"}
    set path [file join $hazard_cases limits_other_figure.toml]
    check_error {hazard::read_limit $path hazard_fa_1} [list "$path:3: row hazard_fa_1 does not judge the figure hazard_fa_1.worst_pct"]
    set path [file join $hazard_cases limits_no_max.toml]
    check_error {hazard::read_limit $path hazard_fa_1} [list "$path:3: row hazard_fa_1 has no positive max"]
    check_error {hazard::read_limit [file join $hazard_cases no_such.toml] hazard_fa_1} {"no_such.toml is missing"}
}

# Deck and log reader

test "hazard: the deck ramps each edge over 50 ps with 4 fF loads and one thread" {
    set edges [hazard::edges {A B CI} [dict get $cohard::cells::logic cohard_fa_1]]
    set text [hazard::deck cohard_fa_1 {A B CI S CO VDD VSS} {A B CI} {S CO} $edges 1.08 header.spice cells.spice]
    foreach pattern {
        {(?n)^xdut in_a in_b in_ci out_s out_co supply 0 cohard_fa_1$}
        {(?n)^Cload_CO out_co 0 4e-15$}
        {(?n)^set num_threads=1$}
        {(?n)^\* edge 3: A fall at B=1,CI=1\nalter @vin_b\[pwl\] = \[ 0 1.08 1 1.08 \]\nalter @vin_ci\[pwl\] = \[ 0 1.08 1 1.08 \]\nalter @vin_a\[pwl\] = \[ 0 1.08 50e-12 1.08 1e-10 0 \]\ntran 2e-12 }
        {(?n)^let hz_settle = vecmax\(time \* \(abs\(v\(out_co\) - 1.08\) gt 0.0108\)\)$}
        {(?n)^tran [^\n]*\nlet hz_start = v\(in_a\)\[0\]\nlet hz_end = v\(in_a\)\[length\(time\) - 1\]\necho hazard_input 0 A \$&hz_start \$&hz_end$}
        {(?n)^echo hazard_input 11 CI }
        {(?n)^echo hazard_output 11 CO }
    } {
        if {![regexp $pattern $text]} {
            error "the deck lacks a line like $pattern:\n$text"
        }
    }
}

test "hazard: a port that is no input, output or supply stops the deck" {
    check_error {hazard::deck cohard_ao21_1 {G P CI CO VDD VSS VPW} {G P CI} CO {} 1.2 h n} \
        {"port VPW of cohard_ao21_1 is neither an input, an output, VDD nor VSS"}
}

test "hazard: the supply comes from the header, else from SIGNOFF_VDD, and both must agree" {
    check_equal [hazard::supply "* corner\n.param vdd=1.08\n" ""] 1.08 "header"
    check_equal [hazard::supply "* corner\n.temp 25\n" 1.2] 1.2 "SIGNOFF_VDD"
    check_error {hazard::supply "* corner\n.param vdd=1.08\n" 1.2} {"the header's .param vdd is 1.08 V but SIGNOFF_VDD is 1.2 V"}
    check_error {hazard::supply "* corner\n" ""} {"the header has no .param vdd and SIGNOFF_VDD is not set"}
}

test "hazard: the ports come from a closed subcircuit" {
    set text "* cells\n.subckt cohard_ao21_1 G P CI\n+ CO VDD VSS\nR1 CO VSS 1k\n.ends\n"
    check_equal [hazard::ports $text cohard_ao21_1 n.spice] {G P CI CO VDD VSS} "ports"
    check_error {hazard::ports $text cohard_fa_1 n.spice} {"n.spice holds no subcircuit cohard_fa_1"}
    check_error {hazard::ports ".subckt cohard_ao21_1 G P CI CO VDD VSS\nR1 CO VSS 1k\n" cohard_ao21_1 n.spice} \
        {"n.spice: the subcircuit cohard_ao21_1 has no .ends"}
}

# One held edge of a single-input stand-in function: A rises with Y held
set hazard_edges [list [dict create input A edge rise side {} levels {Y {1 1} Z {0 1}} held Y]]

set hazard_input_line "hazard_input 0 A 0 1.2\n"

test "hazard: the log reader takes every input and output of every edge" {
    set log "${hazard_input_line}hazard_output 0 Y 1.2 1.1 1.2 1.2 0\nhazard_output 0 Z 0 0 1.2 1.2 2.1e-10\nhazard_done\n"
    check_equal [hazard::parse_log $log $hazard_edges A {Y Z}] \
        {outputs {0 {Y {1.2 1.1 1.2 1.2 0} Z {0 0 1.2 1.2 2.1e-10}}} inputs {0 {A {0 1.2}}}} "readings"
}

test "hazard: the log reader refuses garbled, short, doubled and failed logs" {
    set good "${hazard_input_line}hazard_output 0 Y 1.2 1.1 1.2 1.2 0\n"
    check_error {hazard::parse_log "${good}hazard_output 0 Z 0 0 1.2 1.2 fast\nhazard_done\n" $hazard_edges A {Y Z}} \
        {"cannot read log line 3 'hazard_output 0 Z 0 0 1.2 1.2 fast'"}
    check_error {hazard::parse_log "${good}hazard_output 0 Z 0 0 1.2\nhazard_done\n" $hazard_edges A {Y Z}} \
        {"cannot read log line 3"}
    check_error {hazard::parse_log "${good}hazard_output 1 Z 0 0 1.2 1.2 0\nhazard_done\n" $hazard_edges A {Y Z}} \
        {"cannot read log line 3"}
    check_error {hazard::parse_log "${good}hazard_output 0 Z 0.5 0.6 1.2 1.2 0\nhazard_done\n" $hazard_edges A {Y Z}} \
        {"cannot read log line 3"}
    check_error {hazard::parse_log "${good}hazard_outputs 0 Z 0 0 1.2 1.2 0\nhazard_done\n" $hazard_edges A {Y Z}} \
        {"cannot read log line 3"}
    check_error {hazard::parse_log "${good}hazard_done\n" $hazard_edges A {Y Z}} \
        {"the log has no reading of Z for edge 0 (A rise at none)"}
    check_error {hazard::parse_log "${good}${good}" $hazard_edges A {Y Z}} {"edge 0 (A rise at none) reads input A twice"}
    check_error {hazard::parse_log "${good}hazard_output 0 Y 1.2 1.1 1.2 1.2 0\n" $hazard_edges A {Y Z}} \
        {"edge 0 (A rise at none) reads Y twice, again on log line 3"}
    check_error {hazard::parse_log $good $hazard_edges A {Y Z}} {"stopped before the end of its deck"}
    check_error {hazard::parse_log "${good}hazard_done\nhazard_output 0 Z 0 0 1.2 1.2 0\n" $hazard_edges A {Y Z}} \
        {"log line 4 follows the closing line"}
    check_error {hazard::parse_log "Error: no such vector out_y\nhazard_done\n" $hazard_edges A {Y Z}} {"ngspice says"}
}

test "hazard: the log reader refuses a missing, doubled or garbled input line" {
    set outputs "hazard_output 0 Y 1.2 1.1 1.2 1.2 0\nhazard_output 0 Z 0 0 1.2 1.2 0\n"
    check_error {hazard::parse_log "${outputs}hazard_done\n" $hazard_edges A {Y Z}} \
        {"the log has no reading of input A for edge 0 (A rise at none)"}
    check_error {hazard::parse_log "${outputs}${hazard_input_line}hazard_input 0 A 0 0\nhazard_done\n" $hazard_edges A {Y Z}} \
        {"edge 0 (A rise at none) reads input A twice, again on log line 4"}
    foreach line {
        "hazard_input 0 A 0 1.2O"
        "hazard_input 0 A 0"
        "hazard_input 0 A 0 1.2 1.2"
        "hazard_input 1 A 0 1.2"
        "hazard_input 0 B 0 1.2"
        "hazard_input x A 0 1.2"
    } {
        check_error {hazard::parse_log "${outputs}$line\nhazard_done\n" $hazard_edges A {Y Z}} \
            [list "cannot read log line 3 '$line'"]
    }
}

test "hazard: an input that did not follow its edge, or a side input off its level, stops the bench" {
    check_equal [hazard::check_inputs $hazard_edges {0 {A {0 1.2}}} 1.2] "" "A rises"
    check_equal [hazard::check_inputs $hazard_edges {0 {A {0.011 1.189}}} 1.2] "" "A within 1 % of VDD"
    check_error {hazard::check_inputs $hazard_edges {0 {A {0 0}}} 1.2} \
        {"input A ends edge 0 (A rise at none) at 0 V, not within 1 % of VDD of 1.2 V, so ngspice did not drive the edge"}
    check_error {hazard::check_inputs $hazard_edges {0 {A {1.2 1.2}}} 1.2} \
        {"input A starts edge 0 (A rise at none) at 1.2 V, not within 1 % of VDD of 0 V"}
    check_error {hazard::check_inputs $hazard_edges {0 {A {0 1.187}}} 1.2} {"input A ends edge 0 (A rise at none) at 1.187 V"}
    set edges [lrange [hazard::edges {G P CI} [dict get $cohard::cells::logic cohard_ao21_1]] 2 2]
    check_equal [hazard::check_inputs $edges {0 {G {0 0} P {0 1.2} CI {0 0}}} 1.2] "" "P rises with G and CI low"
    check_error {hazard::check_inputs $edges {0 {G {0 0} P {0 1.2} CI {0 1.2}}} 1.2} \
        {"input CI ends edge 0 (P rise at G=0,CI=0) at 1.2 V, not within 1 % of VDD of 0 V"}
}

test "hazard: a held output is judged by its larger excursion, either way from its rail" {
    set readings {0 {Y {1.2 1.1 1.23 1.2 0} Z {0 -0.01 1.2 1.2 2.1e-10}}}
    lassign [hazard::held_rows $hazard_edges $readings 1.2] rows latest
    check_equal [llength $rows] 1 "rows, the toggled Z left out"
    check_equal [lindex $rows 0] {0 Y 1 1.1 8.334} "row of Y, 8.3333 % rounded up"
    check_equal [lrange $latest 1 2] {Z 0} "latest settle"
    lassign [hazard::held_rows $hazard_edges {0 {Y {1.2 1.19 1.29 1.2 0} Z {0 0 1.2 1.2 0}}} 1.2] rows
    check_equal [lindex $rows 0 4] 7.500 "overshoot past VDD"
}

test "hazard: an output off its rail before the edge, or still moving at the end, stops the bench" {
    check_error {hazard::held_rows $hazard_edges {0 {Y {0.6 0.6 1.2 1.2 0} Z {0 0 1.2 1.2 0}}} 1.2} \
        {"output Y sits at 0.6 V before edge 0 (A rise at none), between the rails"}
    check_error {hazard::held_rows $hazard_edges {0 {Y {1.2 1.1 1.2 1.2 0} Z {0 0 1.2 1.15 0}}} 1.2} \
        {"output Z ends edge 0 (A rise at none) at 1.15 V, not within 1 % of VDD of its rail"}
    check_error {hazard::held_rows $hazard_edges {0 {Y {1.2 1.1 1.2 1.2 0} Z {0 0 1.2 1.2 1.2e-9}}} 1.2} \
        {"output Z settles 1150 ps after edge 0 (A rise at none), past 1000 ps"}
}

# Whole bench, through ngspice on stand-in netlists

setup "find ngspice for the hazard tests" {
    need_tool ngspice
}

test "hazard: P at 8 % before CI at 5 % gives a worst of 8 % on a P edge" {
    puts "hazard: stand-in runs through ngspice"
    lassign [hazard_bench p8_ci5 cohard_ao21_1 p8_ci5.spice] status output figures rows
    check_equal $status 0 "exit status ($output)"
    check_equal $figures {worst_pct 8.000} "figures"
    hazard_line $output {^worst: CO held (high|low) at edge P (rise|fall) at G=.,CI=., 8.000 % of VDD}
    check_equal [llength $rows] 14 "table rows"
    check_equal [lindex $rows 8] "CI\trise\tG=0,P=0\tCO\t0\t0.06\t5.000" "row of CI rise at G=0,P=0"
    set log [read_text [file join $scratch hazard p8_ci5 hazard.log]]
    check_equal [regexp -all -line {^hazard_input \d+ (G|P|CI) \S+ \S+$} $log] 42 "input lines"
    hazard_line $log {^hazard_input 2 P 0 1.2$}
    hazard_line $log {^hazard_input 3 P 1.2 0$}
}

test "hazard: P at 5 % before CI at 8 % gives a worst of 8 % on a CI edge" {
    lassign [hazard_bench p5_ci8 cohard_ao21_1 p5_ci8.spice] status output figures
    check_equal $status 0 "exit status ($output)"
    check_equal $figures {worst_pct 8.000} "figures"
    hazard_line $output {^worst: CO held (high|low) at edge CI (rise|fall) at G=.,P=., 8.000 % of VDD}
}

test "hazard: 10.05 % on P edges is marked over the row, 9.95 % on CI edges is not, and the bench passes" {
    lassign [hazard_bench limit cohard_ao21_1 limit.spice] status output figures
    check_equal $status 0 "exit status ($output)"
    check_equal $figures {worst_pct 10.050} "figures"
    hazard_line $output {^edge P rise at G=0,CI=0: CO held low, 10.050 % of VDD \(0.1206 V\), over the 10 % of row hazard_ao21_1$}
    hazard_line $output {^edge CI rise at G=0,P=0: CO held low, 9.950 % of VDD \(0.1194 V\)$}
    hazard_line $output {^hazard: 6 of 14 held outputs over the 10 % of row hazard_ao21_1$}
}

test "hazard: an edge that toggles S and holds CO is judged on CO" {
    lassign [hazard_bench fa_held cohard_fa_1 fa_held.spice] status output figures rows
    check_equal $status 0 "exit status ($output)"
    check_equal $figures {worst_pct 3.000} "figures"
    hazard_line $output {^worst: CO held (high|low) at edge A }
    check_equal [lsort -unique [lmap row $rows {lindex [split $row \t] 3}]] CO "outputs in the table"
}

test "hazard: an excursion of 10.0004 % prints a worst_pct above 10, and 9.9996 % does not" {
    lassign [hazard_bench fine_over cohard_ao21_1 p8_ci5.spice fake_ngspice_over] status output figures rows
    check_equal $status 0 "exit status ($output)"
    check_equal $figures {worst_pct 10.001} "figures past the limit"
    hazard_line $output {^edge P rise at G=0,CI=0: CO held low, 10.001 % of VDD \(0.1200 V\), over the 10 % of row hazard_ao21_1$}
    hazard_line $output {^hazard: 1 of 14 held outputs over the 10 % of row hazard_ao21_1$}
    check_equal [lindex $rows 2] "P\trise\tG=0,CI=0\tCO\t0\t0.120005\t10.001" "table row"
    lassign [hazard_bench fine_under cohard_ao21_1 p8_ci5.spice fake_ngspice_under] status output figures rows
    check_equal $status 0 "exit status ($output)"
    check_equal $figures {worst_pct 10.000} "figures within the limit"
    hazard_line $output {^edge P rise at G=0,CI=0: CO held low, 10.000 % of VDD \(0.1200 V\)$}
    hazard_line $output {^hazard: 0 of 14 held outputs over the 10 % of row hazard_ao21_1$}
}

set hazard_failing 0
foreach {title cell netlist fake expected} {
    "a cell with no held edge" cohard_inv_1 cohard_inv_1.spice ""
        "no input edge of cohard_inv_1 leaves an output at its value, so the bench has nothing to judge"
    "a cell that char/cells.tcl lacks" cohard_tap_1 cohard_inv_1.spice ""
        "cohard_tap_1 is no logic cell in char/cells.tcl"
    "a missing netlist" cohard_ao21_1 no_such_netlist.spice ""
        "no_such_netlist.spice is missing or unreadable"
    "a netlist without the cell" cohard_ao21_1 other_cell.spice ""
        "other_cell.spice holds no subcircuit cohard_ao21_1"
    "a netlist whose cell has a port that no function names" cohard_ao21_1 extra_port.spice ""
        "port VPW of cohard_ao21_1 in"
    "a netlist cut off before .ends" cohard_ao21_1 unclosed.spice ""
        "unclosed.spice: the subcircuit cohard_ao21_1 has no .ends"
    "a netlist line that ngspice cannot parse" cohard_ao21_1 garbled.spice ""
        "ngspice failed"
    "a subcircuit that ngspice cannot find" cohard_ao21_1 unknown_subckt.spice ""
        "unknown subckt: xdut.xmissing"
    "an output between the rails" cohard_ao21_1 mid_output.spice ""
        "output CO sits at 0.6 V before edge 0 (G rise at P=1,CI=1), between the rails"
    "an output at the wrong rail" cohard_ao21_1 inverted.spice ""
        "output CO sits at 0 V before edge 0 (G rise at P=1,CI=1), but its function gives 1"
    "an output that settles late in the window" cohard_ao21_1 slow.spice ""
        "after edge 0 (G rise at P=1,CI=1), past 1000 ps, so the window is too short"
    "ngspice that exits with status 1, whatever it printed" cohard_ao21_1 p8_ci5.spice fake_ngspice_exit
        "ngspice failed (child process exited abnormally)"
    "a garbled line in the ngspice log" cohard_ao21_1 p8_ci5.spice fake_ngspice_garbled
        "cannot read log line 8 'hazard_output 1 CO 1.2 1.1 1.2 1.2 O'"
    "an edge missing from the ngspice log" cohard_ao21_1 p8_ci5.spice fake_ngspice_missing
        "the log has no reading of CO for edge 1 (G fall at P=1,CI=1)"
    "an input whose source ignored its edge" cohard_ao21_1 p8_ci5.spice fake_ngspice_stuck
        "input P ends edge 2 (P rise at G=0,CI=0) at 0 V, not within 1 % of VDD of 1.2 V"
} {
    incr hazard_failing
    test "hazard: $title fails the bench" \
        [list hazard_must_fail failing_$hazard_failing $cell $netlist $fake $expected]
}

test "hazard: a missing header fails the bench" {
    set folder [file join $scratch hazard no_header]
    file mkdir $folder
    set settings [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $hazard_cases no_such_header.spice] \
        SIGNOFF_NETLIST [file join $hazard_cases p8_ci5.spice]]
    lassign [with_environment $settings [list run_script [file join $root char hazard.tcl] cohard_ao21_1]] status output
    check_equal $status 1 "exit status"
    if {[string first "header [file join $hazard_cases no_such_header.spice] is missing or unreadable" $output] < 0} {
        error "unexpected output:\n$output"
    }
}

test "hazard: the bench without SIGNOFF_DIR stops" {
    set settings [list SIGNOFF_DIR "" SIGNOFF_HEADER [file join $cases carry_lead header.spice] \
        SIGNOFF_NETLIST [file join $hazard_cases p8_ci5.spice]]
    lassign [with_environment $settings [list run_script [file join $root char hazard.tcl] cohard_ao21_1]] status output
    check_equal $status 1 "exit status"
    if {[string first "SIGNOFF_DIR is not set" $output] < 0} {
        error "unexpected output:\n$output"
    }
}

# Report

source [file join $root char hazard_report.tcl]
source [file join $root char hazard_check.tcl]

set hazard_good [file join $hazard_cases report good]
set hazard_report_script [file join $root char hazard_report.tcl]

# Copy the good runs to the scratch folder, apply a change, and run the
# writer on them; returns {exit_status output}
proc hazard_report_run {name change} {
    global hazard_good hazard_report_script scratch
    set runs [file join $scratch hazard_report $name]
    file delete -force $runs
    file mkdir [file dirname $runs]
    file copy [file join $hazard_good spec] $runs
    apply [list {runs} $change] $runs
    return [run_script $hazard_report_script -toml [file join $hazard_good cohard.toml] -runs $runs \
        [file join $scratch hazard_report $name.md]]
}

proc hazard_rewrite {path from to} {
    set text [read_text $path]
    if {[string first $from $text] < 0} {
        error "test input $path holds no '$from'"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

proc hazard_report_fails {name change expected} {
    lassign [hazard_report_run $name $change] status output
    check_equal $status 1 "exit status ($output)"
    if {[string first $expected $output] < 0} {
        error "output lacks '$expected':\n$output"
    }
}

test "hazard report: the good runs give each cell's worst edge and every held edge at both corners" {
    lassign [hazard_report_run good {}] status output
    check_equal $status 0 "exit status ($output)"
    set text [read_text [file join $scratch hazard_report good.md]]
    foreach line {
        "| cohard_ao21_1 | 0.384 % at CO, CI fall at G=1,P=1 | 0.554 % at CO, CI fall at G=1,P=1 |"
        "| cohard_fa_1 | **100.919 %** at CO, B fall at A=1,CI=1 | **101.020 %** at CO, B fall at A=1,CI=1 |"
        "| A | fall | B=1,CI=1 | CO high | **87.669 %** | **75.091 %** |"
        "| G | rise | P=1,CI=1 | CO high | 0.176 % | 0.248 % |"
    } {
        if {[string first $line $text] < 0} {
            error "the report lacks '$line':\n$text"
        }
    }
    foreach phrase {"signoff run at commit" "extracted netlist" "straight 50 ps ramp" "4 fF on every output"} {
        if {[string first $phrase $text] < 0} {
            error "the report does not say '$phrase'"
        }
    }
}

test "hazard report: the worst pick takes the larger excursion in both orders" {
    set low [dict create pct 0.384]
    set high [dict create pct 12.500]
    check_equal [cohard::hazard_report::worst [list $low $high]] $high "larger last"
    check_equal [cohard::hazard_report::worst [list $high $low]] $high "larger first"
}

test "hazard report: the bench reader takes only the hazard benches and needs their cells" {
    set benches [cohard::hazard_report::read_benches [file join $hazard_good cohard.toml] hazard 1]
    check_equal [lmap bench $benches {dict get $bench bench}] {hazard_ao21_1 hazard_fa_1} benches
    check_equal [lmap bench $benches {dict get $bench cell}] {cohard_ao21_1 cohard_fa_1} cells
    set path [file join $scratch hazard_report no_cell.toml]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "\[\[bench\]\]\nname = \"hazard_fa_1\"\ncommand = \"tclsh char/hazard.tcl cohard_fa_1\""
    close $channel
    check_error {cohard::hazard_report::read_benches $path hazard 1} [list "$path:1: bench hazard_fa_1 names no cell"]
}

set hazard_report_failing {
    "a missing run folder" {file delete -force [file join $runs hazard_fa_1]}
        "run folder"
    "a missing corner" {file delete -force [file join $runs hazard_fa_1 slow_1p08V_125C]}
        "corner folder"
    "a missing table" {file delete [file join $runs hazard_ao21_1 typ_1p20V_25C hazard.tsv]}
        "hazard.tsv is missing or unreadable"
    "a garbled excursion" {hazard_rewrite [file join $runs hazard_fa_1 typ_1p20V_25C hazard.tsv] "\t0.266\n" "\t0.2G6\n"}
        "hazard.tsv:4: excursion_pct '0.2G6' is not a percentage with three decimals"
    "a row with a column missing" {hazard_rewrite [file join $runs hazard_fa_1 typ_1p20V_25C hazard.tsv] "\tCO\t1\t1.19681" "\tCO\t1.19681"}
        "hazard.tsv:4: 6 columns, expected 7"
    "a doubled row" {hazard_rewrite [file join $runs hazard_fa_1 typ_1p20V_25C hazard.tsv] "A\trise\tB=0,CI=0" "A\tfall\tB=0,CI=0"}
        "hazard.tsv:3: CO at A fall, B=0,CI=0 repeats line 2"
    "an empty table" {close [open [file join $runs hazard_ao21_1 slow_1p08V_125C hazard.tsv] w]}
        "hazard.tsv:1: the file is empty"
    "a bench output without worst_pct" {hazard_rewrite [file join $runs hazard_fa_1 slow_1p08V_125C command.log] "worst_pct = " "worst = "}
        "command.log holds 0 lines of worst_pct, expected one"
    "a worst_pct that is not the table's largest" {hazard_rewrite [file join $runs hazard_fa_1 slow_1p08V_125C command.log] "worst_pct = 101.020" "worst_pct = 75.091"}
        "gives worst_pct = 75.091 but its table's largest excursion is 101.020"
    "corners with different edges" {hazard_rewrite [file join $runs hazard_ao21_1 slow_1p08V_125C hazard.tsv] "G\trise\tP=1,CI=1" "G\trise\tP=1,CI=0"}
        "cohard_ao21_1: the held edges at typ_1p20V_25C differ from those at slow_1p08V_125C"
}
set hazard_report_count 0
foreach {title change expected} $hazard_report_failing {
    incr hazard_report_count
    test "hazard report: $title fails the writer" \
        [list hazard_report_fails failing_$hazard_report_count $change $expected]
}

# Second opinion on the held carry

test "hazard check: the bench's row for CO at A fall, B=1,CI=1 is read from its table" {
    check_equal [cohard::hazard_check::bench_excursion [file join $hazard_good spec hazard_fa_1 typ_1p20V_25C hazard.tsv]] \
        87.669 "bench excursion"
    set path [file join $hazard_good spec hazard_ao21_1 typ_1p20V_25C hazard.tsv]
    check_error {cohard::hazard_check::bench_excursion $path} [list "$path holds 0 rows for CO at A fall, B=1,CI=1"]
}

set hazard_deck_text "vdd = 1.2\nco_rest_v = 1.2\nco_min_v = 0.146844\nco_max_v = 1.23374\nco_end_v = 1.2\ns_end_v = 1.2e-07\nexcursion_pct = 87.763\n"

test "hazard check: 87.763 % from the deck agrees with 87.669 % from the bench, 89.0 % does not" {
    set figures [cohard::hazard_check::figures $hazard_deck_text]
    check_equal [lmap check [cohard::hazard_check::judge $figures 87.669] {lindex $check 0}] {1 1 1 1} "verdicts"
    check_equal [lmap check [cohard::hazard_check::judge $figures 86.7] {lindex $check 0}] {1 1 1 0} "1.063 % apart"
    check_equal [lmap check [cohard::hazard_check::judge [dict set figures s_end_v 1.2] 87.669] {lindex $check 0}] \
        {1 1 0 1} "S left high"
}

test "hazard check: a missing, doubled or garbled deck figure stops the check" {
    check_error {cohard::hazard_check::figures [string map {"co_min_v = 0.146844\n" ""} $hazard_deck_text]} \
        {"the deck printed co_min_v 0 times, expected once"}
    check_error {cohard::hazard_check::figures "$hazard_deck_text${hazard_deck_text}"} {"the deck printed vdd 2 times"}
    check_error {cohard::hazard_check::figures [string map {87.763 eighty} $hazard_deck_text]} \
        {"the deck printed excursion_pct = 'eighty', which is not a number"}
}

# Run the deck on the stand-in full adder, whose CO dips 3 % of VDD on A edges
proc hazard_check_run {name bench_pct} {
    global cases hazard_cases root scratch
    set run [file join $scratch hazard_check $name run]
    file mkdir $run
    file copy -force [file join $cases carry_lead header.spice] [file join $run header.spice]
    file copy -force [file join $hazard_cases fa_held.spice] [file join $run cells.spice]
    set channel [open [file join $run hazard.tsv] w]
    puts $channel [join {input edge state output level extreme_v excursion_pct} \t]
    puts $channel [join [list A fall B=1,CI=1 CO 1 1.164 $bench_pct] \t]
    close $channel
    return [run_script [file join $root char hazard_check.tcl] $run [file join $scratch hazard_check $name deck]]
}

test "hazard check: the deck finds the stand-in's 3 % and agrees with a bench at 3.000 %" {
    puts "hazard check: stand-in runs through ngspice"
    lassign [hazard_check_run agree 3.000] status output
    check_equal $status 0 "exit status ($output)"
    hazard_line $output {^hazard check: CO excursion within 1 % of VDD of the bench: deck 3.000 %, bench 3.000 %, pass$}
}

test "hazard check: a bench at 4.100 % fails the check" {
    lassign [hazard_check_run disagree 4.100] status output
    check_equal $status 1 "exit status ($output)"
    hazard_line $output {^hazard check: CO excursion within 1 % of VDD of the bench: deck 3.000 %, bench 4.100 %, FAIL$}
}

test "hazard check: a run folder without the netlist stops the check" {
    set run [file join $scratch hazard_check no_netlist]
    file mkdir $run
    file copy -force [file join $hazard_good spec hazard_fa_1 typ_1p20V_25C hazard.tsv] $run
    lassign [run_script [file join $root char hazard_check.tcl] $run [file join $scratch hazard_check no_netlist_deck]] status output
    check_equal $status 1 "exit status"
    if {[string first "header.spice: the bench input is missing" $output] < 0} {
        error "unexpected output:\n$output"
    }
}

test "hazard check: a run folder that does not exist stops the check" {
    set run [file join $scratch hazard_check no_such_run]
    lassign [run_script [file join $root char hazard_check.tcl] $run [file join $scratch hazard_check no_such_run_deck]] status output
    check_equal $status 1 "exit status"
    if {[string first "no_such_run/hazard.tsv is missing or unreadable" $output] < 0} {
        error "unexpected output:\n$output"
    }
}
