# Liberty characteriser tests

source [file join $root char liberty.tcl]
source [file join $root char verilog.tcl]

set liberty_limits [file join $root signoff cohard.limits.toml]
set liberty_netlists [file join $cases liberty_netlists]
set liberty_scratch [file join $scratch liberty]
file mkdir $liberty_scratch

proc liberty_function {cell output} {
    return [dict get $cohard::cells::logic $cell $output]
}

proc liberty_arcs {cell inputs} {
    return [cohard::liberty::arcs $inputs [dict get $cohard::cells::logic $cell]]
}

# Input states in which a when condition holds
proc liberty_allowed {when names} {
    set allowed {}
    foreach state [cohard::liberty::states $names] {
        if {[cohard::liberty::evaluate $when $state]} {
            lappend allowed [cohard::liberty::state_bits $state]
        }
    }
    return $allowed
}

# Functions

test "liberty: the four cells' functions match their truth tables" {
    foreach state [cohard::liberty::states {A}] {
        check_equal [cohard::liberty::evaluate [liberty_function cohard_inv_1 Y] $state] \
            [expr {![dict get $state A]}] "cohard_inv_1 Y at $state"
    }
    foreach state [cohard::liberty::states {A B}] {
        check_equal [cohard::liberty::evaluate [liberty_function cohard_xor2_1 Y] $state] \
            [expr {[dict get $state A] != [dict get $state B]}] "cohard_xor2_1 Y at $state"
    }
    foreach state [cohard::liberty::states {G P CI}] {
        check_equal [cohard::liberty::evaluate [liberty_function cohard_ao21_1 CO] $state] \
            [expr {[dict get $state G] || ([dict get $state P] && [dict get $state CI])}] \
            "cohard_ao21_1 CO at $state"
    }
    foreach state [cohard::liberty::states {A B CI}] {
        set sum [expr {[dict get $state A] + [dict get $state B] + [dict get $state CI]}]
        check_equal [cohard::liberty::evaluate [liberty_function cohard_fa_1 S] $state] \
            [expr {$sum % 2}] "cohard_fa_1 S at $state"
        check_equal [cohard::liberty::evaluate [liberty_function cohard_fa_1 CO] $state] \
            [expr {$sum >= 2}] "cohard_fa_1 CO at $state"
    }
}

test "liberty: a function that names an unknown input fails" {
    check_error {cohard::liberty::evaluate "A & C" {A 1 B 0}} \
        {"liberty: function 'A & C' names C, which is no input"}
}

test "liberty: a function with an operator the reader does not take fails" {
    check_error {cohard::liberty::evaluate "A + B" {A 1 B 0}} \
        {"liberty: function 'A + B' holds an operator this characteriser does not read"}
    check_error {cohard::liberty::evaluate "A'" {A 1}} {"function 'A'' holds an operator"}
}

test "liberty: a garbled function fails naming the function" {
    check_error {cohard::liberty::evaluate "(A & B" {A 1 B 0}} {"liberty:" "'(A & B'"}
    check_error {cohard::liberty::evaluate "A B" {A 1 B 0}} {"liberty:" "'A B'"}
}

# Arcs

test "liberty: cohard_inv_1 gives one negative_unate group with an empty when and two sweeps" {
    lassign [liberty_arcs cohard_inv_1 {A}] sweeps groups
    check_equal [llength $groups] 1 "groups"
    set group [lindex $groups 0]
    check_equal [dict get $group output]/[dict get $group input]/[dict get $group sense] \
        Y/A/negative_unate "group"
    check_equal [dict get $group when] "" "when"
    check_equal [lmap sweep $sweeps {list [dict get $sweep edge] [dict get $sweep outputs]}] \
        {{rise {Y fall}} {fall {Y rise}}} "sweeps"
}

test "liberty: cohard_xor2_1 gives four groups on !B, B, !A and A and eight sweeps" {
    lassign [liberty_arcs cohard_xor2_1 {A B}] sweeps groups
    check_equal [lmap group $groups {list [dict get $group input] [dict get $group sense] [dict get $group when]}] \
        {{A positive_unate !B} {A negative_unate B} {B positive_unate !A} {B negative_unate A}} "groups"
    check_equal [llength $sweeps] 8 "sweeps"
}

test "liberty: cohard_ao21_1 has three G groups, one for each state with P&CI false" {
    lassign [liberty_arcs cohard_ao21_1 {G P CI}] sweeps groups
    set allowed {}
    foreach group $groups {
        if {[dict get $group input] ne "G"} {
            continue
        }
        check_equal [dict get $group sense] positive_unate "G sense"
        set states [liberty_allowed [dict get $group when] {P CI}]
        check_equal [llength $states] 1 "states (P CI) that '[dict get $group when]' allows"
        lappend allowed {*}$states
    }
    check_equal [lsort $allowed] {00 01 10} "states of the G groups"
}

