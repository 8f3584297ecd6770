# Critical-charge bench

package require Tcl 8.6

namespace eval qcrit {
    variable here [file dirname [file normalize [info script]]]

    # Strike and search, in seconds and fC
    variable tau_rise 5e-12
    variable tau_fall 50e-12
    variable strike_at 20e-12
    variable stop 520e-12
    variable load 4e-15
    variable largest 128
    variable steps 8

    # Nodes within 10 % of a rail count as on it
    variable rail_band 0.1
}
source [file join [file dirname $qcrit::here] layout describe.tcl]

proc qcrit::fail {message} {
    return -code error -errorcode {QCRIT} "qcrit: $message"
}

proc qcrit::read_file {path what} {
    if {![file readable $path]} {
        fail "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Drain nets of a description, each with the bands that hold its drains
proc qcrit::drain_nets {description} {
    set drains {}
    foreach strip [dict get $description strips] {
        set kind [dict get {n nmos p pmos} [dict get $strip band]]
        foreach token [dict get $strip tokens] {
            if {[dict get $token kind] eq "D"} {
                dict set drains [dict get $token net] $kind 1
            }
        }
    }
    set result {}
    dict for {net kinds} $drains {
        dict set result $net [lsort [dict keys $kinds]]
    }
    return $result
}

# Every input combination, the first input as the most significant bit
proc qcrit::vectors {inputs} {
    set count [llength $inputs]
    set result {}
    for {set number 0} {$number < (1 << $count)} {incr number} {
        set values {}
        for {set bit 0} {$bit < $count} {incr bit} {
            lappend values [expr {($number >> ($count - 1 - $bit)) & 1}]
        }
        lappend result $values
    }
    return $result
}

proc qcrit::vector_label {inputs values} {
    set parts {}
    foreach input $inputs value $values {
        lappend parts $input=$value
    }
    return [join $parts ,]
}

# The cell's subcircuit from a netlist, with an inner node made its last
# port so that the strike source can reach it
proc qcrit::struck_subcircuit {text cell node} {
    regsub -all {\n\+} $text " " text
    set lines {}
    set ports {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            set found 1
            break
        }
        lappend lines $line
    }
    if {!$found} {
        fail "the netlist holds no complete subcircuit $cell"
    }
    # A drain net must be a terminal of a transistor, because a name that
    # only wiring capacitors carry would float at VSS and never be struck
    set used 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [string index [lindex $words 0] 0]] in {M X}
                && [lsearch -nocase -exact [lrange $words 1 4] $node] >= 0} {
            set used 1
            break
        }
    }
    if {!$used} {
        fail "node $node of $cell is not a transistor terminal in the netlist"
    }
    set extra [expr {[lsearch -nocase -exact $ports $node] < 0 ? [list $node] : {}}]
    set name ${cell}_struck
    return [dict create name $name ports [concat $ports $extra] \
        text [join [list ".subckt $name [join [concat $ports $extra]]" {*}$lines ".ends $name"] \n]]
}

# Control lines that set flip when any output crossed VDD/2
proc qcrit::flip_lines {outputs} {
    variable strike_at
    set lines {}
    set terms {}
    set index 0
    foreach output $outputs {
        incr index
        lappend lines "meas tran qc_low$index min v(out_$output) from=$strike_at"
        lappend lines "meas tran qc_high$index max v(out_$output) from=$strike_at"
        lappend terms "\$out${index}_high * (qc_low$index lt \$half)" \
            "(1 - \$out${index}_high) * (qc_high$index gt \$half)"
    }
    lappend lines "let qc_flip = [join $terms { + }]" {set flip = "$&qc_flip"}
    return $lines
}

