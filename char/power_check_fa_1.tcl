# Second-opinion S fall energy of cohard_fa_1

package require Tcl 8.6

namespace eval cohard::fa_power {
    variable here [file dirname [file normalize [info script]]]
    variable template [file join $here power_check_fa_1.sp]
    variable default_netlist [file join [file dirname $here] build extracted cohard_fa_1.spice]

    variable cell cohard_fa_1
    variable ports {A B CI S CO VDD VSS}

    # Arcs that hold CO high while S falls: the falling input, the when of
    # its Liberty group and the input states (A B CI) that the when allows
    variable arcs {
        A {when B&CI states {011 111}}
        B {when A&CI states {101 111}}
    }

    # Table points, in ns and pF, and the load on CO, the least of the table
    variable transitions {fast 0.0186 slow 0.0966}
    variable loads {0.001 0.0234 0.108 0.3}
    variable co_load 0.001
    variable ramp_share 0.6

    # Edge time, window and largest time step, in ns and ps. The window ends
    # 3 ns after the slow ramp, where S at 300 fF lies within 0.3 % of VDD of
    # its rail at the slow corner. At 1 fF it is three times the
    # characteriser's, so it takes in about 1 % more of the slow creep of the
    # inner nodes. The 10 ps step gives every energy within 0.05 % of a 1 ps
    # step.
    variable edge_at 0.2
    variable stop 3.4
    variable step_ps 10
    variable settle_band 0.01

    variable tolerance 0.10

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}
source [file join $cohard::fa_power::here power_check.tcl]

proc cohard::fa_power::fail {message} {
    return -code error -errorcode {FA_POWER} $message
}

proc cohard::fa_power::is_number {text} {
    variable number
    return [regexp $number $text]
}

proc cohard::fa_power::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Bench names, each with its falling input, transition and load
proc cohard::fa_power::benches {} {
    variable arcs
    variable transitions
    variable loads
    set result {}
    foreach input [dict keys $arcs] {
        dict for {speed transition} $transitions {
            foreach load $loads {
                set name [string tolower $input]_${speed}_[string map {. p} [format %g [expr {$load * 1000}]]]
                dict set result $name [dict create input $input transition $transition load $load]
            }
        }
    }
    return $result
}

# Conditions

# Truth of a Liberty condition in one state of A, B and CI
proc cohard::fa_power::truth {expression bits} {
    set text ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|*+()^]|\s+|.} $expression] {
        if {[regexp {^[A-Za-z_]} $token]} {
            set place [lsearch -exact {A B CI} $token]
            if {$place < 0} {
                fail "condition '$expression' names $token, which is no input of cohard_fa_1"
            }
            append text [string index $bits $place]
        } elseif {$token in {& *}} {
            append text " && "
        } elseif {$token in {| +}} {
            append text " || "
        } elseif {$token in {! ( ) ^} || [string is space $token]} {
            append text $token
        } else {
            fail "condition '$expression' holds '$token', which this check does not read"
        }
    }
    if {[catch {expr $text} value] || $value ni {0 1}} {
        fail "condition '$expression' is unreadable"
    }
    return $value
}

proc cohard::fa_power::true_states {expression} {
    set result {}
    for {set number 0} {$number < 8} {incr number} {
        set bits [format %d%d%d [expr {$number >> 2 & 1}] [expr {$number >> 1 & 1}] [expr {$number & 1}]]
        if {[truth $expression $bits]} {
            lappend result $bits
        }
    }
    return $result
}

# Liberty figures

# Position of a table point, which must be one of the index values
proc cohard::fa_power::position {values wanted what} {
    set found [lsearch -exact -real $values $wanted]
    if {$found < 0} {
        fail "$what has no point at $wanted (it holds [join $values {, }])"
    }
    return $found
}