test "liberty: every group of the four cells allows exactly one side state" {
    foreach {cell inputs} {cohard_inv_1 {A} cohard_xor2_1 {A B} cohard_ao21_1 {G P CI} cohard_fa_1 {A B CI}} {
        lassign [liberty_arcs $cell $inputs] sweeps groups
        foreach group $groups {
            set others [lsearch -all -inline -exact -not $inputs [dict get $group input]]
            if {[dict get $group when] eq ""} {
                check_equal $others {} "$cell: inputs beside one whose group has no when"
                continue
            }
            set states [liberty_allowed [dict get $group when] $others]
            check_equal [llength $states] 1 \
                "$cell [dict get $group output] on [dict get $group input]: states that '[dict get $group when]' allows"
        }
    }
}

test "liberty: cohard_fa_1 has 24 sweeps, each toggling S, and 12 S groups, positive where the other inputs agree" {
    lassign [liberty_arcs cohard_fa_1 {A B CI}] sweeps groups
    check_equal [llength $sweeps] 24 "sweeps"
    foreach sweep $sweeps {
        if {[lindex [dict keys [dict get $sweep outputs]] 0] ne "S"} {
            error "a sweep does not toggle S first: $sweep"
        }
    }
    set count 0
    foreach group $groups {
        if {[dict get $group output] ne "S"} {
            continue
        }
        incr count
        set others [lsearch -all -inline -exact -not {A B CI} [dict get $group input]]
        set state [liberty_allowed [dict get $group when] $others]
        set agree [expr {[string index $state 0] eq [string index $state 1]}]
        check_equal [dict get $group sense] [expr {$agree ? "positive_unate" : "negative_unate"}] \
            "sense of S on [dict get $group input] when [dict get $group when]"
    }
    check_equal $count 12 "S groups"
}

# Conditions

test "liberty: states counts up with the first name as the high bit" {
    check_equal [cohard::liberty::states {}] {{}} "no names"
    check_equal [cohard::liberty::states {B}] {{B 0} {B 1}} "one name"
    check_equal [cohard::liberty::states {P CI}] {{P 0 CI 0} {P 0 CI 1} {P 1 CI 0} {P 1 CI 1}} "two names"
}

test "liberty: when_text is empty where every state is allowed" {
    check_equal [cohard::liberty::when_text {} {{}}] "" "no side inputs"
    check_equal [cohard::liberty::when_text {B} {{B 0} {B 1}}] "" "both states of B"
    check_equal [cohard::liberty::when_text {P CI} [cohard::liberty::states {P CI}]] "" "all four states"
}

test "liberty: when_text joins the products of the allowed states" {
    check_equal [cohard::liberty::when_text {B} {{B 1}}] "B" "B high"
    check_equal [cohard::liberty::when_text {B} {{B 0}}] "!B" "B low"
    check_equal [cohard::liberty::when_text {P CI} {{P 0 CI 0} {P 1 CI 1}}] "!P&!CI | P&CI" "two states"
}

# Point figures

test "liberty: point_figures gives delay, slew and internal energy of a hand-worked point" {
    # VDD 1.2 V, 100 fF on each output, S rises 0 to 1.2 V and CO falls, the
    # input's midpoint at 0.1 ns and the window 5 ns long.
    # Supplied = -1.2 x -300 fC = 360 fJ.
    # Leakage = 1.2 V x (1 uA x 0.1 ns + 2 uA x 4.9 ns) = 11.88 fJ.
    # Load charge = 1.2 V x 100 fF x 1.2 V = 144 fJ, on S only.
    # Internal = 360 - 11.88 - 144 = 204.12 fJ. The first state's leakage over
    # the whole window gives 210, the final state's 204, a factor of 2 on the
    # load 60.12 or 276.12, a sign error -515.88, the falling CO load as well 60.12.
    set fields {tstop 5e-9 tin 100e-12 i0 -1e-6 ifinal -2e-6 qvdd -300e-15 qin -5e-15
        S.t50 180e-12 S.t20 150e-12 S.t80 210e-12 S.v0 0 S.v1 1.2
        CO.t50 170e-12 CO.t20 190e-12 CO.t80 150e-12 CO.v0 1.2 CO.v1 0}
    set outputs {S rise CO fall}
    lassign [cohard::liberty::point_figures $fields $outputs 1.2 100e-15 S] delay slew energy
    check_equal [format %.4g [expr {$delay * 1e12}]] 80 "S delay, ps"
    check_equal [format %.4g [expr {$slew * 1e12}]] 60 "S slew, ps"
    check_equal [format %.5g [expr {$energy * 1e15}]] 204.12 "S internal energy, fJ"
    lassign [cohard::liberty::point_figures $fields $outputs 1.2 100e-15 CO] delay slew energy
    check_equal [format %.4g [expr {$delay * 1e12}]] 70 "CO delay, ps"
    check_equal [format %.4g [expr {$slew * 1e12}]] 40 "CO slew, ps"
    check_equal [format %.5g [expr {$energy * 1e15}]] 204.12 "CO internal energy, fJ"
}