# Control lines of one strike: 128 fC first, then the bisection
proc qcrit::strike_lines {index kind outputs} {
    variable tau_rise
    variable tau_fall
    variable stop
    variable strike_at
    variable largest
    variable steps
    set sign [dict get {nmos -1 pmos 1} $kind]
    set width [expr {$tau_fall - $tau_rise}]
    set transient "tran 1p $stop 0 1p"
    set lines [list \
        "let qc_amp = $sign * $largest * 1e-15 / $width" \
        {alter vamplitude dc = $&qc_amp} \
        $transient {*}[flip_lines $outputs] \
        "meas tran qc_charge integ i(vsense) from=0 to=$stop" \
        {let qc_level = qc_charge * 1e15} \
        "echo qcrit_charge $index $kind \$&qc_level"]

    # Moved means half way from the start to the opposite rail
    if {$kind eq "nmos"} {
        lappend lines "meas tran qc_node min v(struck) from=$strike_at" \
            {let qc_moved = qc_node lt $node_volts / 2}
    } else {
        lappend lines "meas tran qc_node max v(struck) from=$strike_at" \
            {let qc_moved = qc_node gt ($node_volts + $supply_volts) / 2}
    }
    lappend lines {set moved = "$&qc_moved"} "destroy all" \
        {if $flip} \
        "set lo = 0" "set hi = $largest" \
        "repeat $steps" \
        {let qc_mid = ($lo + $hi) / 2} \
        {set mid = "$&qc_mid"} \
        "let qc_amp = $sign * \$mid * 1e-15 / $width" \
        {alter vamplitude dc = $&qc_amp} \
        $transient {*}[flip_lines $outputs] \
        {if $flip} {set hi = $mid} else {set lo = $mid} end \
        "destroy all" \
        end \
        "echo qcrit_row $index \$node_volts $kind \$lo" \
        else \
        {if $moved} \
        "echo qcrit_row $index \$node_volts $kind above_128" \
        else \
        "echo qcrit_row $index \$node_volts $kind still" \
        end end
    return $lines
}

# Control lines for one drain kind: its strike, or no upset
proc qcrit::kind_lines {index kind kinds outputs} {
    if {$kind in $kinds} {
        return [strike_lines $index $kind $outputs]
    }
    return [list "echo qcrit_row $index \$node_volts none no_upset"]
}

# The deck for one node: every vector, each strike that its state allows
proc qcrit::deck {cell node drains inputs outputs subcircuit header} {
    variable tau_rise
    variable tau_fall
    variable strike_at
    variable load
    variable rail_band

    set connections {}
    foreach port [dict get $subcircuit ports] {
        if {[string equal -nocase $port $node] && $port ni $inputs && $port ni $outputs} {
            lappend connections struck
        } elseif {$port in $inputs} {
            lappend connections in_$port
        } elseif {$port in $outputs} {
            lappend connections out_$port
        } elseif {$port eq "VDD"} {
            lappend connections supply
        } elseif {$port eq "VSS"} {
            lappend connections 0
        } else {
            fail "port $port of $cell is neither an input, an output, VDD nor VSS"
        }
    }
    set struck [expr {$node in $outputs ? "out_$node" : "struck"}]

    set lines [list "* critical charge of $cell node $node" \
        ".include \"$header\"" [dict get $subcircuit text] \
        "Vsupply supply 0 {vdd}"]
    foreach input $inputs {
        lappend lines "Vin_$input in_$input 0 0"
    }
    lappend lines "xdut [join $connections] [dict get $subcircuit name]"
    foreach output $outputs {
        lappend lines "Cload_$output out_$output 0 $load"
    }
    if {$struck ne "struck"} {
        lappend lines "Vstruck struck $struck 0"
    }
    lappend lines \
        "Vshape shape 0 EXP(0 1 $strike_at $tau_rise $strike_at $tau_fall)" \
        "Vamplitude amplitude 0 0" \
        "Bstrike 0 feed I = v(amplitude) * v(shape)" \
        "Vsense feed struck 0"

    # Control block: supply, then every vector
    lappend lines .control "set num_threads=1" op \
        {let qc_level = v(supply)} {set supply_volts = "$&qc_level"} \
        {let qc_level = v(supply) / 2} {set half = "$&qc_level"} \
        {echo qcrit_supply $supply_volts} \
        "let qc_level = v(supply) * $rail_band" {set low_rail = "$&qc_level"} \
        "let qc_level = v(supply) * [expr {1 - $rail_band}]" {set high_rail = "$&qc_level"} \
        "destroy all"
    set index 0
    foreach values [vectors $inputs] {
        lappend lines "* vector [vector_label $inputs $values]"
        foreach input $inputs value $values {
            lappend lines "alter vin_$input dc = [expr {$value ? {$supply_volts} : 0}]"
        }
        lappend lines op {let qc_level = v(struck)} {set node_volts = "$&qc_level"}
        set number 0
        foreach output $outputs {
            incr number
            lappend lines "let qc_level = v(out_$output) gt \$half" \
                "set out${number}_high = \"\$&qc_level\""
        }
        set number 0
        set levels {}
        foreach output $outputs {
            incr number
            lappend lines "let qc_output$number = v(out_$output)"
            lappend levels "\$&qc_output$number"
        }
        lappend lines "echo qcrit_outputs $index [join $levels]" \
            "destroy all" \
            {if $node_volts gt $low_rail} {*}[kind_lines $index nmos $drains $outputs] end \
            {if $node_volts lt $high_rail} {*}[kind_lines $index pmos $drains $outputs] end
        incr index
    }
    lappend lines "echo qcrit_done" .endc .end
    return [join $lines \n]\n
}