# Every table point of the fall_power table of one arc, in pJ
proc cohard::fa_power::arc_table {library pin input when states what} {
    variable transitions
    variable loads
    set matches {}
    set found {}
    foreach group [cohard::power_check::children $pin internal_power] {
        if {[cohard::power_check::attribute $group related_pin "$what internal_power" ""] ne $input} {
            continue
        }
        set text [cohard::power_check::attribute $group when "$what internal_power of $input" ""]
        lappend found [expr {$text eq "" ? "no when" : "\"$text\""}]
        if {$text ne "" && [true_states $text] eq $states} {
            lappend matches $group
        }
    }
    if {[llength $matches] != 1} {
        fail "$what has [llength $matches] internal_power groups related to $input for \"$when\", expected one (found [expr {[llength $found] ? [join $found {, }] : "none"}])"
    }
    set where "$what internal_power of $input when \"$when\", fall_power"
    set tables [cohard::power_check::children [lindex $matches 0] fall_power]
    if {[llength $tables] != 1} {
        fail "$where: found [llength $tables] tables, expected one"
    }
    set table [lindex $tables 0]
    set first [cohard::power_check::table_index $library $table index_1 $where power_lut_template]
    set second [cohard::power_check::table_index $library $table index_2 $where power_lut_template]
    set rows [cohard::power_check::complex $table values $where]
    if {[llength $rows] != [llength $first]} {
        fail "$where has [llength $rows] rows of values for [llength $first] index_1 points"
    }
    set result {}
    foreach transition [dict values $transitions] {
        set row [position $first $transition "$where index_1"]
        set values [cohard::power_check::numbers [lindex $rows $row] "$where values row [expr {$row + 1}]"]
        if {[llength $values] != [llength $second]} {
            fail "$where has [llength $values] values in row [expr {$row + 1}] for [llength $second] index_2 points"
        }
        foreach load $loads {
            dict set result $transition $load [lindex $values [position $second $load "$where index_2"]]
        }
    }
    return $result
}

# Supply and temperature, and the fall_power points of both arcs
proc cohard::fa_power::liberty_figures {path} {
    variable cell
    variable arcs
    set library [cohard::power_check::read_liberty $path]
    set what "$path cell $cell"
    set cell_group [cohard::power_check::child $library cell $cell $path]
    set pin [cohard::power_check::child $cell_group pin S $what]
    set figures {}
    dict for {input arc} $arcs {
        dict set figures energy $input [arc_table $library $pin $input [dict get $arc when] \
            [dict get $arc states] "$what pin S"]
    }
    foreach {name key} {nom_voltage vdd nom_temperature temp} {
        set value [cohard::power_check::attribute $library $name $path]
        if {![is_number $value]} {
            fail "$path: $name is '$value', which is not a number"
        }
        dict set figures $key $value
    }
    return $figures
}

# Deck

proc cohard::fa_power::ramp {transition} {
    variable ramp_share
    return [expr {$transition / $ramp_share}]
}

# Ports of the cell's subcircuit, which must be exactly the expected set
proc cohard::fa_power::netlist_ports {text path} {
    variable cell
    variable ports
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set found [lrange $words 2 end]
            if {[lsort [string toupper $found]] ne [lsort $ports]} {
                fail "$path: $cell has the ports [join $found { }], expected [join $ports { }] in any order"
            }
            return $found
        }
    }
    fail "$path has no subcircuit $cell"
}

# Instance, supply and loads of every bench
proc cohard::fa_power::bench_lines {} {
    variable transitions
    variable co_load
    set lines {}
    dict for {name bench} [benches] {
        set speed [lindex [dict keys $transitions] [lsearch -exact [dict values $transitions] [dict get $bench transition]]]
        set pins [list high high high]
        lset pins [lsearch -exact {A B CI} [dict get $bench input]] $speed
        lappend lines "Vs_$name vdd_$name 0 @VDD@" \
            "X$name [join $pins { }] s_$name co_$name vdd_$name 0 fa_bench" \
            "Cs_$name s_$name 0 [dict get $bench load]p" \
            "Cco_$name co_$name 0 ${co_load}p" ""
    }
    return [join [lrange $lines 0 end-1] \n]
}