# Figures from a parsed run

# A parsed run with the same fields at every point, then the given changes
proc liberty_parsed {inputs sweeps changes} {
    set points {}
    set index 0
    foreach sweep $sweeps {
        for {set i 0} {$i < 7} {incr i} {
            for {set j 0} {$j < 7} {incr j} {
                set fields [dict create sweep $index i $i j $j tstop 1e-9 tin 100e-12 i0 0 ifinal 0 \
                    qvdd -100e-15 qin -6e-15]
                dict for {output direction} [dict get $sweep outputs] {
                    lassign [expr {$direction eq "rise" ? {0 1.2} : {1.2 0}}] v0 v1
                    dict set fields $output.t50 150e-12
                    dict set fields $output.t20 130e-12
                    dict set fields $output.t80 170e-12
                    dict set fields $output.v0 $v0
                    dict set fields $output.v1 $v1
                }
                dict set points [list $index $i $j] $fields
            }
        }
        incr index
    }
    foreach {point field value} $changes {
        dict set points $point $field $value
    }
    set leakage {}
    foreach state [cohard::liberty::states $inputs] {
        dict set leakage [cohard::liberty::state_bits $state] -1e-10
    }
    return [dict create leakage $leakage points $points]
}

# Index of the sweep of one input edge in one side state
proc liberty_sweep_index {sweeps input edge side} {
    set index 0
    foreach sweep $sweeps {
        if {[dict get $sweep input] eq $input && [dict get $sweep edge] eq $edge
                && [dict get $sweep side] eq $side} {
            return $index
        }
        incr index
    }
    error "no sweep of $input $edge in $side"
}

test "liberty: pin capacitance is the larger charge over side states, in both orders" {
    set functions [dict get $cohard::cells::logic cohard_xor2_1]
    lassign [cohard::liberty::arcs {A B} $functions] sweeps groups
    set low [liberty_sweep_index $sweeps A rise {B 0}]
    set high [liberty_sweep_index $sweeps A rise {B 1}]
    set corner {name typ_1p20V_25C vdd 1.2 temp 25}
    # 9 fC over 1.2 V is 7.5 fF, 6 fC is 5 fF
    foreach {order large small} [list "B=1 larger" $high $low "B=0 larger" $low $high] {
        set parsed [liberty_parsed {A B} $sweeps [list [list $large 0 0] qin -9e-15 [list $small 0 0] qin -6e-15]]
        set result [cohard::liberty::figures cohard_xor2_1 $corner {A B} $functions $sweeps $groups $parsed]
        check_equal [format %.4g [expr {[dict get $result capacitance A rise] * 1e15}]] 7.5 \
            "A rise capacitance, fF ($order)"
        check_equal [format %.4g [expr {[dict get $result capacitance A fall] * 1e15}]] 5 \
            "A fall capacitance, fF ($order)"
    }
}

test "liberty: cohard_fa_1 books each event under S, in the group of its own side state" {
    set functions [dict get $cohard::cells::logic cohard_fa_1]
    lassign [cohard::liberty::arcs {A B CI} $functions] sweeps groups
    set quiet [liberty_sweep_index $sweeps A rise {B 0 CI 0}]
    set busy [liberty_sweep_index $sweeps A rise {B 1 CI 1}]
    # At 1 fF: 120 - 1.44 = 118.56 fJ and 360 - 1.44 = 358.56 fJ
    set parsed [liberty_parsed {A B CI} $sweeps [list [list $quiet 0 0] qvdd -100e-15 [list $busy 0 0] qvdd -300e-15]]
    set corner {name typ_1p20V_25C vdd 1.2 temp 25}
    set result [cohard::liberty::figures cohard_fa_1 $corner {A B CI} $functions $sweeps $groups $parsed]
    set checked {}
    foreach entry [dict get $result timing] {
        set name "[dict get $entry output] on [dict get $entry input] when [dict get $entry when]"
        set booked [expr {[dict exists $entry rise_power] && [dict exists $entry fall_power]}]
        check_equal $booked [expr {[dict get $entry output] eq "S"}] "internal power of $name"
        switch -- $name {
            "S on A when !B&!CI" {set expected 118.56}
            "S on A when B&CI" {set expected 358.56}
            default {continue}
        }
        check_equal [format %.5g [expr {[lindex [dict get $entry rise_power] 0 0] * 1e15}]] $expected \
            "rise energy of $name at 0,0, fJ"
        lappend checked $name
    }
    check_equal [lsort $checked] {{S on A when !B&!CI} {S on A when B&CI}} "groups checked"
}

# Deck

