# Carry-lead bench

package require Tcl 8.6

namespace eval carry_lead {
    variable cell cohard_ao21_1

    # Input edge and load, in seconds and farads
    variable transition 18.6e-12
    variable load 1e-15
    variable edge_at 100e-12
    variable stop 1e-9
    variable max_step 0.5e-12

    # CO must start and end within 10 % of its rails
    variable rail_band 0.1

    # Cases: the rising input, then the input held high
    variable cases {P {P CI} CI {CI P}}
    variable number_form {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc carry_lead::fail {message} {
    return -code error -errorcode {CARRY_LEAD} "carry_lead: $message"
}

proc carry_lead::read_file {path what} {
    if {![file readable $path]} {
        fail "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc carry_lead::is_number {text} {
    variable number_form
    return [regexp $number_form $text]
}

# The 0-100 % ramp that gives the 20-80 % transition
proc carry_lead::ramp {} {
    variable transition
    return [expr {$transition / 0.6}]
}

# Supply from the header's .param vdd, else from SIGNOFF_VDD
proc carry_lead::supply {header_text environment_vdd} {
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
    return [expr {double($value)}]
}

# Ports of the cell's subcircuit in a netlist
proc carry_lead::ports {text cell} {
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $cell]} {
            return [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
                    break
                }
                set word
            }]
        }
    }
    fail "the netlist holds no subcircuit $cell"
}

# Net of one case for a port: the inputs and CO get their own nets
proc carry_lead::case_net {case port} {
    switch -- [string toupper $port] {
        G - P - CI - CO {
            return case_[string tolower $case]_[string toupper $port]
        }
        VDD {
            return supply
        }
        VSS {
            return 0
        }
    }
    return ""
}

proc carry_lead::deck {cell ports vdd header netlist} {
    variable cases
    variable load
    variable edge_at
    variable stop
    variable max_step

    foreach port $ports {
        if {[case_net P $port] eq ""} {
            fail "port $port of $cell is none of G, P, CI, CO, VDD and VSS"
        }
    }
    foreach port {G P CI CO VDD VSS} {
        if {[lsearch -nocase -exact $ports $port] < 0} {
            fail "$cell in the netlist has no port $port"
        }
    }

    set half [expr {$vdd / 2}]
    set edge_end [expr {$edge_at + [ramp]}]
    set lines [list "* carry lead of $cell" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "Vsupply supply 0 $vdd"]

    # Add the sources, cell and load of each case
    dict for {case pins} $cases {
        lassign $pins rising held
        set prefix case_[string tolower $case]
        lappend lines "* case $case: G low, $held high, $rising rises" \
            "V${prefix}_G ${prefix}_G 0 0" \
            "V${prefix}_$held ${prefix}_$held 0 $vdd" \
            "V${prefix}_$rising ${prefix}_$rising 0 PWL(0 0 $edge_at 0 $edge_end $vdd)" \
            "x$prefix [join [lmap port $ports {case_net $case $port}]] $cell" \
            "Cload_$prefix ${prefix}_CO 0 $load"
    }

    # Run one transient, then measure each case's delay and CO levels
    lappend lines .control "set num_threads=1" "tran $max_step $stop 0 $max_step"
    dict for {case pins} $cases {
        set prefix case_[string tolower $case]
        set rising [lindex $pins 0]
        lappend lines \
            "meas tran cl_delay_$prefix trig v(${prefix}_$rising) val=$half rise=1 targ v(${prefix}_CO) val=$half rise=1" \
            "meas tran cl_start_$prefix find v(${prefix}_CO) at=$edge_at" \
            "meas tran cl_end_$prefix find v(${prefix}_CO) at=$stop" \
            "echo carry_lead_case $case \$&cl_delay_$prefix \$&cl_start_$prefix \$&cl_end_$prefix"
    }
    lappend lines "echo carry_lead_done" .endc .end
    return [join $lines \n]\n
}

