# Held-output bench

package require Tcl 8.6

namespace eval hazard {
    variable here [file dirname [file normalize [info script]]]

    # Input edge and load, in seconds and farads; the ramp is straight and
    # runs from 0 to 100 % of the swing in 50 ps
    variable ramp 50e-12
    variable load 4e-15
    variable edge_at 50e-12
    variable window 2e-9
    variable max_step 2e-12

    # Before its edge an output must sit within 10 % of VDD of its rail, and
    # it must be within 1 % of its final rail by half the window, so that the
    # second half shows it settled
    variable rail_band 0.1
    variable settle_band 0.01
    variable settle_share 0.5

    # Every input must start and end each edge within 1 % of VDD of the
    # level that the edge drives it to
    variable input_band 0.01

    variable limits [file join [file dirname $here] signoff cohard.limits.toml]
    variable number_form {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}
source [file join $hazard::here liberty.tcl]

proc hazard::fail {message} {
    return -code error -errorcode {HAZARD} "hazard: $message"
}

proc hazard::read_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc hazard::is_number {text} {
    variable number_form
    return [regexp $number_form $text]
}

# Exact value of a decimal number as {integer power}, worth integer * 10^power
proc hazard::decimal {text} {
    if {![regexp {^([-+]?)([0-9]*)\.?([0-9]*)(?:[eE]([-+]?[0-9]+))?$} $text -> sign whole fraction exponent]
            || "$whole$fraction" eq ""} {
        fail "'$text' is not a decimal number"
    }
    set digits [string trimleft $whole$fraction 0]
    if {$digits eq ""} {
        set digits 0
    }
    set power [expr {($exponent eq "" ? 0 : [scan $exponent %d]) - [string length $fraction]}]
    return [list [expr {$sign eq "-" ? -$digits : $digits}] $power]
}

# Distance of a value from a rail in percent of VDD, rounded up to three
# decimals so that the printed figure is never below the reading. Work in
# exact decimals, because in binary 1.2 - 1.104 would round 8 % up to 8.001.
proc hazard::percent_up {value rail vdd} {
    lassign [decimal $value] value_digits value_power
    lassign [decimal $rail] rail_digits rail_power
    lassign [decimal $vdd] vdd_digits vdd_power
    if {$vdd_digits <= 0} {
        fail "VDD $vdd is not positive"
    }
    set power [expr {min($value_power, $rail_power)}]
    set distance [expr {abs($value_digits * 10**($value_power - $power) - $rail_digits * 10**($rail_power - $power))}]

    # Count thousandths of a percent, rounding up
    set numerator [expr {100000 * $distance}]
    set denominator $vdd_digits
    if {$power >= $vdd_power} {
        set numerator [expr {$numerator * 10**($power - $vdd_power)}]
    } else {
        set denominator [expr {$denominator * 10**($vdd_power - $power)}]
    }
    set thousandths [expr {($numerator + $denominator - 1) / $denominator}]
    return [expr {$thousandths / 1000}].[string range 00[expr {$thousandths % 1000}] end-2 end]
}

# Percentage rounded up to the three decimals that every figure is printed with
proc hazard::pct_text {pct} {
    return [percent_up $pct 0 100]
}

# Supply from the header's .param vdd, else from SIGNOFF_VDD
proc hazard::supply {header_text environment_vdd} {
    if {[regexp -line -nocase {^\s*\.param\s.*?\mvdd\s*=\s*(\S+)} $header_text -> value]} {
        set source "the header's .param vdd"
    } elseif {$environment_vdd ne ""} {
        set value $environment_vdd
        set source SIGNOFF_VDD
    } else {
        fail "the header has no .param vdd and SIGNOFF_VDD is not set"
    }
    if {![is_number $value] || $value <= 0} {
        fail "$source is '$value', not a positive number of volts"
    }
    if {$environment_vdd ne "" && [is_number $environment_vdd] && abs($environment_vdd - $value) > 1e-9} {
        fail "the header's .param vdd is $value V but SIGNOFF_VDD is $environment_vdd V"
    }
    return [expr {double($value)}]
}

# Ports of the cell's subcircuit, which must be closed by .ends
proc hazard::ports {text cell path} {
    regsub -all {\n\+} $text " " text
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$found} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                set found 1
                set ports [lmap word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
                        break
                    }
                    set word
                }]
            }
        } elseif {$keyword eq ".ends"} {
            return $ports
        } elseif {$keyword eq ".subckt"} {
            break
        }
    }
    if {!$found} {
        fail "$path holds no subcircuit $cell"
    }
    fail "$path: the subcircuit $cell has no .ends"
}