test "liberty: in every cohard_fa_1 sweep an output that does not toggle holds no load left by an earlier sweep" {
    set functions [dict get $cohard::cells::logic cohard_fa_1]
    lassign [cohard::liberty::arcs {A B CI} $functions] sweeps groups
    set corner [cohard::liberty::corner [cohard::liberty::read_corners $liberty_limits] typ_1p20V_25C]
    set text [cohard::liberty::deck cohard_fa_1 $corner {A B CI S CO VDD VSS} {A B CI} $functions \
        cohard_fa_1.spice $sweeps]

    # Walk the deck, keeping each load's setting and the sweep that made it
    set loads {}
    set sweep -1
    set stale {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^cload_(\S+) \S+ 0 (\S+)$} $line -> net value]} {
            dict set loads $net [list $value -1]
        } elseif {[regexp {^alter cload_(\S+) = (\S+)$} $line -> net value]} {
            dict set loads $net [list $value $sweep]
        } elseif {[regexp {^\* sweep (\d+):} $line -> sweep]} {
        } elseif {[regexp {^tran } $line]} {
            set current [lindex $sweeps $sweep]
            set label "[dict get $current input] [dict get $current edge], [cohard::liberty::product [dict get $current side]]"
            foreach output {S CO} {
                lassign [dict get $loads [string tolower $output]] value made
                if {$output ni [dict keys [dict get $current outputs]] && $made != $sweep && $value eq {$&cl}} {
                    lappend stale "sweep $sweep ($label): $output keeps the swept load of sweep $made"
                }
            }
        }
    }
    if {[llength $stale] > 0} {
        set stale [lsort -dictionary -unique $stale]
        error "[llength $stale] sweeps run with a stale load:\n[join $stale \n]"
    }
}

# Log reader

setup "read the cohard_inv_1 log case" {
    set liberty_log [read_text [file join $cases liberty_log cohard_inv_1.out]]
    set liberty_log_lines [split $liberty_log \n]
    lassign [liberty_arcs cohard_inv_1 {A}] liberty_inv_sweeps liberty_inv_groups
}

# Line number of the first log line matching a pattern
proc liberty_log_line {pattern} {
    set index [lsearch -regexp $::liberty_log_lines $pattern]
    if {$index < 0} {
        error "the log case has no line like '$pattern'"
    }
    return [expr {$index + 1}]
}

# The log case with one line replaced by any number of lines
proc liberty_log_edit {number args} {
    set index [expr {$number - 1}]
    return [join [lreplace $::liberty_log_lines $index $index {*}$args] \n]
}

test "liberty: parse_log reads the cohard_inv_1 log case" {
    set parsed [cohard::liberty::parse_log $liberty_log $liberty_inv_sweeps {A}]
    check_equal [dict get $parsed leakage] {0 6.57052E-11 1 1.44031E-10} "leakage"
    check_equal [dict size [dict get $parsed points]] 98 "points"
    check_equal [dict get $parsed points {1 6 6} Y.t50] 3.53367E-09 "Y.t50 of sweep 1 at 6,6"
    check_equal [dict get $parsed points {0 0 0} qin] -7.04846E-15 "qin of sweep 0 at 0,0"
}

setup "find the lines that the log variants change" {
    set first [liberty_log_line {^point sweep=0 i=0 j=0 }]
    set middle [liberty_log_line {^point sweep=0 i=3 j=4 }]
    set last [liberty_log_line {^point sweep=1 i=6 j=6 }]
    set leakage_1 [liberty_log_line {^leakage state=1 }]
    set done [liberty_log_line {^done$}]
    set first_line [lindex $liberty_log_lines $first-1]
    set middle_line [lindex $liberty_log_lines $middle-1]
    set last_line [lindex $liberty_log_lines $last-1]
    set done_line [lindex $liberty_log_lines $done-1]
}