# Cases of a log: case -> {delay start end}, in seconds and volts
proc carry_lead::parse_log {text vdd} {
    variable cases
    variable rail_band
    variable stop
    set error_line {(?i)^\s*(error|fatal)\y|simulation\(s\) aborted|interrupted due to error|timestep too small|no such (command|vector|variable)|unable to (open|find)|undefined parameter|too (few|many) parameters|unknown subckt|not available|failed!}
    set results {}
    set done 0
    set number 0
    foreach line [split $text \n] {
        incr number

        # Stop at an ngspice error, naming the case of a failed delay
        if {[regexp $error_line $line]} {
            if {[regexp {cl_delay_case_([a-z]+)} $line -> case]} {
                fail "case [string toupper $case]: CO never rose through [format %g [expr {$vdd / 2}]] V within [format %g [expr {$stop * 1e12}]] ps"
            }
            fail "ngspice says '[string trim $line]' on log line $number"
        }
        if {![string match carry_lead_* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set garbled "cannot read log line $number '[string trim $line]'"
        switch -- [lindex $words 0] {
            carry_lead_done {
                if {[llength $words] != 1} {
                    fail $garbled
                }
                set done 1
            }
            carry_lead_case {
                lassign $words - case delay start end
                if {[llength $words] != 5 || ![dict exists $cases $case]
                        || ![is_number $delay] || ![is_number $start] || ![is_number $end]} {
                    fail $garbled
                }
                if {[dict exists $results $case]} {
                    fail "case $case appears twice in the log"
                }
                dict set results $case [list $delay $start $end]
            }
            default {
                fail $garbled
            }
        }
    }
    if {!$done} {
        fail "the ngspice run stopped before the end of its deck"
    }

    # Check that every case is there, with CO starting low and ending high
    dict for {case pins} $cases {
        if {![dict exists $results $case]} {
            fail "the log has no delay for case $case"
        }
        lassign [dict get $results $case] delay start end
        if {$start > $rail_band * $vdd} {
            fail "case $case: CO sits at $start V before the edge, not within [expr {round($rail_band * 100)}] % of VSS"
        }
        if {$end < (1 - $rail_band) * $vdd} {
            fail "case $case: CO ends at $end V, not within [expr {round($rail_band * 100)}] % of VDD"
        }
    }
    return $results
}

# Lead of CI over P, in percent of the P delay
proc carry_lead::lead {t_p t_ci} {
    foreach {name value} [list t_P $t_p t_CI $t_ci] {
        if {![is_number $value]} {
            fail "$name is '$value', not a number"
        }
        if {$value <= 0} {
            fail "$name is $value, so CO rose before the input reached half swing"
        }
    }
    return [expr {100.0 * ($t_p - $t_ci) / $t_p}]
}

proc carry_lead::run {{cell_name ""}} {
    global env
    variable transition
    variable load
    set cell [expr {$cell_name eq "" ? $::carry_lead::cell : $cell_name}]
    foreach setting {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists env($setting)] || $env($setting) eq ""} {
            fail "$setting is not set"
        }
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set vdd [supply [read_file $header header] \
        [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : ""}]]
    set ports [ports [read_file $netlist netlist] $cell]
    puts [format "carry_lead: %s at %g V, %.1f ps input (%.1f ps ramp), %g fF load" \
        $cell $vdd [expr {$transition * 1e12}] [expr {[ramp] * 1e12}] [expr {$load * 1e15}]]

    # Write the deck and run one single-threaded ngspice in the run folder
    set deck_path [file join $folder carry_lead.sp]
    set log_path [file join $folder carry_lead.log]
    set channel [open $deck_path w]
    puts -nonewline $channel [deck $cell $ports $vdd $header $netlist]
    close $channel
    cd $folder
    if {[catch {exec ngspice -b $deck_path > $log_path 2>@1} message]} {
        set lines [split [string trim [read_file $log_path log]] \n]
        set shown [lsearch -all -inline -regexp $lines {(?i)error|unknown|unable}]
        if {[llength $shown] == 0} {
            set shown [lrange $lines end-2 end]
        }
        fail "ngspice failed ($message): [join [lrange $shown 0 2] { / }]; see $log_path"
    }
    set results [parse_log [read_file $log_path log] $vdd]

    # Report each case, then the figures
    dict for {case values} $results {
        lassign $values delay start end
        puts [format "case %s: CO rises %.3f ps after %s, from %.3f V to %.3f V" \
            $case [expr {$delay * 1e12}] $case $start $end]
    }
    set t_p [lindex [dict get $results P] 0]
    set t_ci [lindex [dict get $results CI] 0]
    set lead_pct [lead $t_p $t_ci]
    puts [format "t_p_ps = %.3f" [expr {$t_p * 1e12}]]
    puts [format "t_ci_ps = %.3f" [expr {$t_ci * 1e12}]]
    puts [format "lead_pct = %.3f" $lead_pct]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh char/carry_lead.tcl ?CELL?"
        exit 2
    }
    if {[catch {carry_lead::run [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