# Rows of a node's log: {vector volts strike result}
proc qcrit::parse_log {text node vector_count output_count} {
    variable largest
    variable rail_band
    set error_line {(?i)^\s*(error|fatal)\y|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|unable to (open|find)|undefined parameter|too (few|many) parameters|unknown subckt|not available|failed!}
    set number_form {^-?[0-9.]+([eE][-+]?[0-9]+)?$}
    set rows {}
    set supply ""
    set done 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp $error_line $line]} {
            fail "node $node: ngspice says '[string trim $line]' on log line $number"
        }
        if {![string match qcrit_* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set garbled "node $node: cannot read log line $number '$line'"
        switch -- [lindex $words 0] {
            qcrit_done {
                set done 1
            }
            qcrit_supply {
                set supply [lindex $words 1]
                if {[llength $words] != 2 || ![regexp $number_form $supply] || $supply <= 0} {
                    fail $garbled
                }
            }
            qcrit_outputs {
                lassign $words - index
                set levels [lrange $words 2 end]
                if {$supply eq "" || ![string is integer -strict $index] || [llength $levels] != $output_count} {
                    fail $garbled
                }

                # Outputs of static CMOS sit at a rail, so a level between
                # the rails means a floating or misnamed output
                foreach level $levels {
                    if {![regexp $number_form $level]} {
                        fail $garbled
                    }
                    if {$level > $rail_band * $supply && $level < (1 - $rail_band) * $supply} {
                        fail "node $node: an output sits at $level V in vector $index, between the rails"
                    }
                }
            }
            qcrit_charge {
                lassign $words - index kind charge
                if {[llength $words] != 4 || ![regexp $number_form $charge]} {
                    fail $garbled
                }
                if {abs(abs($charge) - $largest) > 0.01 * $largest} {
                    fail "node $node: the strike of $largest fC integrates to $charge fC in vector $index"
                }
            }
            qcrit_row {
                if {![regexp {^qcrit_row (\d+) (\S+) (nmos|pmos|none) (\S+)$} $line -> index volts strike result]
                        || ![regexp $number_form $volts] || $index >= $vector_count} {
                    fail $garbled
                }
                if {$strike eq "none" && $result ne "no_upset" || $strike ne "none" && $result eq "no_upset"} {
                    fail $garbled
                }
                if {$result eq "still"} {
                    fail "node $node: $largest fC through the [string toupper $strike] drains moved neither an output nor the node towards the opposite rail in vector $index"
                }
                if {$result ni {above_128 no_upset} && (![regexp $number_form $result] || $result < 0 || $result >= $largest)} {
                    fail $garbled
                }
                lappend rows [list $index $volts $strike $result]
            }
            default {
                fail $garbled
            }
        }
    }
    if {!$done} {
        fail "node $node: the ngspice run stopped before its last vector"
    }
    set covered [lsort -unique -integer [lmap row $rows {lindex $row 0}]]
    if {[llength $covered] != $vector_count} {
        fail "node $node: the log covers [llength $covered] of $vector_count vectors"
    }
    return $rows
}

# Least result of some rows: {value row}, where value is a charge,
# above_128 or no_upset
proc qcrit::least {rows} {
    set best {}
    foreach row $rows {
        set result [lindex $row 3]
        if {[string is double -strict $result]} {
            if {$best eq "" || ![string is double -strict [lindex $best 0]] || $result < [lindex $best 0]} {
                set best [list $result $row]
            }
        } elseif {$result eq "above_128"} {
            if {$best eq "" || [lindex $best 0] eq "no_upset"} {
                set best [list above_128 $row]
            }
        } elseif {$best eq ""} {
            set best [list no_upset $row]
        }
    }
    if {$best eq ""} {
        fail "no rows to choose from"
    }
    return $best
}