set liberty_variants [list \
    "a field that is no number" \
        [liberty_log_edit $first [string map {Y.t50=8.20263E-11 Y.t50=$&t50_y} $first_line]] \
        [list "output line $first:" {Y.t50 = '$&t50_y' is no number}] \
    "a missing field" \
        [liberty_log_edit $first [string map {" Y.v1=4.77381E-07" ""} $first_line]] \
        [list "output line $first:" "no Y.v1"] \
    "a missing index" \
        [liberty_log_edit $first [string map {" j=0" ""} $first_line]] \
        [list "output line $first:" "no j"] \
    "a point at i=7, just past the table" \
        [liberty_log_edit $done [string map {i=6 i=7} $last_line] $done_line] \
        [list "output line $done:"] \
    "a point at j=7, just past the table" \
        [liberty_log_edit $done [string map {j=6 j=7} $last_line] $done_line] \
        [list "output line $done:"] \
    "a point at i=-1, just before the table" \
        [liberty_log_edit $done [string map {i=6 i=-1} $last_line] $done_line] \
        [list "output line $done:"] \
    "a point at i=1.5, between rows" \
        [liberty_log_edit $done [string map {i=6 i=1.5} $last_line] $done_line] \
        [list "output line $done:" "1.5"] \
    "a point of sweep 0.5" \
        [liberty_log_edit $done [string map {sweep=1 sweep=0.5} $last_line] $done_line] \
        [list "output line $done:" "0.5"] \
    "a point of sweep 2, past the last sweep" \
        [liberty_log_edit $done [string map {sweep=1 sweep=2} $last_line] $done_line] \
        [list "output line $done:" "sweep = 2 lies outside 0 to 1"] \
    "a point given twice" \
        [liberty_log_edit $first $first_line $first_line] \
        [list "output line [expr {$first + 1}]:" "point 0 0 0 appears twice"] \
    "a missing point" \
        [liberty_log_edit $middle] \
        [list "sweep 0 has no point 3,4"] \
    "a missing leakage state" \
        [liberty_log_edit $leakage_1] \
        [list "no leakage for state 1"] \
    "a leakage state given twice" \
        [liberty_log_edit $done "leakage state=0 power=6.1E-11" $done_line] \
        [list "output line $done:"] \
    "a leakage state the cell does not have" \
        [liberty_log_edit $done "leakage state=2 power=6.1E-11" $done_line] \
        [list "output line $done:"] \
    "an unsettled point" \
        [liberty_log_edit $middle "unsettled sweep=0 i=3 j=4"] \
        [list "sweep 0 point 3,4: an output did not settle"] \
    "no closing line" \
        [liberty_log_edit $done] \
        [list "ngspice output ends before the closing line"] \
    "a line after the closing line" \
        [liberty_log_edit $done $done_line $first_line] \
        [list "output line [expr {$done + 1}] follows the closing line"]]

foreach {title text expected} $liberty_variants {
    test "liberty: parse_log fails on $title" [list apply {{text expected} {
        check_error {cohard::liberty::parse_log $text $::liberty_inv_sweeps {A}} [list "liberty: " {*}$expected]
    }} $text $expected]
}

# Corners

test "liberty: read_corners gives both corners of the limits file" {
    set corners [cohard::liberty::read_corners $liberty_limits]
    check_equal [lmap corner $corners {dict get $corner name}] {typ_1p20V_25C slow_1p08V_125C} "names"
    set slow [cohard::liberty::corner $corners slow_1p08V_125C]
    check_equal [dict get $slow process]/[dict get $slow vdd]/[dict get $slow temp] ss/1.08/125 "slow corner"
    set typical [cohard::liberty::corner $corners typ_1p20V_25C]
    check_equal [dict get $typical process]/[dict get $typical vdd]/[dict get $typical temp] tt/1.20/25 "typical corner"
    check_error {cohard::liberty::corner $corners fast_1p32V_m40C} {"liberty: no corner named fast_1p32V_m40C"}
}

foreach {file expected} {
    garbled_line.toml {"garbled_line.toml:13: unreadable corner line 'vdd 1.08'"}
    garbled_value.toml {"garbled_value.toml:7: corner vdd = 1.2O is neither a string nor a number"}
    no_vdd.toml {"no_vdd.toml: a corner has no vdd"}
    no_corner.toml {"no_corner.toml holds no corner"}
    no_such_limits.toml {"no_such_limits.toml is missing"}
} {
    test "liberty: read_corners fails on [file rootname $file]" [list apply {{file expected} {
        set path [file join $::cases liberty_limits $file]
        check_error {cohard::liberty::read_corners $path} [list "liberty: " {*}$expected]
    }} $file $expected]
}

# Characteriser runs

# Run the characteriser command line, with a stand-in folder first on the PATH
# if one is given; returns {exit_status output figures_written}
proc liberty_cell_run {name cell corner netlist {fake ""}} {
    global env root liberty_scratch
    set folder [file join $liberty_scratch $name $cell]
    file delete -force $folder
    set saved $env(PATH)
    if {$fake ne ""} {
        set env(PATH) [file join $::cases $fake]:$saved
    }
    try {
        lassign [run_script [file join $root char liberty.tcl] cell $cell $corner $netlist $folder] status output
    } finally {
        set env(PATH) $saved
    }
    return [list $status $output [file exists [file join $folder $cell.figures]]]
}