# Specification row of a cell's bench: hazard_ao21_1 for cohard_ao21_1
proc hazard::row_name {cell} {
    if {![regexp {^cohard_(.+)$} $cell -> short]} {
        fail "$cell is not named cohard_*, so it has no hazard row"
    }
    return hazard_$short
}

# Largest excursion that a locked row allows, in percent of VDD
proc hazard::read_limit {path row} {
    set text [read_file $path "limits file"]
    set rows {}
    set current ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$current ne ""} {
                lappend rows $current
            }
            set current [expr {$line eq {[[spec]]} ? [dict create line $number] : ""}]
            continue
        }
        if {$current ne "" && [regexp {^(name|figure|max)\s*=\s*(.*?)\s*$} $line -> key value]} {
            regexp {^"(.*)"$} $value -> value
            dict set current $key $value
        }
    }
    if {$current ne ""} {
        lappend rows $current
    }

    set found [lsearch -all -inline -index 1 -exact [lmap entry $rows {
        list $entry [expr {[dict exists $entry name] ? [dict get $entry name] : ""}]
    }] $row]
    if {[llength $found] != 1} {
        fail "$path holds [llength $found] \[\[spec\]\] rows named $row, expected one"
    }
    set entry [lindex $found 0 0]
    set where "$path:[dict get $entry line]"
    if {![dict exists $entry figure] || [dict get $entry figure] ne "$row.worst_pct"} {
        fail "$where: row $row does not judge the figure $row.worst_pct"
    }
    if {![dict exists $entry max] || ![is_number [dict get $entry max]] || [dict get $entry max] <= 0} {
        fail "$where: row $row has no positive max"
    }
    return [dict get $entry max]
}

proc hazard::state_label {side} {
    if {[dict size $side] == 0} {
        return none
    }
    return [join [lmap {name value} $side {string cat $name = $value}] ,]
}

proc hazard::edge_label {edge} {
    return "[dict get $edge input] [dict get $edge edge] at [state_label [dict get $edge side]]"
}

# Every input edge in every side state that leaves some output at its value,
# with the value of each output before and after the edge
proc hazard::edges {inputs functions} {
    set edges {}
    foreach input $inputs {
        set others [lsearch -all -inline -exact -not $inputs $input]
        foreach side [cohard::liberty::states $others] {
            set values {}
            set held {}
            dict for {output function} $functions {
                if {[catch {
                    set low [cohard::liberty::evaluate $function [dict merge $side [list $input 0]]]
                    set high [cohard::liberty::evaluate $function [dict merge $side [list $input 1]]]
                } message]} {
                    fail "output $output: $message"
                }
                dict set values $output [list $low $high]
                if {$low == $high} {
                    lappend held $output
                }
            }
            if {[llength $held] == 0} {
                continue
            }
            foreach edge {rise fall} {
                set levels [dict map {output pair} $values {
                    expr {$edge eq "rise" ? $pair : [lreverse $pair]}
                }]
                lappend edges [dict create input $input edge $edge side $side levels $levels held $held]
            }
        }
    }
    return $edges
}

proc hazard::node {name} {
    return [string tolower $name]
}

