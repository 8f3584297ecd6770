# Second-opinion strike check

package require Tcl 8.6

namespace eval cohard::second_opinion {
    variable deck [file join [file dirname [file normalize [info script]]] strike_inv_1.sp]
    variable step_fc 0.5
    variable integral_tolerance 0.01
    variable rows {nmos {Y A=0} pmos {Y A=1}}
    variable strike_figures {steps flipped fc set_fc charge_fc rest_v extreme_v moved}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable error_lines {error|could not find|abort|timestep too small|checkvalid}
}
source [file join [file dirname [file normalize [info script]]] qcrit_report.tcl]

proc cohard::second_opinion::is_number {text} {
    variable number
    return [regexp $number $text]
}

# Read the bench result of every strike that the deck repeats, through the
# report's table reader, which refuses any garbled row
proc cohard::second_opinion::bench_results {path} {
    variable rows
    set table [cohard::qcrit::read_table $path]
    set results {}
    foreach {strike row} $rows {
        lassign $row node vector
        foreach entry $table {
            if {[dict get $entry node] eq $node && [dict get $entry vector] eq $vector
                    && [dict get $entry strike] eq $strike} {
                dict set results $strike [dict get $entry result]
            }
        }
        if {![dict exists $results $strike]} {
            error "$path: no row for node $node, vector $vector, strike $strike"
        }
    }
    return $results
}

# Pick the figures out of the deck output
proc cohard::second_opinion::figures {text} {
    variable rows
    variable strike_figures
    set names {vdd}
    foreach {strike row} $rows {
        foreach name $strike_figures {
            lappend names ${strike}_$name
        }
    }

    set figures {}
    foreach name $names {
        set lines [regexp -all -inline -line "^$name = .*\$" $text]
        if {[llength $lines] == 0} {
            error "the deck printed no $name"
        }
        if {[llength $lines] > 1} {
            error "the deck printed $name [llength $lines] times"
        }
        set value [string trim [string range [lindex $lines 0] [string length "$name ="] end]]
        if {![is_number $value]} {
            error "the deck printed $name = '$value', which is not a number"
        }
        dict set figures $name $value
    }

    # Check the flags
    foreach {strike row} $rows {
        foreach flag {flipped moved} {
            if {[dict get $figures ${strike}_$flag] ni {0 1}} {
                error "the deck printed ${strike}_$flag = '[dict get $figures ${strike}_$flag]', expected 0 or 1"
            }
        }
    }
    return $figures
}

proc cohard::second_opinion::verdict {ok} {
    return [expr {$ok ? "pass" : "FAIL"}]
}

proc cohard::second_opinion::check_moved {strike rest extreme moved} {
    set ok [expr {$moved == 1}]
    return [list $ok "$strike strike moves Y towards the opposite rail: rest $rest V, extreme $extreme V, [verdict $ok]"]
}

# Charges agree within one bisection step, and above_128 agrees only with itself
proc cohard::second_opinion::check_charge {strike deck bench} {
    variable step_fc
    if {[is_number $deck] && [is_number $bench]} {
        set ok [expr {abs($deck - $bench) <= $step_fc + 1e-9}]
    } else {
        set ok [expr {$deck eq "above_128" && $bench eq "above_128"}]
    }
    return [list $ok "$strike largest charge that held within $step_fc fC of the bench: deck $deck fC, bench $bench fC, [verdict $ok]"]
}

proc cohard::second_opinion::check_integral {strike set integrated} {
    variable integral_tolerance
    set ok [expr {$set > 0 && abs($integrated - $set) <= $integral_tolerance * $set}]
    set percent [format %g [expr {$integral_tolerance * 100}]]
    return [list $ok "$strike integrated charge within $percent % of the set charge: integrated $integrated fC, set $set fC, [verdict $ok]"]
}