set liberty_failing 0
foreach {title cell corner netlist fake expected} {
    "a missing netlist" cohard_inv_1 typ_1p20V_25C no_such.spice ""
        "no_such.spice is missing"
    "a netlist without the cell's subcircuit" cohard_inv_1 typ_1p20V_25C other_cell.spice ""
        "the netlist has no subcircuit cohard_inv_1"
    "a corner the limits file lacks" cohard_inv_1 fast_1p32V_m40C cohard_inv_1.spice ""
        "no corner named fast_1p32V_m40C"
    "a cell with no logic" cohard_tap_1 typ_1p20V_25C cohard_inv_1.spice ""
        "cohard_tap_1 is no logic cell"
    "ngspice that exits with status 1" cohard_inv_1 typ_1p20V_25C cohard_inv_1.spice liberty_fake_exit
        "ngspice failed"
    "ngspice that prints an Error line and exits with status 0" cohard_inv_1 typ_1p20V_25C cohard_inv_1.spice
        liberty_fake_error "ngspice reported: Error: unknown subckt"
} {
    incr liberty_failing
    test "liberty: $title fails the run and writes no figures" [list apply {{name cell corner netlist fake expected} {
        lassign [liberty_cell_run $name $cell $corner [file join $::liberty_netlists $netlist] $fake] \
            status output written
        check_equal $status 1 "exit status ($output)"
        if {[string first "liberty: " $output] < 0 || [string first $expected $output] < 0} {
            error "output lacks '$expected':\n$output"
        }
        check_equal $written 0 "figures written"
    }} failing_$liberty_failing $cell $corner $netlist $fake $expected]
}

test "liberty: the command line without arguments prints its usage" {
    lassign [run_script [file join $root char liberty.tcl]] status output
    check_equal $status 2 "exit status"
    if {![string match "usage: tclsh char/liberty.tcl cell *" $output]} {
        error "unexpected output:\n$output"
    }
}

# One real run

set liberty_real [file join $liberty_scratch real]
set liberty_real_figures [file join $liberty_real cohard_inv_1 cohard_inv_1.figures]
set liberty_real_lib [file join $liberty_real cohard_typ_1p20V_25C.lib]

# Figures of the real run, or a failure when it wrote none
proc liberty_real_result {} {
    if {![file exists $::liberty_real_figures]} {
        error "the real cohard_inv_1 run wrote no figures"
    }
    return [read_text $::liberty_real_figures]
}

proc liberty_real_entry {} {
    set timing [dict get [liberty_real_result] timing]
    check_equal [llength $timing] 1 "timing groups"
    return [lindex $timing 0]
}

# The real runs take the stand-in inverter, built from the kit's devices,
# because the tests run before any cell is drawn or extracted
test "liberty: a stand-in cohard_inv_1 at typ_1p20V_25C runs through ngspice" {
    need_tool ngspice
    set netlist [file join $liberty_netlists cohard_inv_1.spice]
    file delete -force $liberty_real
    set started [clock milliseconds]
    lassign [run_script [file join $root char liberty.tcl] cell cohard_inv_1 typ_1p20V_25C $netlist \
        [file join $liberty_real cohard_inv_1]] status output
    puts "     ran in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    check_equal $status 0 "exit status ($output)"
}

test "liberty: the real figures hold leakage in both input states" {
    set result [liberty_real_result]
    check_equal [dict keys [dict get $result leakage]] {0 1} "leakage states"
    dict for {state power} [dict get $result leakage] {
        if {!($power > 0 && $power < 1e-9)} {
            error "leakage in state $state is $power W"
        }
    }
}

test "liberty: the real delays and slews are positive at point 0,0" {
    set entry [liberty_real_entry]
    foreach name {cell_rise rise_transition cell_fall fall_transition} {
        if {!([lindex [dict get $entry $name] 0 0] > 0)} {
            error "$name at 0,0 is [lindex [dict get $entry $name] 0 0]"
        }
    }
}

test "liberty: the real cell_rise grows with load along every row" {
    set entry [liberty_real_entry]
    set i 0
    foreach row [dict get $entry cell_rise] {
        for {set j 1} {$j < 7} {incr j} {
            if {!([lindex $row $j] > [lindex $row $j-1])} {
                error "cell_rise row $i falls from [lindex $row $j-1] to [lindex $row $j] at column $j"
            }
        }
        incr i
    }
}

test "liberty: the real rise energy at 0.3 pF is under a tenth of C*VDD^2" {
    set entry [liberty_real_entry]
    set vdd [dict get [liberty_real_result] vdd]
    set bound [expr {0.1 * 0.3e-12 * $vdd * $vdd}]
    set i 0
    foreach row [dict get $entry rise_power] {
        if {!([lindex $row 6] < $bound)} {
            error "rise energy at row $i, 0.3 pF is [lindex $row 6] J, over $bound J"
        }
        incr i
    }
}

test "liberty: the real pin capacitance lies between 1 fF and 20 fF" {
    set result [liberty_real_result]
    foreach edge {rise fall} {
        set value [dict get $result capacitance A $edge]
        if {!($value > 1e-15 && $value < 20e-15)} {
            error "A $edge capacitance is $value F"
        }
    }
}