proc hazard::deck {cell ports inputs outputs edges vdd header netlist} {
    variable ramp
    variable load
    variable edge_at
    variable window
    variable max_step
    variable settle_band

    set connections {}
    foreach port $ports {
        if {$port in $inputs} {
            lappend connections in_[node $port]
        } elseif {$port in $outputs} {
            lappend connections out_[node $port]
        } elseif {[string equal -nocase $port VDD]} {
            lappend connections supply
        } elseif {[string equal -nocase $port VSS]} {
            lappend connections 0
        } else {
            fail "port $port of $cell is neither an input, an output, VDD nor VSS"
        }
    }

    set lines [list "* held outputs of $cell" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "Vsupply supply 0 $vdd"]
    foreach input $inputs {
        lappend lines "Vin_$input in_[node $input] 0 PWL(0 0 1 0)"
    }
    lappend lines "xdut [join $connections] $cell"
    foreach output $outputs {
        lappend lines "Cload_$output out_[node $output] 0 $load"
    }

    # Run each edge from its own operating point, then read every input, to
    # show that its source followed the edge, and every output
    set edge_end [expr {$edge_at + $ramp}]
    set stop [expr {$edge_at + $window}]
    lappend lines .control "set num_threads=1"
    set index 0
    foreach edge $edges {
        lappend lines "* edge $index: [edge_label $edge]"
        set input [dict get $edge input]
        dict for {name value} [dict get $edge side] {
            set level [expr {$value ? $vdd : 0}]
            lappend lines "alter @vin_[node $name]\[pwl\] = \[ 0 $level 1 $level \]"
        }
        lassign [expr {[dict get $edge edge] eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
        lappend lines "alter @vin_[node $input]\[pwl\] = \[ 0 $from $edge_at $from $edge_end $to \]" \
            "tran $max_step $stop 0 $max_step"
        foreach name $inputs {
            set net v(in_[node $name])
            lappend lines \
                "let hz_start = $net\[0\]" \
                "let hz_end = $net\[length(time) - 1\]" \
                "echo hazard_input $index $name \$&hz_start \$&hz_end"
        }
        foreach output $outputs {
            set net v(out_[node $output])
            set final [expr {[lindex [dict get $edge levels $output] 1] ? $vdd : 0}]
            lappend lines \
                "let hz_start = $net\[0\]" \
                "let hz_low = vecmin($net)" \
                "let hz_high = vecmax($net)" \
                "let hz_end = $net\[length(time) - 1\]" \
                "let hz_settle = vecmax(time * (abs($net - $final) gt [expr {$settle_band * $vdd}]))" \
                "echo hazard_output $index $output \$&hz_start \$&hz_low \$&hz_high \$&hz_end \$&hz_settle"
        }
        lappend lines "destroy all"
        incr index
    }
    lappend lines "echo hazard_done" .endc .end
    return [join $lines \n]\n
}

# Readings of a log, as a dict of outputs (edge index -> output ->
# {start low high end settle}) and inputs (edge index -> input -> {start end})
proc hazard::parse_log {text edges inputs outputs} {
    set error_line {(?i)^\s*(error|fatal)\y|simulation\(s\) aborted|interrupted due to error|timestep too small|no such (command|vector|variable)|unable to (open|find)|undefined parameter|too (few|many) parameters|unknown subckt|not available|failed!}
    set readings {}
    set levels {}
    set done 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp $error_line $line]} {
            fail "ngspice says '[string trim $line]' on log line $number"
        }
        if {![string match hazard_* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set garbled "cannot read log line $number '[string trim $line]'"
        if {$done} {
            fail "log line $number follows the closing line"
        }
        switch -- [lindex $words 0] {
            hazard_done {
                if {[llength $words] != 1} {
                    fail $garbled
                }
                set done 1
            }
            hazard_output {
                set values [lrange $words 3 end]
                lassign $words - index output
                if {[llength $words] != 8 || ![string is digit -strict $index] || $index >= [llength $edges]
                        || $output ni $outputs} {
                    fail $garbled
                }
                foreach value $values {
                    if {![is_number $value]} {
                        fail $garbled
                    }
                }
                lassign $values start low high end
                if {$low > $high || $start < $low || $start > $high || $end < $low || $end > $high} {
                    fail $garbled
                }
                if {[dict exists $readings $index $output]} {
                    fail "edge $index ([edge_label [lindex $edges $index]]) reads $output twice, again on log line $number"
                }
                dict set readings $index $output $values
            }
            hazard_input {
                lassign $words - index input start end
                if {[llength $words] != 5 || ![string is digit -strict $index] || $index >= [llength $edges]
                        || $input ni $inputs || ![is_number $start] || ![is_number $end]} {
                    fail $garbled
                }
                if {[dict exists $levels $index $input]} {
                    fail "edge $index ([edge_label [lindex $edges $index]]) reads input $input twice, again on log line $number"
                }
                dict set levels $index $input [list $start $end]
            }
            default {
                fail $garbled
            }
        }
    }
    if {!$done} {
        fail "the ngspice run stopped before the end of its deck"
    }
    set index 0
    foreach edge $edges {
        foreach output $outputs {
            if {![dict exists $readings $index $output]} {
                fail "the log has no reading of $output for edge $index ([edge_label $edge])"
            }
        }
        foreach input $inputs {
            if {![dict exists $levels $index $input]} {
                fail "the log has no reading of input $input for edge $index ([edge_label $edge])"
            }
        }
        incr index
    }
    return [dict create outputs $readings inputs $levels]
}

# Check that every input started and ended each edge where the deck drives
# it, so that an alter that ngspice ignored cannot pass as a quiet output
proc hazard::check_inputs {edges levels vdd} {
    variable input_band
    set band [expr {$input_band * $vdd}]
    set index 0
    foreach edge $edges {
        set label [edge_label $edge]
        dict for {input reading} [dict get $levels $index] {
            lassign $reading start end
            if {$input eq [dict get $edge input]} {
                set from [expr {[dict get $edge edge] eq "rise" ? 0.0 : $vdd}]
                set to [expr {$vdd - $from}]
            } else {
                set from [expr {[dict get $edge side $input] ? $vdd : 0.0}]
                set to $from
            }
            foreach {when value rail} [list starts $start $from ends $end $to] {
                if {abs($value - $rail) > $band} {
                    fail "input $input $when edge $index ($label) at $value V, not within\
                        [format %g [expr {$input_band * 100}]] % of VDD of [format %g $rail] V,\
                        so ngspice did not drive the edge that the deck asks for"
                }
            }
        }
        incr index
    }
}

# Check the levels and settling of every output, then give one row for each
# held output: {index output level extreme_v pct}, with pct rounded up to
# three decimals, and the latest settle
proc hazard::held_rows {edges readings vdd} {
    variable rail_band
    variable settle_band
    variable settle_share
    variable edge_at
    variable window
    set rows {}
    set latest {0 "" ""}
    set index 0
    foreach edge $edges {
        set label [edge_label $edge]
        dict for {output reading} [dict get $readings $index] {
            lassign $reading start low high end settle
            lassign [dict get $edge levels $output] before after
            set rail [expr {$before ? $vdd : 0.0}]
            if {abs($start - $rail) > $rail_band * $vdd} {
                if {abs($start - ($vdd - $rail)) <= $rail_band * $vdd} {
                    fail "output $output sits at $start V before edge $index ($label), but its function gives $before"
                }
                fail "output $output sits at $start V before edge $index ($label), between the rails"
            }
            set final [expr {$after ? $vdd : 0.0}]
            if {abs($end - $final) > $settle_band * $vdd} {
                fail "output $output ends edge $index ($label) at $end V, not within\
                    [format %g [expr {$settle_band * 100}]] % of VDD of its rail, so the window is too short"
            }
            set after_edge [expr {max(0.0, $settle - $edge_at)}]
            if {$after_edge > $settle_share * $window} {
                fail "output $output settles [format %.0f [expr {$after_edge * 1e12}]] ps after edge $index ($label),\
                    past [format %.0f [expr {$settle_share * $window * 1e12}]] ps, so the window is too short to show it settled"
            }
            if {$after_edge > [lindex $latest 0]} {
                set latest [list $after_edge $output $index]
            }
            # Count an overshoot past the rail as well as a dip towards the other one
            if {$output in [dict get $edge held]} {
                set pct [percent_up $low $rail $vdd]
                set high_pct [percent_up $high $rail $vdd]
                if {$high_pct > $pct} {
                    set pct $high_pct
                }
                set extreme [expr {abs($low - $rail) >= abs($high - $rail) ? $low : $high}]
                lappend rows [list $index $output $before $extreme $pct]
            }
        }
        incr index
    }
    return [list $rows $latest]
}

# Row with the largest excursion; the first wins a tie
proc hazard::worst {rows} {
    if {[llength $rows] == 0} {
        fail "no held output to choose from"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 4] > [lindex $best 4]} {
            set best $row
        }
    }
    return $best
}

