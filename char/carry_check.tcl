# Carry-lead delays against the Liberty tables

package require Tcl 8.6

namespace eval cohard::carry_check {
    variable here [file dirname [file normalize [info script]]]
    variable cell cohard_ao21_1

    # The bench's point: 18.6 ps input transition, 1 fF load
    variable transition 0.0186
    variable load 0.001
    variable tolerance 0.05

    # Timing groups of the two rising arcs, by related pin and when
    variable arcs {p {P {!G&CI}} ci {CI {!G&P}}}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}
source [file join $cohard::carry_check::here verilog.tcl]

proc cohard::carry_check::fail {message} {
    return -code error -errorcode {CARRY_CHECK} "carry_check: $message"
}

# The two delays that the bench printed, in ps
proc cohard::carry_check::bench_delays {path} {
    variable number
    if {![file isfile $path] || ![file readable $path]} {
        fail "bench output $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set delays {}
    foreach name {p ci} {
        set lines [regexp -all -inline -line "^t_${name}_ps = .*\$" $text]
        if {[llength $lines] != 1} {
            fail "$path holds [llength $lines] lines of t_${name}_ps, expected one"
        }
        set value [string trim [string range [lindex $lines 0] [string length "t_${name}_ps ="] end]]
        if {![regexp $number $value] || $value <= 0} {
            fail "$path gives t_${name}_ps = '$value', which is no positive number"
        }
        dict set delays $name $value
    }
    return $delays
}

# cell_rise of one arc at the bench's point, in ps
proc cohard::carry_check::table_delay {cells related when} {
    variable cell
    variable transition
    variable load
    if {![dict exists $cells $cell pins CO]} {
        fail "the Liberty has no pin CO of $cell"
    }
    set found {}
    foreach group [dict get $cells $cell pins CO timing] {
        if {[dict get $group related] eq $related && [dict get $group when] eq $when} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        fail "the Liberty has [llength $found] timing groups from $related to CO when $when, expected one"
    }
    set table [dict get [lindex $found 0] cell_rise]
    set row [lsearch -exact -real [dict get $table index_1] $transition]
    set column [lsearch -exact -real [dict get $table index_2] $load]
    if {$row < 0 || $column < 0} {
        fail "cell_rise from $related has no point at $transition ns and $load pF"
    }
    return [expr {[lindex [dict get $table values] $row $column] * 1000.0}]
}

# Judge both delays; returns a list of {ok line}
proc cohard::carry_check::judge {bench tables} {
    variable tolerance
    set checks {}
    foreach name {p ci} {
        set measured [dict get $bench $name]
        set table [dict get $tables $name]
        set error [expr {abs($measured - $table) / $table}]
        set ok [expr {$error <= $tolerance}]
        lappend checks [list $ok [format "t_%s: bench %.2f ps, Liberty %.2f ps, %.2f %% apart (at most %g %%), %s" \
            $name $measured $table [expr {100 * $error}] [expr {100 * $tolerance}] [expr {$ok ? "pass" : "FAIL"}]]]
    }
    return $checks
}

proc cohard::carry_check::run {liberty_path log_path} {
    variable arcs
    set cells [cohard::verilog::read_liberty $liberty_path]
    set tables {}
    dict for {name arc} $arcs {
        dict set tables $name [table_delay $cells {*}$arc]
    }
    set failed 0
    foreach check [judge [bench_delays $log_path] $tables] {
        lassign $check ok line
        puts "carry_check: $line"
        if {!$ok} {
            set failed 1
        }
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/carry_check.tcl LIBERTY BENCH_LOG"
        exit 2
    }
    if {[catch {cohard::carry_check::run {*}$argv} failed]} {
        puts stderr $failed
        exit 1
    }
    exit $failed
}