test "liberty: the library command writes a Liberty from the real figures" {
    liberty_real_result
    lassign [run_script [file join $root char liberty.tcl] library typ_1p20V_25C $liberty_real \
        [file join $root lef cohard.lef] $liberty_real_lib cohard_inv_1 cohard_tap_1 cohard_fill_1] status output
    check_equal $status 0 "exit status ($output)"
}

test "liberty: OpenSTA reads the real Liberty with no warning" {
    need_tool sta
    if {![file exists $liberty_real_lib]} {
        error "no Liberty was written from the real run"
    }
    set script [file join $liberty_real read.tcl]
    set channel [open $script w]
    puts $channel "read_liberty $liberty_real_lib"
    puts $channel {puts "cells [llength [get_lib_cells */*]]"}
    close $channel
    lassign [run_in $liberty_real sta -no_init -exit $script] status output
    check_equal $status 0 "exit status ($output)"
    if {[regexp -nocase {warning|error} $output]} {
        error "sta reported:\n$output"
    }
    if {![regexp {(?n)^cells 3$} $output]} {
        error "sta did not read three cells:\n$output"
    }
}

test "liberty: yosys accepts the real Liberty as a cell library" {
    need_tool yosys
    if {![file exists $liberty_real_lib]} {
        error "no Liberty was written from the real run"
    }
    lassign [run_in $liberty_real yosys -q -p "read_liberty -lib $liberty_real_lib"] status output
    check_equal $status 0 "exit status ($output)"
    if {[regexp -nocase {warning|error} $output]} {
        error "yosys reported:\n$output"
    }
}

test "liberty: the library command fails on a cell without figures" {
    lassign [run_script [file join $root char liberty.tcl] library typ_1p20V_25C $liberty_real \
        [file join $root lef cohard.lef] [file join $liberty_real missing.lib] cohard_xor2_1] status output
    check_equal $status 1 "exit status ($output)"
    if {[string first "cohard_xor2_1.figures is missing" $output] < 0} {
        error "unexpected output:\n$output"
    }
    check_equal [file exists [file join $liberty_real missing.lib]] 0 "Liberty written"
}

test "liberty: a window too short to settle fails the run after one try" {
    need_tool ngspice
    set netlist [file join $liberty_netlists cohard_inv_1.spice]
    set folder [file join $liberty_scratch settle cohard_inv_1]
    file delete -force $folder
    file mkdir [file dirname $folder]
    set script [file join $liberty_scratch settle short_window.tcl]
    set run [list cohard::liberty::characterise cohard_inv_1 typ_1p20V_25C $liberty_limits $netlist $folder]
    set channel [open $script w]
    puts $channel [list source [file join $root char liberty.tcl]]
    puts $channel "set cohard::liberty::tail_base 1e-12"
    puts $channel "set cohard::liberty::tail_per_farad 1.0"
    puts $channel "set cohard::liberty::tries 1"
    puts $channel "if {\[catch {$run} message\]} {\n    puts stderr \$message\n    exit 1\n}"
    close $channel
    lassign [run_script $script] status output
    check_equal $status 1 "exit status ($output)"
    if {![regexp {did not settle within the window after 1 tries} $output]} {
        error "output lacks the settle message:\n$output"
    }
    check_equal [file exists [file join $folder cohard_inv_1.figures]] 0 "figures written"
}

# Verilog models

set liberty_verilog_cases [file join $cases liberty_verilog]

setup "read the Liberty case for the Verilog writer" {
    set verilog_cells [cohard::verilog::read_liberty [file join $liberty_verilog_cases cells.lib]]
}

test "verilog: read_liberty gives the cells, pins and timing groups of the case" {
    check_equal [dict keys $verilog_cells] {cohard_inv_1 cohard_xor2_1 cohard_ao21_1 cohard_tap_1} "cells"
    check_equal [dict get $verilog_cells cohard_xor2_1 order] {A B Y} "cohard_xor2_1 pins"
    check_equal [dict get $verilog_cells cohard_xor2_1 pins Y function] "A ^ B" "cohard_xor2_1 Y function"
    set timing [dict get $verilog_cells cohard_xor2_1 pins Y timing]
    check_equal [lmap group $timing {list [dict get $group related] [dict get $group when] [dict get $group sdf_cond]}] \
        {{A !B !B} {A B B}} "cohard_xor2_1 Y timing groups"
    check_equal [dict get $verilog_cells cohard_tap_1 order] {} "cohard_tap_1 pins"
}

test "verilog: table_value reads the second row and first column at 0.0966 ns and 0.0234 pF" {
    set group [lindex [dict get $verilog_cells cohard_inv_1 pins Y timing] 0]
    check_equal [cohard::verilog::table_value [dict get $group cell_rise] cohard_inv_1] 0.021 "cell_rise"
    check_equal [cohard::verilog::table_value [dict get $group cell_fall] cohard_inv_1] 0.051 "cell_fall"
}