# Fill the deck template for a corner and netlist
proc cohard::fa_power::deck_text {corner_name netlist} {
    global env
    variable template
    variable transitions
    variable edge_at
    variable stop
    variable step_ps
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set corner [cohard::power_check::corner $corner_name]
    set netlist [file normalize $netlist]
    set ports [netlist_ports [read_text $netlist netlist] $netlist]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]

    # Fill the benches first, since their lines hold placeholders too
    set text [string map [list @BENCHES@ [bench_lines] @NAMES@ [join [dict keys [benches]] { }]] \
        [read_text $template "deck template"]]
    set map [list \
        @MODELS@ $models \
        @PROCESS@ [dict get $corner process] \
        @TEMP@ [dict get $corner temp] \
        @NETLIST@ $netlist \
        @PORTS@ [join $ports { }] \
        @VDD@ [dict get $corner vdd] \
        @EDGE_AT@ ${edge_at}n \
        @FAST_END@ [format %.6gn [expr {$edge_at + [ramp [dict get $transitions fast]]}]] \
        @SLOW_END@ [format %.6gn [expr {$edge_at + [ramp [dict get $transitions slow]]}]] \
        @STEP@ ${step_ps}p \
        @STOP@ ${stop}n]
    set text [string map $map $text]
    if {[regexp {@[A-Z_0-9]+@} $text left]} {
        fail "$template: placeholder $left has no value"
    }
    return $text
}

# Write the deck and the ngspice start-up file into the run folder
proc cohard::fa_power::prepare {corner_name netlist folder} {
    set text [deck_text $corner_name $netlist]
    return [cohard::power_check::write_deck $folder power_check_fa_1.sp $text]
}

# Leakage currents and bench figures of the deck's output
proc cohard::fa_power::deck_figures {text} {
    set leakage {}
    set bench_figures {}
    set finished 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {![regexp {^(leakage|bench|done)(\s|$)} $line -> kind]} {
            continue
        }
        if {$finished} {
            fail "deck output line $line_number follows the closing line"
        }
        if {$kind eq "done"} {
            set finished 1
            continue
        }
        set fields {}
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {![regexp {^(\w+)=(.*)$} $word -> key value]} {
                fail "deck output line $line_number: unreadable field '$word' in '$line'"
            }
            dict set fields $key $value
        }
        if {$kind eq "leakage"} {
            set keys {a b current}
        } else {
            set keys {name charge s_start s_end co_start co_end co_low}
        }
        foreach key $keys {
            if {![dict exists $fields $key]} {
                fail "deck output line $line_number: no $key in '$line'"
            }
            if {$key ne "name" && ![is_number [dict get $fields $key]]} {
                fail "deck output line $line_number: $key = '[dict get $fields $key]' is not a number"
            }
        }
        if {$kind eq "leakage"} {
            set name [dict get $fields a][dict get $fields b]1
            set store leakage
            set value [dict get $fields current]
        } else {
            set name [dict get $fields name]
            set store bench_figures
            set value [dict remove $fields name]
        }
        if {[dict exists [set $store] $name]} {
            fail "deck output line $line_number: $kind $name appears twice"
        }
        dict set $store $name $value
    }
    if {!$finished} {
        fail "the deck output ends before its closing line"
    }
    foreach state {111 011 101} {
        if {![dict exists $leakage $state]} {
            fail "the deck printed no leakage for state $state (A B CI)"
        }
    }
    foreach name [dict keys [benches]] {
        if {![dict exists $bench_figures $name]} {
            fail "the deck printed no figures for bench $name"
        }
    }
    return [dict create leakage $leakage benches $bench_figures]
}

# Internal energy of one bench, in J: supply energy less the leakage of the
# first state up to the input's midpoint and of the final state after it,
# less the charge that VDD puts on a load that rose
proc cohard::fa_power::bench_energy {name figures vdd} {
    variable edge_at
    variable stop
    variable co_load
    variable settle_band
    set bench [dict get [benches] $name]
    set values [dict get $figures benches $name]
    set final [dict get {A 011 B 101} [dict get $bench input]]

    # Check that S falls from rail to rail and CO ends where it began
    foreach {key rail label} [list s_start $vdd "S at the start" s_end 0 "S at the end" \
            co_start $vdd "CO at the start" co_end $vdd "CO at the end"] {
        set value [dict get $values $key]
        if {abs($value - $rail) > $settle_band * $vdd} {
            fail "bench $name: $label is $value V, not within [format %g [expr {$settle_band * 100}]] % of VDD of $rail V"
        }
    }

    set window [expr {$stop * 1e-9}]
    set middle [expr {($edge_at + [ramp [dict get $bench transition]] / 2) * 1e-9}]
    set first [expr {-$vdd * [dict get $figures leakage 111]}]
    set last [expr {-$vdd * [dict get $figures leakage $final]}]
    set leaked [expr {$first * $middle + $last * ($window - $middle)}]
    set charged 0.0
    foreach {output load} [list s [expr {[dict get $bench load] * 1e-12}] co [expr {$co_load * 1e-12}]] {
        set rise [expr {[dict get $values ${output}_end] - [dict get $values ${output}_start]}]
        if {$rise > 0} {
            set charged [expr {$charged + $load * $vdd * $rise}]
        }
    }
    return [expr {-$vdd * [dict get $values charge] - $leaked - $charged}]
}

