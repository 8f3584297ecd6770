# adder4 block checks

package require Tcl 8.6

namespace eval cohard::block_check {
    variable here [file dirname [file normalize [info script]]]
    variable bench [file join $here adder4 adder4_tb.v]
    variable vectors 512
}

proc cohard::block_check::fail {message} {
    return -code error -errorcode {BLOCK_CHECK} "block_check: $message"
}

proc cohard::block_check::read_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Pin-access counts of the router's pin-access step: {pins no_access}.
# The step prints its counts once in the global-route log.
proc cohard::block_check::pin_access {log_path} {
    set text [read_file $log_path "global-route log"]
    set counts {}
    foreach {key name} {#stdCellPinCnt pins #stdCellPinNoAp no_access} {
        set lines [regexp -all -inline -line "^[string map {# \\#} $key]\\s*=.*\$" $text]
        if {[llength $lines] != 1} {
            fail "$log_path holds [llength $lines] lines of $key, expected one"
        }
        set value [string trim [lindex [split [lindex $lines 0] =] 1]]
        if {![string is digit -strict $value]} {
            fail "$log_path gives $key = '$value', which is no count"
        }
        dict set counts $name [scan $value %d]
    }
    return $counts
}

# Fail when a pin has no access point or no pin was analysed at all
proc cohard::block_check::judge_pin_access {counts} {
    set pins [dict get $counts pins]
    set no_access [dict get $counts no_access]
    if {$pins == 0} {
        fail "the pin-access step analysed no pin"
    }
    if {$no_access > 0} {
        fail "$no_access of $pins cell pins have no access point"
    }
    return "every one of $pins cell pins has an access point"
}

# Run the exhaustive testbench on a netlist with the cell models
proc cohard::block_check::simulate {folder args} {
    variable bench
    variable vectors
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    foreach path $args {
        read_file $path "Verilog file"
    }
    file mkdir $folder
    set binary [file join $folder adder4_tb.vvp]
    if {[catch {exec iverilog -o $binary $bench {*}$args 2>@1} message]} {
        fail "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $binary 2>@1} output]} {
        fail "vvp failed: $output"
    }
    if {![regexp -line "^adder4_tb: PASS $vectors vectors\$" $output]} {
        set lines [regexp -all -inline -line {^adder4_tb: .*$} $output]
        fail "the testbench did not pass: [join $lines {; }]"
    }
    return "$vectors vectors add correctly"
}

# Read a figures file of block/report.tcl, one name and value a line
proc cohard::block_check::read_figures {path} {
    set figures [dict create]
    set number 0
    foreach line [split [read_file $path "figures file"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> name value]} {
            fail "$path:$number: '$line' is not a name and a value"
        }
        if {[dict exists $figures $name]} {
            fail "$path:$number: $name appears twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# Fail on negative slack or on any slew or capacitance violation, because the
# block's flow leaves out buffer insertion and timing repair
proc cohard::block_check::judge_timing {path} {
    set figures [read_figures $path]
    foreach name {corner slack_ns slew_violations cap_violations} {
        if {![dict exists $figures $name]} {
            fail "$path gives no $name"
        }
    }
    set slack [dict get $figures slack_ns]
    if {![string is double -strict $slack]} {
        fail "$path gives slack_ns '$slack', which is no number"
    }
    if {$slack < 0} {
        fail "$path: the worst path misses the clock by [expr {-$slack}] ns"
    }
    foreach name {slew_violations cap_violations} {
        set count [dict get $figures $name]
        if {![string is digit -strict $count]} {
            fail "$path gives $name '$count', which is no count"
        }
        if {$count > 0} {
            fail "$path counts $count $name"
        }
    }
    return "[dict get $figures corner]: slack $slack ns, no slew or capacitance violation"
}

proc cohard::block_check::run {grt_log folder args} {
    puts "block_check: pin access: [judge_pin_access [pin_access $grt_log]]"
    puts "block_check: function: [simulate $folder {*}$args]"
}

proc cohard::block_check::timing {args} {
    foreach path $args {
        puts "block_check: timing: [judge_timing $path]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "timing" && [llength $argv] > 1} {
        set command [list cohard::block_check::timing {*}[lrange $argv 1 end]]
    } elseif {[llength $argv] >= 3} {
        set command [list cohard::block_check::run {*}$argv]
    } else {
        puts stderr "usage: tclsh block/check.tcl GRT_LOG FOLDER NETLIST MODELS...\n\
            or: tclsh block/check.tcl timing FIGURES..."
        exit 2
    }
    if {[catch $command message]} {
        puts stderr $message
        exit 1
    }
}