# A 3 x 3 cell_rise table around the stated point, with one key changed
proc verilog_table {key value} {
    set table [dict create kind cell_rise index_1 {0.0186 0.0966 0.174} index_2 {0.0234 0.039 0.0648} \
        values {{0.011 0.012 0.013} {0.021 0.022 0.023} {0.031 0.032 0.033}}]
    dict set table $key $value
    return $table
}

test "verilog: a table whose index lacks the stated point fails" {
    check_error {cohard::verilog::table_value [verilog_table index_1 {0.0186 0.0967 0.174}] cell} \
        {"verilog: cell: the cell_rise table has no point at 0.0966 ns and 0.0234 pF"}
    check_error {cohard::verilog::table_value [verilog_table index_2 {0.0233 0.039 0.0648}] cell} \
        {"the cell_rise table has no point at 0.0966 ns and 0.0234 pF"}
}

test "verilog: a table with too few rows fails" {
    check_error {cohard::verilog::table_value [verilog_table values {{0.011 0.012 0.013} {0.021 0.022 0.023}}] cell} \
        {"verilog: cell: the cell_rise table does not match its indices"}
}

test "verilog: a table whose stated row is short fails" {
    check_error {cohard::verilog::table_value [verilog_table values {{0.011 0.012 0.013} {0.021 0.022} {0.031 0.032 0.033}}] cell} \
        {"the cell_rise table does not match its indices"}
}

test "verilog: a table whose first row is short fails" {
    check_error {cohard::verilog::table_value [verilog_table values {{0.011 0.012} {0.021 0.022 0.023} {0.031 0.032 0.033}}] cell} \
        {"the cell_rise table does not match its indices"}
}

foreach {file expected} {
    unreadable.lib {"unreadable.lib:4: unreadable line 'area = 13.1040;'"}
    unbalanced_close.lib {"unbalanced_close.lib:14: unbalanced closing brace"}
    unbalanced_open.lib {"unbalanced_open.lib ends inside library"}
    no_such.lib {"no_such.lib is missing"}
} {
    test "verilog: read_liberty fails on [file rootname $file]" [list apply {{file expected} {
        set path [file join $::liberty_verilog_cases $file]
        check_error {cohard::verilog::read_liberty $path} [list "verilog: " {*}$expected]
    }} $file $expected]
}

# Write the models of a Liberty file and check that both parsers take them
proc verilog_models {liberty name} {
    global root liberty_scratch
    set output [file join $liberty_scratch $name.v]
    file delete $output
    lassign [run_script [file join $root char verilog.tcl] $liberty $output] status message
    check_equal $status 0 "exit status ($message)"
    need_tool iverilog
    lassign [run_in $liberty_scratch iverilog -o [file join $liberty_scratch $name.vvp] $output] status message
    check_equal $status 0 "iverilog exit status ($message)"
    need_tool yosys
    lassign [run_in $liberty_scratch yosys -q -p "read_verilog $output"] status message
    check_equal $status 0 "yosys exit status ($message)"
    if {[regexp -nocase {warning|error} $message]} {
        error "yosys reported:\n$message"
    }
    return [read_text $output]
}

# The default path of a pair is its slowest side state, edge by edge
test "verilog: slower takes the larger rise and the larger fall, in both orders" {
    check_equal [cohard::verilog::slower {0.1 0.5} {0.3 0.2}] {0.3 0.5} "first rise slower"
    check_equal [cohard::verilog::slower {0.3 0.2} {0.1 0.5}] {0.3 0.5} "second rise slower"
    check_equal [cohard::verilog::slower {} {0.1 0.2}] {0.1 0.2} "no earlier pair"
}

test "verilog: the models of the case parse with iverilog and yosys" {
    set text [verilog_models [file join $liberty_verilog_cases cells.lib] case_models]
    foreach line {
        "\t\t(A => Y) = (0.021, 0.051);"
        "\t\tif (!B) (A => Y) = (0.121, 0.151);"
        "\t\tif (B) (A => Y) = (0.221, 0.251);"
        "\t\tif (!P & !CI | !P & CI | P & !CI) (G => CO) = (0.421, 0.451);"
        "\t\tifnone (A => Y) = (0.221, 0.251);"
        "\t\tifnone (G => CO) = (0.421, 0.451);"
        "\tassign CO = G | (P & CI);"
        "module cohard_tap_1 ();"
    } {
        if {[lsearch -exact [split $text \n] $line] < 0} {
            error "the models lack the line '[string trim $line]':\n$text"
        }
    }
}

test "verilog: the models of the real Liberty parse with iverilog and yosys" {
    if {![file exists $liberty_real_lib]} {
        error "no Liberty was written from the real run"
    }
    set text [verilog_models $liberty_real_lib real_models]
    if {![regexp {\(A => Y\) = \(0\.\d+, 0\.\d+\);} $text]} {
        error "the cohard_inv_1 model has no path from A to Y:\n$text"
    }
}