# One summary line of a held output, marked when past the row's limit
proc hazard::summary_line {edge row limit row_name} {
    lassign $row index output level extreme pct
    set line [format "edge %s: %s held %s, %s %% of VDD (%.4f V)" \
        [edge_label $edge] $output [expr {$level ? "high" : "low"}] [pct_text $pct] $extreme]
    if {$pct > $limit} {
        append line ", over the [format %g $limit] % of row $row_name"
    }
    return $line
}

proc hazard::run {cell} {
    global env
    variable ramp
    variable load
    variable window
    variable max_step
    variable limits
    foreach setting {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists env($setting)] || $env($setting) eq ""} {
            fail "$setting is not set"
        }
    }

    # Read the cell's functions, the corner's supply and the cell's ports
    if {![dict exists $cohard::cells::logic $cell]} {
        fail "$cell is no logic cell in char/cells.tcl"
    }
    set functions [dict get $cohard::cells::logic $cell]
    set outputs [dict keys $functions]
    set names [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [dict values $functions]]]
    set folder [file normalize $env(SIGNOFF_DIR)]
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set vdd [supply [read_file $header header] \
        [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : ""}]]
    set ports [ports [read_file $netlist netlist] $cell $netlist]
    foreach name [concat $outputs $names] {
        if {$name ni $ports} {
            fail "the subcircuit $cell in $netlist has no port $name"
        }
    }
    set inputs [lmap port $ports {
        if {$port in $outputs || [string toupper $port] in {VDD VSS}} {
            continue
        }
        if {$port ni $names} {
            fail "port $port of $cell in $netlist is none of its functions' inputs, an output, VDD and VSS"
        }
        set port
    }]

    # Find the held edges and the row that judges them
    set edges [edges $inputs $functions]
    set edge_count [expr {2 * [llength $inputs] << ([llength $inputs] - 1)}]
    if {[llength $edges] == 0} {
        fail "no input edge of $cell leaves an output at its value, so the bench has nothing to judge"
    }
    set row_name [row_name $cell]
    set limit [read_limit $limits $row_name]
    puts [format "hazard: %s at %g V, %d of %d input edges hold an output" \
        $cell $vdd [llength $edges] $edge_count]
    puts [format "hazard: %g ps ramp from 0 to 100 %% of the swing, %g fF on every output,\
        %g ps window, %g ps largest step" [expr {$ramp * 1e12}] [expr {$load * 1e15}] \
        [expr {$window * 1e12}] [expr {$max_step * 1e12}]]

    # Write the deck and run one single-threaded ngspice in the run folder
    set deck_path [file join $folder hazard.sp]
    set log_path [file join $folder hazard.log]
    set channel [open $deck_path w]
    puts -nonewline $channel [deck $cell $ports $inputs $outputs $edges $vdd $header $netlist]
    close $channel
    set started [clock milliseconds]
    cd $folder
    if {[catch {exec ngspice -b $deck_path > $log_path 2>@1} message]} {
        set lines [split [string trim [read_file $log_path log]] \n]
        set shown [lsearch -all -inline -regexp $lines {(?i)error|unknown|unable}]
        if {[llength $shown] == 0} {
            set shown [lrange $lines end-2 end]
        }
        fail "ngspice failed ($message): [join [lrange $shown 0 2] { / }]; see $log_path"
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set readings [parse_log [read_file $log_path log] $edges $inputs $outputs]
    check_inputs $edges [dict get $readings inputs] $vdd
    lassign [held_rows $edges [dict get $readings outputs] $vdd] rows latest

    # Report every held output and write the table
    set table [list [join {input edge state output level extreme_v excursion_pct} \t]]
    set over 0
    foreach row $rows {
        lassign $row index output level extreme pct
        set edge [lindex $edges $index]
        puts [summary_line $edge $row $limit $row_name]
        if {$pct > $limit} {
            incr over
        }
        lappend table [join [list [dict get $edge input] [dict get $edge edge] \
            [state_label [dict get $edge side]] $output $level \
            [format %.6g $extreme] [pct_text $pct]] \t]
    }
    set channel [open [file join $folder hazard.tsv] w]
    puts $channel [join $table \n]
    close $channel

    lassign $latest settle settle_output settle_index
    if {$settle_output eq ""} {
        puts "hazard: every output stayed within 1 % of VDD of its final rail"
    } else {
        puts [format "hazard: the last output to settle is %s at edge %s, %.0f ps after the edge starts,\
            in a %g ps window" $settle_output [edge_label [lindex $edges $settle_index]] \
            [expr {$settle * 1e12}] [expr {$window * 1e12}]]
    }
    puts [format "hazard: ngspice ran %d edges in %.1f s" [llength $edges] $seconds]
    puts "hazard: $over of [llength $rows] held outputs over the [format %g $limit] % of row $row_name"
    set best [worst $rows]
    lassign $best index output level extreme pct
    puts [format "worst: %s held %s at edge %s, %s %% of VDD (%.4f V)" \
        $output [expr {$level ? "high" : "low"}] [edge_label [lindex $edges $index]] [pct_text $pct] $extreme]
    puts "worst_pct = [pct_text $pct]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh char/hazard.tcl CELL"
        exit 2
    }
    if {[catch {hazard::run [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