# Judge the deck figures against the bench results; a list of {ok line}
proc cohard::second_opinion::judge {figures bench} {
    variable rows
    variable step_fc
    set checks {}
    foreach {strike row} $rows {
        set figure [lmap name {rest_v extreme_v moved flipped fc set_fc charge_fc} {
            dict get $figures ${strike}_$name
        }]
        lassign $figure rest extreme moved flipped fc set_fc charge_fc
        # The bench reports the largest charge that held, one step under the
        # first charge of the sweep that flipped Y
        set deck [expr {$flipped ? $fc - $step_fc : "above_128"}]
        lappend checks [check_moved $strike $rest $extreme $moved]
        lappend checks [check_charge $strike $deck [dict get $bench $strike]]
        lappend checks [check_integral $strike $set_fc $charge_fc]
    }
    return $checks
}

# Copy the bench inputs and write the ngspice start-up file
proc cohard::second_opinion::prepare {run_folder scratch} {
    global env
    foreach name {header.spice cells.spice} {
        set path [file join $run_folder $name]
        if {![file isfile $path] || ![file readable $path]} {
            error "$path: the bench input is missing"
        }
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set osdi_folder [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set osdi_files [lsort [glob -nocomplain -directory $osdi_folder *.osdi]]
    if {[llength $osdi_files] == 0} {
        error "$osdi_folder holds no .osdi file"
    }

    file mkdir $scratch
    foreach name {header.spice cells.spice} {
        file copy -force [file join $run_folder $name] [file join $scratch $name]
    }
    set channel [open [file join $scratch .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach path $osdi_files {
        puts $channel "osdi $path"
    }
    close $channel
}

# Run the deck in the scratch folder; returns its standard output
proc cohard::second_opinion::run_deck {deck scratch} {
    variable error_lines
    if {![file isfile $deck]} {
        error "$deck: the deck is missing"
    }
    set scratch [file normalize $scratch]
    file copy -force $deck [file join $scratch [file tail $deck]]
    set log [file join $scratch ngspice.log]
    set errors [file join $scratch ngspice.err]
    file delete $log $errors

    set here [pwd]
    cd $scratch
    set failed [catch {
        exec env SPICE_USERINIT_DIR=$scratch ngspice -b [file tail $deck] > $log 2> $errors
    } message options]
    cd $here

    # Report the first error line before the exit status
    set output ""
    foreach path [list $errors $log] {
        if {[file exists $path]} {
            set channel [open $path r]
            set text [read $channel]
            close $channel
            if {[regexp -nocase -line "^.*($error_lines).*\$" $text line]} {
                error "ngspice reported an error: [string trim $line] (see $path)"
            }
            if {$path eq $log} {
                set output $text
            }
        }
    }
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with status [lindex $code 2] (see $log)"
        }
        error "could not run ngspice: $message"
    }
    return $output
}

# Run the whole check; returns the number of failed checks
proc cohard::second_opinion::main {run_folder scratch} {
    variable deck
    puts "second opinion: bench run [file normalize $run_folder]"
    set bench [bench_results [file join $run_folder qcrit.tsv]]
    puts "second opinion: bench results [join [lmap {strike result} $bench {string cat "$strike $result"}] {, }]"

    prepare $run_folder $scratch
    puts "second opinion: running [file tail $deck] in [file normalize $scratch]"
    set started [clock milliseconds]
    set output [run_deck $deck $scratch]
    puts "second opinion: ngspice took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

    set figures [figures $output]
    set failures 0
    foreach check [judge $figures $bench] {
        lassign $check ok line
        puts $line
        if {!$ok} {
            incr failures
        }
    }
    return $failures
}

# Run the check when called as a script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/second_opinion.tcl RUN_FOLDER SCRATCH_FOLDER"
        exit 1
    }
    if {[catch {cohard::second_opinion::main {*}$argv} failures]} {
        puts stderr "second opinion: $failures"
        exit 1
    }
    if {$failures > 0} {
        puts "second opinion: $failures checks failed"
        exit 1
    }
    puts "second opinion: every check passes"
}
