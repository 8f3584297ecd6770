# Second-opinion held-carry check

package require Tcl 8.6

namespace eval cohard::hazard_check {
    variable deck [file join [file dirname [file normalize [info script]]] hazard_fa_1.sp]

    # The deck's edge, state and output, as the bench's table names them
    variable row {input A edge fall state B=1,CI=1 output CO}

    # Agreement in percent of VDD, and the band around a rail for the levels
    variable tolerance 1.0
    variable rail_band 0.1
    variable names {vdd co_rest_v co_min_v co_max_v co_end_v s_end_v excursion_pct}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable error_lines {error|could not find|abort|timestep too small|checkvalid}
}
source [file join [file dirname [file normalize [info script]]] hazard_report.tcl]
source [file join [file dirname [file normalize [info script]]] second_opinion.tcl]

proc cohard::hazard_check::fail {message} {
    return -code error -errorcode {HAZARD_CHECK} $message
}

# The bench's excursion for the deck's edge, through the report's table reader
proc cohard::hazard_check::bench_excursion {path} {
    variable row
    set found {}
    foreach entry [cohard::hazard_report::read_table $path] {
        set match 1
        dict for {key value} $row {
            if {[dict get $entry $key] ne $value} {
                set match 0
            }
        }
        if {$match} {
            lappend found [dict get $entry pct]
        }
    }
    if {[llength $found] != 1} {
        fail "$path holds [llength $found] rows for [dict get $row output] at\
            [dict get $row input] [dict get $row edge], [dict get $row state], expected one"
    }
    return [lindex $found 0]
}

# Pick the deck's figures out of its output, each exactly once
proc cohard::hazard_check::figures {text} {
    variable names
    variable number
    set figures {}
    foreach name $names {
        set lines [regexp -all -inline -line "^$name = .*\$" $text]
        if {[llength $lines] != 1} {
            fail "the deck printed $name [llength $lines] times, expected once"
        }
        set value [string trim [string range [lindex $lines 0] [string length "$name ="] end]]
        if {![regexp $number $value]} {
            fail "the deck printed $name = '$value', which is not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

proc cohard::hazard_check::verdict {ok} {
    return [expr {$ok ? "pass" : "FAIL"}]
}

# Judge the deck's figures against the bench; a list of {ok line}
proc cohard::hazard_check::judge {figures bench} {
    variable tolerance
    variable rail_band
    set vdd [dict get $figures vdd]
    set band [expr {$rail_band * $vdd}]
    set checks {}

    set rest [dict get $figures co_rest_v]
    set ok [expr {abs($rest - $vdd) <= $band}]
    lappend checks [list $ok "CO sits at $rest V before the edge, within 10 % of VDD of it: [verdict $ok]"]
    set end [dict get $figures co_end_v]
    set ok [expr {abs($end - $vdd) <= $band}]
    lappend checks [list $ok "CO ends at $end V, within 10 % of VDD of it: [verdict $ok]"]
    set sum [dict get $figures s_end_v]
    set ok [expr {abs($sum) <= $band}]
    lappend checks [list $ok "S ends at $sum V, so the edge reached the cell: [verdict $ok]"]

    set deck [dict get $figures excursion_pct]
    set ok [expr {abs($deck - $bench) <= $tolerance}]
    lappend checks [list $ok [format "CO excursion within %g %% of VDD of the bench: deck %.3f %%, bench %s %%, %s" \
        $tolerance $deck $bench [verdict $ok]]]
    return $checks
}

# Run the deck in the scratch folder; returns its output
proc cohard::hazard_check::run_deck {deck scratch} {
    variable error_lines
    if {![file isfile $deck]} {
        fail "$deck: the deck is missing"
    }
    set scratch [file normalize $scratch]
    file copy -force $deck [file join $scratch [file tail $deck]]
    set log [file join $scratch ngspice.log]
    file delete $log

    set here [pwd]
    cd $scratch
    set failed [catch {
        exec env SPICE_USERINIT_DIR=$scratch ngspice -b [file tail $deck] > $log 2>@1
    } message options]
    cd $here

    set text [expr {[file exists $log] ? [cohard::hazard_report::read_file $log "ngspice log"] : ""}]
    if {[regexp -nocase -line "^.*($error_lines).*\$" $text line]} {
        fail "ngspice reported an error: [string trim $line] (see $log)"
    }
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "ngspice exited with status [lindex $code 2] (see $log)"
        }
        fail "could not run ngspice: $message"
    }
    return $text
}

# Run the whole check; returns the number of failed checks
proc cohard::hazard_check::main {run_folder scratch} {
    variable deck
    puts "hazard check: bench run [file normalize $run_folder]"
    set bench [bench_excursion [file join $run_folder hazard.tsv]]
    puts "hazard check: the bench gives CO at A fall, B=1,CI=1 an excursion of $bench % of VDD"

    cohard::second_opinion::prepare $run_folder $scratch
    puts "hazard check: running [file tail $deck] in [file normalize $scratch]"
    set started [clock milliseconds]
    set output [run_deck $deck $scratch]
    puts "hazard check: ngspice took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

    set failures 0
    foreach check [judge [figures $output] $bench] {
        lassign $check ok line
        puts "hazard check: $line"
        if {!$ok} {
            incr failures
        }
    }
    return $failures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/hazard_check.tcl RUN_FOLDER SCRATCH_FOLDER"
        exit 2
    }
    if {[catch {cohard::hazard_check::main {*}$argv} failures]} {
        puts stderr "hazard check: $failures"
        exit 1
    }
    if {$failures > 0} {
        puts "hazard check: $failures checks failed"
        exit 1
    }
    puts "hazard check: every check passes"
}