# Run every drain node of a cell and write qcrit.tsv
proc qcrit::run {cell description_path} {
    global env
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    set header [file normalize $env(SIGNOFF_HEADER)]
    read_file $header header
    set netlist [read_file $env(SIGNOFF_NETLIST) netlist]
    set description_path [file normalize $description_path]

    if {[catch {cohard::describe::load_file $description_path} description]} {
        fail $description
    }
    set inputs {}
    set outputs {}
    foreach port [dict get $description ports] {
        switch -- [dict get $description directions $port] {
            input {lappend inputs $port}
            output {lappend outputs $port}
        }
    }
    if {[llength $outputs] == 0} {
        fail "$cell has no output"
    }
    set drains [drain_nets $description]
    set vector_count [expr {1 << [llength $inputs]}]
    puts "qcrit: $cell, [dict size $drains] drain nodes, $vector_count vectors"

    set table [list [join {node vector volts strike result} \t]]
    set node_values {}
    set started [clock milliseconds]
    set struck 0
    dict for {node kinds} $drains {
        set subcircuit [struck_subcircuit $netlist $cell $node]
        set deck_path [file join $folder qcrit_$node.sp]
        set log_path [file join $folder qcrit_$node.log]
        set channel [open $deck_path w]
        puts -nonewline $channel [deck $cell $node $kinds $inputs $outputs $subcircuit $header]
        close $channel

        # One single-threaded ngspice for the node, with every vector and
        # step; it runs in the run folder, where a stray redirection lands
        cd $folder
        if {[catch {exec ngspice -b $deck_path > $log_path 2>@1} message]} {
            set lines [split [string trim [read_file $log_path log]] \n]
            set shown [lsearch -all -inline -regexp $lines {(?i)error|unknown|unable}]
            if {[llength $shown] == 0} {
                set shown [lrange $lines end-2 end]
            }
            fail "node $node: ngspice failed ($message): [join [lrange $shown 0 2] { / }]; see $log_path"
        }
        set rows [parse_log [read_file $log_path log] $node $vector_count [llength $outputs]]

        set labels [lmap values [vectors $inputs] {vector_label $inputs $values}]
        foreach row $rows {
            lassign $row index volts strike result
            if {$strike eq "none"} {
                set strike -
            } else {
                incr struck
            }
            lappend table [join [list $node [lindex $labels $index] $volts $strike $result] \t]
        }
        lassign [least $rows] value row
        if {$value eq "no_upset"} {
            puts "node $node: no upset, it has no drain that its states can strike"
        } else {
            set text [expr {$value eq "above_128" ? "above 128 fC" : "$value fC"}]
            puts "node $node: $text, vector [lindex $labels [lindex $row 0]], [lindex $row 2] strike"
        }
        lappend node_values $value
    }

    set channel [open [file join $folder qcrit.tsv] w]
    puts $channel [join $table \n]
    close $channel

    puts "qcrit: $struck struck states in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    set figure [cell_least $node_values]
    if {$figure eq "above_128"} {
        puts "qcrit: no node flips an output at 128 fC, so 128 is a lower bound"
        set figure 128
    }
    puts "min_fc = $figure"
}

# Least over a cell's nodes, where above 128 fC stands as a lower bound
proc qcrit::cell_least {values} {
    set numbers [lsearch -all -inline -regexp $values {^[0-9.]+$}]
    if {[llength $numbers] > 0} {
        return [tcl::mathfunc::min {*}$numbers]
    }
    if {"above_128" in $values} {
        return above_128
    }
    fail "no drain node can be upset, so the cell has no critical charge"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {1 2}} {
        puts stderr "usage: tclsh char/qcrit.tcl CELL ?DESCRIPTION?"
        exit 2
    }
    set cell [lindex $argv 0]
    set description [expr {[llength $argv] == 2 ? [lindex $argv 1]
        : [file join [file dirname $qcrit::here] cells $cell $cell.tcl]}]
    if {[catch {qcrit::run $cell $description} message]} {
        puts stderr $message
        exit 1
    }
}