# Judgement

proc cohard::fa_power::within {liberty deck} {
    variable tolerance
    return [expr {abs($liberty - $deck) <= $tolerance * abs($deck)}]
}

# One check line; returns {ok line}
proc cohard::fa_power::check_point {input when transition load liberty deck co_low} {
    set ok [within $liberty $deck]
    set ratio none
    if {$deck != 0} {
        set ratio [format %.4f [expr {double($liberty) / $deck}]]
    }
    return [list $ok [format "fall_power of S related to %s when \"%s\" at %s ns, %s pF: liberty %s pJ, deck %.6g pJ, ratio %s, CO down to %.3f V, %s" \
        $input $when $transition $load $liberty $deck $ratio $co_low [expr {$ok ? "pass" : "FAIL"}]]]
}

# Compare the Liberty with the deck; returns a list of {ok line}
proc cohard::fa_power::judge {liberty deck corner_name} {
    variable arcs
    set corner [cohard::power_check::corner $corner_name]
    set vdd [dict get $corner vdd]
    set checks [list \
        [cohard::power_check::check_value "supply of the Liberty" V [dict get $liberty vdd] $vdd] \
        [cohard::power_check::check_value "temperature of the Liberty" C [dict get $liberty temp] \
            [dict get $corner temp]]]
    dict for {name bench} [benches] {
        set input [dict get $bench input]
        set transition [dict get $bench transition]
        set load [dict get $bench load]
        set energy [expr {[bench_energy $name $deck $vdd] * 1e12}]
        lappend checks [check_point $input [dict get $arcs $input when] $transition $load \
            [dict get $liberty energy $input $transition $load] $energy [dict get $deck benches $name co_low]]
    }
    return $checks
}

# Run the whole check; returns the number of failed checks
proc cohard::fa_power::main {liberty_path corner_name folder netlist} {
    variable cell
    variable tolerance
    variable co_load
    cohard::power_check::corner $corner_name
    puts "fa power check: $cell in [file normalize $liberty_path] at $corner_name"
    set liberty [liberty_figures $liberty_path]
    puts "fa power check: the Liberty holds both fall_power tables at every point"

    set deck [prepare $corner_name $netlist $folder]
    puts "fa power check: running [file tail $deck] in [file normalize $folder], [dict size [benches]] benches with $co_load pF on CO"
    set started [clock milliseconds]
    set output [cohard::power_check::run_deck $deck]
    puts "fa power check: ngspice took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

    set checks [judge $liberty [deck_figures $output] $corner_name]
    puts "fa power check: energy within [format %g [expr {$tolerance * 100}]] % of the deck"
    set failures 0
    foreach check $checks {
        lassign $check ok line
        puts $line
        if {!$ok} {
            incr failures
        }
    }
    return $failures
}

# Run the check when called as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {3 4}} {
        puts stderr "usage: tclsh char/power_check_fa_1.tcl LIBERTY CORNER FOLDER ?NETLIST?"
        exit 1
    }
    lassign $argv liberty corner folder netlist
    if {$netlist eq ""} {
        set netlist $cohard::fa_power::default_netlist
    }
    if {[catch {cohard::fa_power::main $liberty $corner $folder $netlist} failures]} {
        puts stderr "fa power check: $failures"
        exit 1
    }
    if {$failures > 0} {
        puts "fa power check: $failures checks failed"
        exit 1
    }
    puts "fa power check: every check passes"
}
