# Block second opinion in ngspice

package require Tcl 8.6

namespace eval cohard::block_spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Typical corner of the deck
    variable process tt
    variable vdd 1.2
    variable temp 25

    # Delay runs: the start input moves at edge_at, and every copy of the
    # block must have settled by edge_at plus one clock period. Steps are
    # in ps; runs at 2 and 10 ps gave the same results within 0.1 %.
    variable edge_at 0.2
    variable delay_step 5
    variable most_vectors 32
    variable vectors_per_deck 8

    # Power runs, in cycles of the SDC clock. STA gives every input the
    # activity toggle_chance a cycle. The synchronous run toggles each input
    # with that chance at every cycle start, and the isolated run toggles one
    # input at a time, every input once a round.
    variable cycles 64
    variable rounds 8
    variable seed 1
    variable toggle_chance 0.5
    variable power_step 20

    # Levels within 10 % of a rail count as settled at that rail
    variable rail_band 0.1

    # The slowest vector came 1.2 % over STA's arrival. 5 % leaves room for
    # STA's table interpolation and the slews it carries along the path, and
    # a factor of 2 either way is far outside it.
    variable delay_tolerance 0.05

    # STA propagates transition densities, which add up at every XOR as if
    # the inputs never toggled together, so its figure is compared with the
    # isolated run scaled to its input activity. Over seeds 1 to 4 STA gave
    # 0.89 to 1.08 times that run, most of the spread being the sample of 8
    # rounds. 25 % covers it and still catches a factor of 2 either way.
    variable power_tolerance 0.25

    variable required_figures {delay_ns path_from from_edge path_to to_edge path_pins power_total_w}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable error_lines {error|could not find|abort|timestep too small|singular matrix|no such vector|failed}
}
source [file join $cohard::block_spice::root char cells.tcl]
source [file join $cohard::block_spice::root block report.tcl]

proc cohard::block_spice::fail {message} {
    return -code error -errorcode {BLOCK_SPICE} $message
}

proc cohard::block_spice::is_number {text} {
    variable number
    return [regexp $number $text]
}

proc cohard::block_spice::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc cohard::block_spice::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Figures of STA

# Read a figures file with the block check's reader, then check what this deck needs
proc cohard::block_spice::read_figures {path} {
    variable required_figures
    if {[catch {cohard::block_check::read_figures $path} figures]} {
        fail [string map {{block_check: } {}} $figures]
    }
    foreach name $required_figures {
        if {![dict exists $figures $name]} {
            fail "$path has no $name"
        }
    }

    # Check the numbers and edges
    foreach name {delay_ns power_total_w} {
        set value [dict get $figures $name]
        if {![is_number $value] || $value <= 0} {
            fail "$path: $name is '$value', not a positive number"
        }
    }
    foreach name {from_edge to_edge} {
        if {[dict get $figures $name] ni {rise fall}} {
            fail "$path: $name is '[dict get $figures $name]', neither rise nor fall"
        }
    }

    # Split the path into pins and edges, the start and end first and last
    set pins {}
    foreach word [dict get $figures path_pins] {
        if {![regexp {^(.+):(rise|fall)$} $word -> pin edge]} {
            fail "$path: path_pins holds '$word', not pin:rise or pin:fall"
        }
        lappend pins [list $pin $edge]
    }
    if {[llength $pins] < 2} {
        fail "$path: path_pins holds [llength $pins] pins, a path needs two or more"
    }
    foreach {end index} {from 0 to end} {
        set expected [list [dict get $figures path_$end] [dict get $figures ${end}_edge]]
        if {[lindex $pins $index] ne $expected} {
            fail "$path: path_pins [expr {$end eq "from" ? "begins" : "ends"}] with [join [lindex $pins $index] :], but path_$end and ${end}_edge give [join $expected :]"
        }
    }
    dict set figures pins $pins

    # Arrivals are optional, but when given they match the pins
    if {[dict exists $figures path_arrivals_ns]} {
        set arrivals [dict get $figures path_arrivals_ns]
        if {[llength $arrivals] != [llength $pins]} {
            fail "$path: path_arrivals_ns holds [llength $arrivals] values for [llength $pins] pins"
        }
        foreach value $arrivals {
            if {![is_number $value]} {
                fail "$path: path_arrivals_ns holds '$value', which is not a number"
            }
        }
    }
    return $figures
}

# Constraints and thresholds

# Clock period, input transitions and output loads of the flow's SDC
proc cohard::block_spice::read_sdc {path} {
    set period ""
    set transitions {}
    set loads {}
    set line_number 0
    foreach line [split [read_text $path SDC] \n] {
        incr line_number
        if {[regexp {^\s*create_clock\M} $line]} {
            if {![regexp {\s-period\s+(\S+)} $line -> value] || ![is_number $value] || $value <= 0} {
                fail "$path:$line_number: create_clock without a positive -period"
            }
            if {$period ne ""} {
                fail "$path:$line_number: a second clock; the check knows one"
            }
            set period $value
        } elseif {[regexp {^\s*set_input_transition\M} $line]} {
            if {![regexp {^\s*set_input_transition\s+(\S+)\s+\[get_ports\s+(\{[^{}]*\}|[^\s{}]+)\]\s*$} $line -> value ports]
                    || ![is_number $value]} {
                fail "$path:$line_number: unreadable set_input_transition '[string trim $line]'"
            }
            foreach port [string trim $ports "{}"] {
                dict set transitions $port $value
            }
        } elseif {[regexp {^\s*set_load\M} $line]} {
            if {![regexp {^\s*set_load\s+(?:-pin_load\s+)?(\S+)\s+\[get_ports\s+(\{[^{}]*\}|[^\s{}]+)\]\s*$} $line -> value ports]
                    || ![is_number $value]} {
                fail "$path:$line_number: unreadable set_load '[string trim $line]'"
            }
            foreach port [string trim $ports "{}"] {
                dict set loads $port $value
            }
        }
    }
    if {$period eq ""} {
        fail "$path has no create_clock"
    }
    return [dict create period $period transitions $transitions loads $loads]
}

# Thresholds, derate and corner of the Liberty file's library group
proc cohard::block_spice::read_thresholds {path} {
    set text [read_text $path Liberty]
    set result {}
    foreach name {slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
            slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
            input_threshold_pct_rise input_threshold_pct_fall
            output_threshold_pct_rise output_threshold_pct_fall
            slew_derate_from_library nom_voltage nom_temperature} {
        if {![regexp -line "^\\s*$name\\s*:\\s*(\[^;\\s\]+)\\s*;" $text -> value]} {
            fail "$path has no $name"
        }
        if {![is_number $value]} {
            fail "$path: $name is '$value', which is not a number"
        }
        dict set result $name $value
    }
    foreach edge {rise fall} {
        if {[dict get $result slew_upper_threshold_pct_$edge] <= [dict get $result slew_lower_threshold_pct_$edge]} {
            fail "$path: the $edge slew thresholds do not rise from lower to upper"
        }
    }
    return $result
}

# Length of the 0-100 % ramp that gives an SDC transition, in ns
proc cohard::block_spice::ramp {thresholds transition edge} {
    set share [expr {([dict get $thresholds slew_upper_threshold_pct_$edge] \
        - [dict get $thresholds slew_lower_threshold_pct_$edge]) / 100.0}]
    return [expr {$transition * [dict get $thresholds slew_derate_from_library] / $share}]
}

# Routed netlist

# Names of a declaration's bits, a bus from its first index to its last
proc cohard::block_spice::declared_bits {range names} {
    set bits {}
    foreach name $names {
        if {$range eq ""} {
            lappend bits $name
            continue
        }
        regexp {\[\s*(\d+)\s*:\s*(\d+)\s*\]} $range -> first last
        set step [expr {$first > $last ? -1 : 1}]
        for {set index $first} {1} {incr index $step} {
            lappend bits "$name\[$index\]"
            if {$index == $last} {
                break
            }
        }
    }
    return $bits
}

proc cohard::block_spice::identifier {text} {
    set text [string trim $text]
    if {[string index $text 0] eq "\\"} {
        return [string range $text 1 end]
    }
    return [regsub -all {\s+} $text ""]
}

# Read the flow's structural Verilog; the ports of tap and fill instances
# are none, so those are counted and left out
proc cohard::block_spice::read_netlist {path} {
    set text [read_text $path netlist]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text

    set module ""
    set inputs {}
    set outputs {}
    set wires {}
    set instances {}
    set left_out {}
    set statements [split $text \;]
    set tail [string trim [lindex $statements end]]
    if {$tail ne "endmodule"} {
        fail "$path does not end with endmodule (it ends with '[string range $tail 0 40]')"
    }
    foreach statement [lrange $statements 0 end-1] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} {
            continue
        }
        if {[regexp {^endmodule\s+(.*)$} $statement -> rest]} {
            fail "$path: more than one module (found '[string range $rest 0 40]')"
        }
        if {[regexp {^module\s+(\S+)\s*\((.*)\)$} $statement -> name]} {
            if {$module ne ""} {
                fail "$path: more than one module ($module and $name)"
            }
            set module $name
        } elseif {[regexp {^(input|output|inout|wire)\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*(.+)$} $statement -> kind range names]} {
            set names [lmap name [split $names ,] {identifier $name}]
            set bits [declared_bits $range $names]
            switch -- $kind {
                input {lappend inputs {*}$bits}
                output {lappend outputs {*}$bits}
                wire {lappend wires {*}$bits}
                inout {fail "$path: inout port [join $names {, }] is not supported"}
            }
        } elseif {[regexp {^assign\M} $statement]} {
            fail "$path: '$statement' is an assign, which the check does not simulate"
        } elseif {[regexp {^(\\?\S+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)$} $statement -> cell name body]} {
            set cell [identifier $cell]
            set name [identifier $name]
            if {$module eq ""} {
                fail "$path: instance $name comes before the module line"
            }
            if {[dict exists $instances $name]} {
                fail "$path: instance $name appears twice"
            }
            set pins {}
            set body [string trim $body]
            while {$body ne ""} {
                if {![regexp {^\.(\w+)\s*\(([^()]*)\)\s*(,\s*)?(.*)$} $body -> pin net comma rest]} {
                    fail "$path: instance $name: unreadable connection '[string range $body 0 40]'"
                }
                set net [identifier $net]
                if {[regexp {^\d*'[bBhHdD]} $net]} {
                    fail "$path: instance $name pin $pin is tied to the constant $net, which the check does not simulate"
                }
                if {[dict exists $pins $pin]} {
                    fail "$path: instance $name connects pin $pin twice"
                }
                if {$net ne ""} {
                    dict set pins $pin $net
                }
                set body $rest
                if {$comma eq "" && $body ne ""} {
                    fail "$path: instance $name: no comma before '[string range $body 0 40]'"
                }
            }
            if {[dict exists $::cohard::cells::physical $cell]} {
                if {[dict size $pins] > 0} {
                    fail "$path: $cell instance $name connects [join [dict keys $pins] {, }], but the cell has no signal pins"
                }
                dict incr left_out $cell
                continue
            }
            if {![dict exists $::cohard::cells::logic $cell]} {
                fail "$path: instance $name is a $cell, which is no cohard logic cell"
            }
            dict set instances $name [dict create cell $cell pins $pins]
        } else {
            fail "$path: unparsed statement '[string range $statement 0 60]'"
        }
    }
    if {$module eq ""} {
        fail "$path holds no module"
    }
    if {[llength $inputs] == 0 || [llength $outputs] == 0} {
        fail "$path: module $module has no inputs or no outputs"
    }

    # Check that every net an instance uses is declared
    set declared [concat $inputs $outputs $wires]
    dict for {name instance} $instances {
        dict for {pin net} [dict get $instance pins] {
            if {$net ni $declared} {
                fail "$path: instance $name pin $pin is on $net, which is not declared"
            }
        }
    }
    foreach cell [dict keys $::cohard::cells::physical] {
        if {![dict exists $left_out $cell]} {
            dict set left_out $cell 0
        }
    }
    return [dict create module $module inputs [lsort -dictionary $inputs] \
        outputs [lsort -dictionary $outputs] instances $instances left_out $left_out]
}

# Ports of a cell's subcircuit in an extracted netlist
proc cohard::block_spice::subckt_ports {path cell} {
    set text [read_text $path "extracted netlist of $cell"]
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            return [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
                    break
                }
                set word
            }]
        }
    }
    fail "$path holds no subcircuit $cell"
}

# Parasitics

# Read a SPEF file: each net's total, grounded and coupling capacitors,
# resistors and connections, in farads and ohms
proc cohard::block_spice::read_spef {path} {
    set names {}
    set nets {}
    set section header
    set net ""
    set units {C_UNIT "" R_UNIT ""}
    set scale {PF 1e-12 FF 1e-15 NF 1e-9 F 1.0 OHM 1.0 KOHM 1e3}
    set line_number 0

    foreach line [split [read_text $path SPEF] \n] {
        incr line_number
        regsub {//.*$} $line "" line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set where "$path:$line_number"
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]

        # Units and sections
        if {$key in {*C_UNIT *R_UNIT}} {
            lassign $words -> amount unit
            set unit [string toupper $unit]
            if {[llength $words] != 3 || ![is_number $amount] || ![dict exists $scale $unit]} {
                fail "$where: unreadable unit line '$line'"
            }
            dict set units [string range $key 1 end] [expr {$amount * [dict get $scale $unit]}]
            continue
        }
        if {$key eq "*NAME_MAP"} {
            set section names
            continue
        }
        if {$key eq "*PORTS"} {
            set section ports
            continue
        }
        if {$key eq "*R_NET"} {
            fail "$where: reduced net '$line' is not supported"
        }
        if {$key eq "*D_NET"} {
            if {$net ne ""} {
                fail "$where: *D_NET before the *END of net $net"
            }
            if {[llength $words] != 3 || ![is_number [lindex $words 2]]} {
                fail "$where: unreadable net line '$line'"
            }
            if {[dict get $units C_UNIT] eq "" || [dict get $units R_UNIT] eq ""} {
                fail "$where: a net comes before *C_UNIT and *R_UNIT"
            }
            set net [spef_name $names [lindex $words 1]]
            if {[dict exists $nets $net]} {
                fail "$where: net $net appears twice"
            }
            dict set nets $net [dict create \
                total [expr {[lindex $words 2] * [dict get $units C_UNIT]}] \
                token [lindex $words 1] conn {} caps {} resistors {} line $line_number]
            set section conn
            continue
        }
        if {$key in {*CONN *CAP *RES}} {
            if {$net eq ""} {
                fail "$where: $key outside a net"
            }
            set section [string tolower [string range $key 1 end]]
            continue
        }
        if {$key eq "*END"} {
            if {$net eq ""} {
                fail "$where: *END outside a net"
            }
            set net ""
            set section after
            continue
        }

        switch -- $section {
            header - after {
                if {$section eq "header" && [regexp {^\*[A-Z_]+$} $key]} {
                    continue
                }
                fail "$where: unparsed line '$line'"
            }
            names {
                if {[llength $words] != 2 || ![regexp {^\*\d+$} $key]} {
                    fail "$where: unparsed name map line '$line'"
                }
                dict set names $key [unescape [lindex $words 1]]
            }
            ports {
                if {[llength $words] < 2 || [lindex $words 1] ni {I O B}} {
                    fail "$where: unparsed port line '$line'"
                }
            }
            conn {
                if {$key ni {*P *I} || [llength $words] < 3 || [lindex $words 2] ni {I O B}} {
                    fail "$where: unparsed connection '$line'"
                }
                set node [spef_node $names [lindex $words 1]]
                if {$key eq "*P" && [lindex $node 0] eq "port"} {
                    set connection $node
                } elseif {$key eq "*I" && [lindex $node 0] eq "inner"} {
                    set connection [list pin [join [lrange $node 1 2] :]]
                } else {
                    fail "$where: unparsed connection '$line'"
                }
                dict with nets $net {
                    lappend conn $connection
                }
            }
            cap {
                if {[llength $words] ni {3 4} || ![string is integer $key] || ![is_number [lindex $words end]]} {
                    fail "$where: unparsed capacitor '$line'"
                }
                set value [expr {[lindex $words end] * [dict get $units C_UNIT]}]
                set nodes [lmap word [lrange $words 1 end-1] {spef_node $names $word}]
                dict with nets $net {
                    lappend caps [list $nodes $value $line_number]
                }
            }
            res {
                if {[llength $words] != 4 || ![string is integer $key] || ![is_number [lindex $words 3]]} {
                    fail "$where: unparsed resistor '$line'"
                }
                set value [expr {[lindex $words 3] * [dict get $units R_UNIT]}]
                set nodes [lmap word [lrange $words 1 2] {spef_node $names $word}]
                dict with nets $net {
                    lappend resistors [list $nodes $value $line_number]
                }
            }
        }
    }
    if {$net ne ""} {
        fail "$path ends inside net $net"
    }
    if {[dict size $nets] == 0} {
        fail "$path holds no net"
    }

    # Check that each net's capacitors add up to its total
    dict for {name record} $nets {
        set sum 0.0
        foreach cap [dict get $record caps] {
            set sum [expr {$sum + [lindex $cap 1]}]
        }
        set total [dict get $record total]
        if {abs($sum - $total) > 1e-3 * $total + 1e-21} {
            fail "$path:[dict get $record line]: the capacitors of net $name add up to [format %.6g $sum] F, but its total is [format %.6g $total] F"
        }
    }
    return $nets
}

proc cohard::block_spice::unescape {text} {
    return [regsub -all {\\(.)} $text {\1}]
}

proc cohard::block_spice::spef_name {names token} {
    if {[string index $token 0] eq "*"} {
        if {![dict exists $names $token]} {
            fail "SPEF name $token is not in the name map"
        }
        return [dict get $names $token]
    }
    return [unescape $token]
}

# A node as {port name}, {pin instance pin} or {inner net index}
proc cohard::block_spice::spef_node {names token} {
    set colon [string last : $token]
    if {$colon < 0} {
        return [list port [spef_name $names $token]]
    }
    set prefix [spef_name $names [string range $token 0 [expr {$colon - 1}]]]
    return [list inner $prefix [string range $token [expr {$colon + 1}] end]]
}

# Deck

# A SPICE node name made of letters, digits and underscores
proc cohard::block_spice::sanitize {text} {
    return [regsub -all {[^A-Za-z0-9_]} $text _]
}

# SPICE name of a node of one net; the net's own nodes only
proc cohard::block_spice::node_name {net connections node} {
    lassign $node kind first second
    if {$kind eq "port"} {
        if {$first ne $net || [lsearch -exact $connections [list port $first]] < 0} {
            return ""
        }
        return [sanitize $first]
    }
    if {$first eq $net} {
        return w_[sanitize $net]_[sanitize $second]
    }
    if {[lsearch -exact $connections [list pin "$first:$second"]] >= 0} {
        return p_[sanitize $first]_[sanitize $second]
    }
    return ""
}

# Subcircuit lines of the routed block: its cells on their own pin nodes,
# the SPEF resistors between them and its capacitors to VSS. A coupling
# capacitor is grounded at the net's own end, as STA counts it.
proc cohard::block_spice::block_subckt {netlist spef cell_ports} {
    set ports [concat [dict get $netlist inputs] [dict get $netlist outputs]]
    set used {}
    set lines {}
    set nets $ports
    dict for {name instance} [dict get $netlist instances] {
        lappend nets {*}[dict values [dict get $instance pins]]
    }
    set nets [lsort -unique $nets]

    # Check that the SPEF and the netlist hold the same nets
    foreach net $nets {
        if {![dict exists $spef $net]} {
            fail "net $net of the netlist has no parasitics in the SPEF"
        }
    }
    foreach net [dict keys $spef] {
        if {$net ni $nets} {
            fail "SPEF net $net is not in the netlist"
        }
    }

    # Check every connection against the SPEF's, and place the cells
    set expected {}
    foreach port $ports {
        dict lappend expected $port [list port $port]
    }
    dict for {name instance} [dict get $netlist instances] {
        set cell [dict get $instance cell]
        set pins [dict get $instance pins]
        set outputs [dict keys [dict get $::cohard::cells::logic $cell]]
        set nodes {}
        foreach port [dict get $cell_ports $cell] {
            if {[string toupper $port] eq "VDD"} {
                lappend nodes vdd
            } elseif {[string toupper $port] eq "VSS"} {
                lappend nodes vss
            } elseif {[dict exists $pins $port]} {
                lappend nodes p_[sanitize $name]_[sanitize $port]
                dict lappend expected [dict get $pins $port] [list pin $name:$port]
            } elseif {$port in $outputs} {
                lappend nodes open_[sanitize $name]_[sanitize $port]
            } else {
                fail "instance $name leaves input $port of $cell unconnected"
            }
        }
        foreach pin [dict keys $pins] {
            if {$pin ni [dict get $cell_ports $cell]} {
                fail "instance $name connects pin $pin, which the subcircuit $cell lacks"
            }
        }
        lappend lines "X[sanitize $name] [join $nodes] $cell"
    }

    foreach net $nets {
        set record [dict get $spef $net]
        set connections [dict get $record conn]
        if {[lsort [dict get $expected $net]] ne [lsort $connections]} {
            fail "net $net joins [join [lsort [lmap item [dict get $expected $net] {lindex $item 1}]] {, }] in the netlist but [join [lsort [lmap item $connections {lindex $item 1}]] {, }] in the SPEF"
        }

        # Resistors, which must join every pin of the net
        set groups {}
        foreach connection $connections {
            lassign $connection kind name
            if {$kind eq "pin"} {
                set colon [string last : $name]
                set connection [list inner [string range $name 0 [expr {$colon - 1}]] \
                    [string range $name [expr {$colon + 1}] end]]
            }
            set node [node_name $net $connections $connection]
            dict set groups $node $node
        }
        set index 0
        foreach resistor [dict get $record resistors] {
            lassign $resistor nodes value line
            set names [lmap node $nodes {node_name $net $connections $node}]
            if {"" in $names} {
                fail "SPEF line $line: a resistor of net $net reaches a node of another net"
            }
            foreach name $names {
                if {![dict exists $groups $name]} {
                    dict set groups $name $name
                }
            }
            merge groups {*}$names

            # ngspice refuses a zero resistor, so it becomes 1 mohm
            lappend lines "R_[sanitize $net]_[incr index] [join $names] [format %.6g [expr {max($value, 1e-3)}]]"
        }
        set roots [lsort -unique [lmap node [dict keys $groups] {find_root $groups $node}]]
        if {[llength $roots] > 1} {
            fail "net $net: the SPEF resistors leave its pins in [llength $roots] separate parts"
        }

        # Capacitors
        set index 0
        foreach cap [dict get $record caps] {
            lassign $cap nodes value line
            if {$value == 0} {
                continue
            }
            set names [lmap node $nodes {node_name $net $connections $node}]
            set own [lsearch -all -inline -not -exact $names ""]
            if {[llength $own] == 0} {
                fail "SPEF line $line: a capacitor of net $net touches none of its nodes"
            }
            foreach name $own {
                if {![dict exists $groups $name]} {
                    fail "SPEF line $line: node $name of net $net is on no resistor"
                }
            }
            if {[llength $own] == 1} {
                set own [list [lindex $own 0] vss]
            }
            lappend lines "C_[sanitize $net]_[incr index] [join $own] [format %.6g $value]"
        }
        foreach name [dict keys $groups] {
            if {[dict exists $used [string tolower $name]] && [dict get $used [string tolower $name]] ne $net} {
                fail "node $name stands for both $net and [dict get $used [string tolower $name]]"
            }
            dict set used [string tolower $name] $net
        }
    }
    set names [lmap port $ports {sanitize $port}]
    if {[llength [lsort -unique -nocase [concat $names {vdd vss}]]] != [llength $names] + 2} {
        fail "two ports of the block, or a port and a supply, give the same SPICE node"
    }
    return [concat [list ".subckt [dict get $netlist module]_routed [join $names] vdd vss"] \
        $lines [list ".ends [dict get $netlist module]_routed"]]
}

proc cohard::block_spice::find_root {groups node} {
    while {[dict get $groups $node] ne $node} {
        set node [dict get $groups $node]
    }
    return $node
}

proc cohard::block_spice::merge {groupsName first second} {
    upvar 1 $groupsName groups
    dict set groups [find_root $groups $first] [find_root $groups $second]
}

# Logic

# Value of a Liberty function for the pin values of one instance
proc cohard::block_spice::function_value {function values} {
    set text ""
    foreach token [regexp -all -inline {[A-Za-z_]\w*|[!&|^()]|\s+|.} $function] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $values $token]} {
                fail "function '$function' names $token, which has no value"
            }
            append text [dict get $values $token]
        } elseif {$token in {! & | ^ ( )} || [string is space $token]} {
            append text $token
        } else {
            fail "function '$function' holds '$token', which the check does not read"
        }
    }
    return [expr "($text) & 1"]
}

# Values of every net for one input vector, by passes over the instances
proc cohard::block_spice::evaluate {netlist inputs} {
    set values $inputs
    set pending [dict get $netlist instances]
    while {[dict size $pending] > 0} {
        set progress 0
        dict for {name instance} $pending {
            set functions [dict get $::cohard::cells::logic [dict get $instance cell]]
            set known {}
            set ready 1
            dict for {pin net} [dict get $instance pins] {
                if {[dict exists $functions $pin]} {
                    continue
                }
                if {![dict exists $values $net]} {
                    set ready 0
                    break
                }
                dict set known $pin [dict get $values $net]
            }
            if {!$ready} {
                continue
            }
            dict for {pin function} $functions {
                if {[dict exists $instance pins $pin]} {
                    dict set values [dict get $instance pins $pin] [function_value $function $known]
                }
            }
            dict unset pending $name
            set progress 1
        }
        if {!$progress} {
            fail "instances [join [dict keys $pending] {, }] have inputs that nothing drives, or form a loop"
        }
    }
    return $values
}

# Net of a path pin: a port, or instance/pin
proc cohard::block_spice::pin_net {netlist pin} {
    if {$pin in [dict get $netlist inputs] || $pin in [dict get $netlist outputs]} {
        return $pin
    }
    set slash [string last / $pin]
    set name [string range $pin 0 [expr {$slash - 1}]]
    set port [string range $pin [expr {$slash + 1}] end]
    if {$slash < 0 || ![dict exists $netlist instances $name pins $port]} {
        fail "path pin $pin is neither a port nor a connected pin of an instance"
    }
    return [dict get $netlist instances $name pins $port]
}

# Input values of a vector number, the first input in the lowest bit
proc cohard::block_spice::vector_values {inputs number} {
    set values {}
    set bit 0
    foreach input $inputs {
        dict set values $input [expr {($number >> $bit) & 1}]
        incr bit
    }
    return $values
}

# Vectors whose toggle of the start moves every path pin with its edge,
# lowest number first; each is {number before after}
proc cohard::block_spice::qualifying_vectors {netlist pins} {
    set inputs [dict get $netlist inputs]
    lassign [lindex $pins 0] start edge
    if {$start ni $inputs} {
        fail "the path starts at $start, which is no input of the block"
    }
    set nets [lmap pair $pins {pin_net $netlist [lindex $pair 0]}]
    set from [expr {$edge eq "rise" ? 0 : 1}]
    set result {}
    for {set number 0} {$number < (1 << [llength $inputs])} {incr number} {
        set before [vector_values $inputs $number]
        if {[dict get $before $start] != $from} {
            continue
        }
        set after [dict replace $before $start [expr {1 - $from}]]
        set low [evaluate $netlist $before]
        set high [evaluate $netlist $after]
        set moves 1
        foreach pair $pins net $nets {
            set wanted [expr {[lindex $pair 1] eq "rise" ? "0 1" : "1 0"}]
            if {[list [dict get $low $net] [dict get $high $net]] ne $wanted} {
                set moves 0
                break
            }
        }
        if {$moves} {
            lappend result [list $number $before $after]
        }
    }
    if {[llength $result] == 0} {
        fail "no input vector moves every pin of the path [join [lmap pair $pins {join $pair :}]] with its edge"
    }
    return $result
}

# The slowest of {number delay} pairs, the lowest number among equals
proc cohard::block_spice::slowest {delays} {
    if {[llength $delays] == 0} {
        fail "no vector delay to choose from"
    }
    set best ""
    foreach pair $delays {
        lassign $pair number delay
        if {$best eq "" || $delay > [lindex $best 1]
                || ($delay == [lindex $best 1] && $number < [lindex $best 0])} {
            set best $pair
        }
    }
    return $best
}

# Fixed-seed input sequence: cycle 0 sets every input at random and each
# later cycle toggles each input with the given chance
proc cohard::block_spice::random_sequence {inputs cycles seed chance} {
    expr {srand($seed)}
    set vector {}
    foreach input $inputs {
        dict set vector $input [expr {rand() < 0.5}]
    }
    set sequence [list $vector]
    for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
        foreach input $inputs {
            if {rand() < $chance} {
                dict set vector $input [expr {1 - [dict get $vector $input]}]
            }
        }
        lappend sequence $vector
    }
    return $sequence
}

# Fixed-seed sequence of lone toggles, each {vector label}: in every round
# each input toggles once, in a random order, and the cycle before each
# round after the first (label reset) draws a fresh random state
proc cohard::block_spice::isolated_sequence {inputs rounds seed} {
    expr {srand($seed)}
    set vector {}
    foreach input $inputs {
        dict set vector $input [expr {rand() < 0.5}]
    }
    set sequence [list [list $vector start]]
    for {set round 1} {$round <= $rounds} {incr round} {
        if {$round > 1} {
            foreach input $inputs {
                dict set vector $input [expr {rand() < 0.5}]
            }
            lappend sequence [list $vector reset]
        }
        set order [lsort -real -index 0 [lmap input $inputs {list [expr {rand()}] $input}]]
        foreach pair $order {
            set input [lindex $pair 1]
            dict set vector $input [expr {1 - [dict get $vector $input]}]
            lappend sequence [list $vector $input]
        }
    }
    return $sequence
}

proc cohard::block_spice::toggle_count {sequence} {
    set count 0
    foreach previous [lrange $sequence 0 end-1] next [lrange $sequence 1 end] {
        dict for {input value} $next {
            if {[dict get $previous $input] != $value} {
                incr count
            }
        }
    }
    return $count
}

# Deck head: models, corner and the cells' extracted netlists
proc cohard::block_spice::deck_head {title cell_paths} {
    global env
    variable process
    variable temp
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    if {![file isfile $models]} {
        fail "the kit's model file $models is missing"
    }
    set lines [list "* $title" ".lib \"$models\" mos_$process" ".temp $temp"]
    foreach path [dict values $cell_paths] {
        lappend lines ".include \"[file normalize $path]\""
    }
    return $lines
}

proc cohard::block_spice::level {value} {
    variable vdd
    return [expr {$value ? $vdd : 0}]
}

# Delay deck: one copy of the block for each vector, its start moving at edge_at
proc cohard::block_spice::delay_deck {netlist subckt cell_paths vectors pins setup} {
    variable vdd
    variable edge_at
    variable delay_step
    set module [dict get $netlist module]
    set inputs [dict get $netlist inputs]
    set outputs [dict get $netlist outputs]
    lassign [lindex $pins 0] start start_edge
    lassign [lindex $pins end] end end_edge
    set ramp [dict get $setup ramp_$start_edge]
    set stop [expr {$edge_at + [dict get $setup period]}]
    set thresholds [dict get $setup thresholds]

    set lines [deck_head "$module path vectors, second opinion" $cell_paths]
    lappend lines {*}$subckt "" "Vdd vdd 0 $vdd"
    foreach vector $vectors {
        lassign $vector number before
        set copy v$number
        lappend lines "" "* Vector $number"
        set nodes [lmap port [concat $inputs $outputs] {string cat ${copy}_ [sanitize $port]}]
        lappend lines "X$copy [join $nodes] vdd 0 ${module}_routed"
        foreach input $inputs {
            set node ${copy}_[sanitize $input]
            set from [level [dict get $before $input]]
            if {$input eq $start} {
                set to [level [expr {1 - [dict get $before $input]}]]
                lappend lines "V$node $node 0 pwl(0 $from ${edge_at}n $from [format %.6g [expr {$edge_at + $ramp}]]n $to)"
            } else {
                lappend lines "V$node $node 0 $from"
            }
        }
        foreach output $outputs {
            lappend lines "C$copy[sanitize $output] ${copy}_[sanitize $output] 0 [format %.6g [dict get $setup loads $output]]p"
        }
    }

    # Crossings of every path pin, and the output levels before and after
    lappend lines "" ".control" "set noaskquit" "tran 1p ${stop}n 0 ${delay_step}p"
    foreach vector $vectors {
        set number [lindex $vector 0]
        set copy v$number
        set fields {}
        set index 0
        foreach pair $pins {
            lassign $pair pin edge
            set node [probe_node $netlist $copy $pin]
            set kind [expr {$index == 0 ? "input" : "output"}]
            set middle [expr {[dict get $thresholds ${kind}_threshold_pct_$edge] / 100.0 * $vdd}]
            lappend lines "meas tran t_${number}_$index when v($node)=[format %.6g $middle] $edge=last"
            lappend fields "t$index=\$&t_${number}_$index"
            incr index
        }
        lappend lines "echo crossings vector=$number [join $fields]"
        set fields {}
        set index 0
        foreach output $outputs {
            set node ${copy}_[sanitize $output]
            lappend lines "meas tran b_${number}_$index find v($node) at=${edge_at}n" \
                "meas tran a_${number}_$index find v($node) at=${stop}n"
            lappend fields "b$index=\$&b_${number}_$index a$index=\$&a_${number}_$index"
            incr index
        }
        lappend lines "echo levels vector=$number [join $fields]"
    }
    lappend lines "echo done" ".endc" ".end"
    return [join $lines \n]\n
}

# Node of a path pin in one copy of the block
proc cohard::block_spice::probe_node {netlist copy pin} {
    if {$pin in [dict get $netlist inputs] || $pin in [dict get $netlist outputs]} {
        return ${copy}_[sanitize $pin]
    }
    set slash [string last / $pin]
    return x$copy.p_[sanitize [string range $pin 0 [expr {$slash - 1}]]]_[sanitize [string range $pin [expr {$slash + 1}] end]]
}

# Power deck: one copy driven by a sequence of vectors, one a clock
# period; each window is {name from to} in ns
proc cohard::block_spice::power_deck {title netlist subckt cell_paths sequence windows setup} {
    variable vdd
    variable power_step
    set module [dict get $netlist module]
    set inputs [dict get $netlist inputs]
    set outputs [dict get $netlist outputs]
    set period [dict get $setup period]
    set cycles [expr {[llength $sequence] - 1}]
    set stop [expr {($cycles + 1) * $period}]

    set lines [deck_head "$module $title, second opinion" $cell_paths]
    lappend lines {*}$subckt "" "Vdd vdd 0 $vdd"
    set nodes [lmap port [concat $inputs $outputs] {string cat s_ [sanitize $port]}]
    lappend lines "Xpower [join $nodes] vdd 0 ${module}_routed"

    # Input sources, each ramp starting at its cycle start
    foreach input $inputs {
        set node s_[sanitize $input]
        set value [dict get [lindex $sequence 0] $input]
        set points [list 0 [level $value]]
        for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
            set next [dict get [lindex $sequence $cycle] $input]
            if {$next == $value} {
                continue
            }
            set edge [expr {$next ? "rise" : "fall"}]
            set begin [expr {$cycle * $period}]
            lappend points [format %.6gn $begin] [level $value] \
                [format %.6gn [expr {$begin + [dict get $setup ramp_$edge]}]] [level $next]
            set value $next
        }
        lappend lines "V$node $node 0 pwl([lindex $points 0] [lindex $points 1]"
        foreach {time value} [lrange $points 2 end] {
            lappend lines "+ $time $value"
        }
        lappend lines "+ )"
    }
    foreach output $outputs {
        lappend lines "C[sanitize $output] s_[sanitize $output] 0 [format %.6g [dict get $setup loads $output]]p"
    }

    # Charge from VDD and energy from the input sources in each window
    set terms [lmap input $inputs {
        set node s_[sanitize $input]
        string cat "v($node) * i(v$node)"
    }]
    lappend lines "" ".control" "set noaskquit" "tran 1p [format %.6gn $stop] 0 ${power_step}p" \
        "let source_power = -([join $terms { + }])"
    foreach window $windows {
        lassign $window name from to
        set range "from=[format %.6gn $from] to=[format %.6gn $to]"
        lappend lines "meas tran q_$name integ i(vdd) $range" \
            "meas tran e_$name integ source_power $range" \
            "echo window name=$name charge=\$&q_$name source=\$&e_$name"
    }
    lappend lines "echo done" ".endc" ".end"
    return [join $lines \n]\n
}

# ngspice

# Write the start-up file, with one thread and the kit's OSDI models
proc cohard::block_spice::write_spiceinit {folder} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines {"set num_threads=1"}
    foreach name {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        set path [file join $osdi $name]
        if {![file isfile $path]} {
            fail "$path is missing"
        }
        lappend lines "osdi $path"
    }
    write_text [file join $folder .spiceinit] [join $lines \n]\n
}

# Run decks side by side in their folder; returns each deck's output
proc cohard::block_spice::run_decks {folder decks} {
    variable error_lines
    unset -nocomplain ::auto_execs(ngspice)
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on the PATH"
    }
    set folder [file normalize $folder]
    write_spiceinit $folder
    set here [pwd]
    cd $folder
    set channels {}
    foreach deck $decks {
        set log [file rootname $deck].log
        file delete $log
        dict set channels $deck [open "|env SPICE_USERINIT_DIR=$folder ngspice -b $deck > $log 2>@1" w]
    }
    set statuses {}
    dict for {deck channel} $channels {
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                dict set statuses $deck "exited with status [lindex $code 2]"
            } else {
                dict set statuses $deck "could not run: $message"
            }
        }
    }
    cd $here

    set outputs {}
    foreach deck $decks {
        set log [file join $folder [file rootname $deck].log]
        set text [read_text $log "ngspice log"]
        if {[regexp -nocase -line "^.*($error_lines).*\$" $text line]} {
            fail "ngspice reported an error on $deck: [string trim $line] (see $log)"
        }
        if {[dict exists $statuses $deck]} {
            fail "ngspice on $deck [dict get $statuses $deck] (see $log)"
        }
        if {![regexp -line {^done$} $text]} {
            fail "the output of $deck ends before its closing line (see $log)"
        }
        dict set outputs $deck $text
    }
    return $outputs
}

# Fields of the output lines of one kind, keyed by one of them
proc cohard::block_spice::output_fields {text kind key names what} {
    set result {}
    foreach line [regexp -all -inline -line "^$kind\\s.*\$" $text] {
        set fields {}
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {![regexp {^(\w+)=(.*)$} $word -> name value]} {
                fail "$what: unreadable field '$word' in '$line'"
            }
            dict set fields $name $value
        }
        if {![dict exists $fields $key]} {
            fail "$what: no $key in '$line'"
        }
        foreach name $names {
            if {![dict exists $fields $name] || ![is_number [dict get $fields $name]]} {
                fail "$what: no measurement $name in '$line'"
            }
        }
        set value [dict get $fields $key]
        if {[dict exists $result $value]} {
            fail "$what: two $kind lines for $key $value"
        }
        dict set result $value $fields
    }
    return $result
}

# Judgement

proc cohard::block_spice::verdict {ok} {
    return [expr {$ok ? "pass" : "FAIL"}]
}

proc cohard::block_spice::within {sta deck tolerance} {
    return [expr {abs($sta - $deck) <= $tolerance * abs($deck)}]
}

proc cohard::block_spice::check_delay {sta deck} {
    variable delay_tolerance
    set ok [within $sta $deck $delay_tolerance]
    return [list $ok [format "delay: STA %.4f ns, ngspice %.4f ns, ratio %.4f, within %g %%: %s" \
        $sta $deck [expr {$sta / $deck}] [expr {$delay_tolerance * 100}] [verdict $ok]]]
}

proc cohard::block_spice::check_power {sta deck} {
    variable power_tolerance
    set ok [within $sta $deck $power_tolerance]
    return [list $ok [format "power: STA %.2f uW, ngspice %.2f uW from VDD with isolated toggles at STA's activity, ratio %.4f, within %g %%: %s" \
        [expr {$sta * 1e6}] [expr {$deck * 1e6}] [expr {$sta / $deck}] [expr {$power_tolerance * 100}] [verdict $ok]]]
}

# A node that starts and ends at the rails of the listed edge
proc cohard::block_spice::check_edge {what edge before after} {
    variable vdd
    variable rail_band
    set low [expr {$rail_band * $vdd}]
    set high [expr {(1 - $rail_band) * $vdd}]
    if {$edge eq "rise"} {
        set ok [expr {$before <= $low && $after >= $high}]
    } else {
        set ok [expr {$before >= $high && $after <= $low}]
    }
    return [list $ok [format "%s: %.3f V before, %.3f V after, a %s: %s" $what $before $after $edge [verdict $ok]]]
}

# A node that sits at the rail of its logic value
proc cohard::block_spice::at_level {value volts} {
    variable vdd
    variable rail_band
    if {$value} {
        return [expr {$volts >= (1 - $rail_band) * $vdd}]
    }
    return [expr {$volts <= $rail_band * $vdd}]
}

# Delay: simulate every qualifying vector, up to most_vectors of them
proc cohard::block_spice::delay_run {netlist subckt cell_paths figures setup folder} {
    variable most_vectors
    variable vectors_per_deck
    set pins [dict get $figures pins]
    set vectors [qualifying_vectors $netlist $pins]
    set simulated [lrange $vectors 0 [expr {$most_vectors - 1}]]
    set decks {}
    for {set first 0} {$first < [llength $simulated]} {incr first $vectors_per_deck} {
        set deck delay_[expr {[llength $decks] + 1}].sp
        write_text [file join $folder $deck] [delay_deck $netlist $subckt $cell_paths \
            [lrange $simulated $first [expr {$first + $vectors_per_deck - 1}]] $pins $setup]
        lappend decks $deck
    }
    return [dict create qualifying [llength $vectors] vectors $simulated decks $decks]
}

# Check the delay deck's output; returns {checks notes}
proc cohard::block_spice::judge_delay {netlist figures run text} {
    set pins [dict get $figures pins]
    set outputs [dict get $netlist outputs]
    set count [llength $pins]
    set crossing_names [lmap index [lsearch -all $pins *] {string cat t$index}]
    set level_names {}
    foreach index [lsearch -all $outputs *] {
        lappend level_names b$index a$index
    }
    set crossings [output_fields $text crossings vector $crossing_names "delay deck"]
    set levels [output_fields $text levels vector $level_names "delay deck"]
    lassign [lindex $pins end] end end_edge

    set checks {}
    set delays {}
    set edge_failures {}
    set level_failures {}
    foreach vector [dict get $run vectors] {
        lassign $vector number before after
        foreach kind {crossings levels} {
            if {![dict exists [set $kind] $number]} {
                fail "delay deck: no $kind line for vector $number"
            }
        }
        set times [dict get $crossings $number]
        set delay [expr {([dict get $times t[expr {$count - 1}]] - [dict get $times t0]) * 1e9}]
        if {$delay <= 0} {
            fail "delay deck: in vector $number the end crosses [format %.4f [expr {-$delay}]] ns before the start"
        }
        lappend delays [list $number $delay]

        # Outputs at the levels of the cell functions, the end with its edge
        set low [evaluate $netlist $before]
        set high [evaluate $netlist $after]
        set index 0
        foreach output $outputs {
            set volts_before [dict get $levels $number b$index]
            set volts_after [dict get $levels $number a$index]
            if {$output eq $end} {
                set check [check_edge "edge: $end in vector $number" $end_edge $volts_before $volts_after]
                if {![lindex $check 0]} {
                    lappend edge_failures [lindex $check 1]
                }
            }
            if {![at_level [dict get $low $output] $volts_before] || ![at_level [dict get $high $output] $volts_after]} {
                lappend level_failures [format "logic: %s in vector %d is %.3f V then %.3f V, the functions give %d then %d: FAIL" \
                    $output $number $volts_before $volts_after [dict get $low $output] [dict get $high $output]]
            }
            incr index
        }
    }

    set simulated [llength [dict get $run vectors]]
    if {[llength $edge_failures] == 0} {
        lappend checks [list 1 "edge: $end ${end_edge}s in all $simulated simulated vectors: pass"]
    }
    foreach line $edge_failures {
        lappend checks [list 0 $line]
    }
    if {[llength $level_failures] == 0} {
        lappend checks [list 1 "logic: every output settles where the cell functions put it, before and after, in all $simulated vectors: pass"]
    }
    foreach line $level_failures {
        lappend checks [list 0 $line]
    }

    lassign [slowest $delays] worst worst_delay
    lassign [lindex [lsort -real -index 1 $delays] 0] fast fast_delay
    lappend checks [check_delay [dict get $figures delay_ns] $worst_delay]
    set notes [list [format "delay: the slowest vector is %d, the fastest %d at %.4f ns" $worst $fast $fast_delay]]

    # Arrivals along the path in the slowest vector
    set times [dict get $crossings $worst]
    set arrivals [expr {[dict exists $figures path_arrivals_ns] ? [dict get $figures path_arrivals_ns] : {}}]
    set index 0
    foreach pair $pins {
        set spice [expr {([dict get $times t$index] - [dict get $times t0]) * 1e9}]
        set line [format "arrival: %-12s %-4s ngspice %.4f ns" [lindex $pair 0] [lindex $pair 1] $spice]
        if {[llength $arrivals] > 0} {
            append line [format ", STA %.4f ns" [lindex $arrivals $index]]
        }
        lappend notes $line
        incr index
    }
    return [list $checks $notes $worst $worst_delay]
}

# Windows of the power decks, in ns: the synchronous deck's whole run
# after cycle 0, and the isolated deck's quiet half cycle before its first
# toggle and every cycle that toggles one input
proc cohard::block_spice::power_windows {synchronous isolated period} {
    set cycles [expr {[llength $synchronous] - 1}]
    set sync [list [list all $period [expr {($cycles + 1) * $period}]]]
    set lone [list [list quiet [expr {$period / 2.0}] $period]]
    set cycle 0
    foreach entry $isolated {
        if {[lindex $entry 1] ni {start reset}} {
            lappend lone [list c$cycle [expr {$cycle * $period}] [expr {($cycle + 1) * $period}]]
        }
        incr cycle
    }
    return [list $sync $lone]
}

# Power of both decks, in W: the synchronous deck's mean, and the isolated
# deck's energy per toggle at STA's input activity plus its leakage
proc cohard::block_spice::power_figures {inputs synchronous isolated period sync_text lone_text} {
    variable vdd
    variable rounds
    variable toggle_chance
    lassign [power_windows $synchronous $isolated $period] sync_windows lone_windows
    set sync [output_fields $sync_text window name {charge source} "synchronous power deck"]
    set lone [output_fields $lone_text window name {charge source} "isolated power deck"]
    foreach {deck windows what} [list $sync $sync_windows synchronous $lone $lone_windows isolated] {
        foreach window $windows {
            if {![dict exists $deck [lindex $window 0]]} {
                fail "$what power deck: no window [lindex $window 0]"
            }
        }
    }

    set seconds [expr {$period * 1e-9}]
    set cycles [expr {[llength $synchronous] - 1}]
    set sync_power [expr {-[dict get $sync all charge] * $vdd / ($cycles * $seconds)}]
    set source_power [expr {[dict get $sync all source] / ($cycles * $seconds)}]
    set leakage [expr {-[dict get $lone quiet charge] * $vdd / ($seconds / 2)}]

    # Mean energy of a toggle of each input, without the leakage
    set energies {}
    set index 0
    foreach entry $isolated {
        set label [lindex $entry 1]
        if {$label ni {start reset}} {
            set energy [expr {-[dict get $lone c$index charge] * $vdd - $leakage * $seconds}]
            if {![dict exists $energies $label]} {
                dict set energies $label 0.0
            }
            dict set energies $label [expr {[dict get $energies $label] + $energy / $rounds}]
        }
        incr index
    }
    set total 0.0
    foreach input $inputs {
        if {![dict exists $energies $input]} {
            fail "isolated power deck: input $input never toggles alone"
        }
        set total [expr {$total + [dict get $energies $input]}]
    }
    set lone_power [expr {$toggle_chance / $seconds * $total + $leakage}]
    foreach {name value} [list synchronous $sync_power isolated $lone_power] {
        if {$value <= 0} {
            fail "the $name power deck gives [format %.4g $value] W, not a positive power"
        }
    }
    return [dict create synchronous $sync_power isolated $lone_power source $source_power \
        leakage $leakage energies $energies]
}

# Judge the isolated deck's power against STA's; returns {checks notes}
proc cohard::block_spice::judge_power {figures power synchronous} {
    set sta [dict get $figures power_total_w]
    set checks [list [check_power $sta [dict get $power isolated]]]
    set inputs [llength [dict keys [lindex $synchronous 0]]]
    set toggles [toggle_count $synchronous]
    set notes [list \
        "power: the isolated deck's energy a toggle, by input: [join [lmap input [lsort -dictionary [dict keys [dict get $power energies]]] {format "%s %.2f fJ" $input [expr {[dict get $power energies $input] * 1e15}]}] {, }]" \
        [format "power: leakage %.3g nW in the isolated deck's quiet half cycle" [expr {[dict get $power leakage] * 1e9}]] \
        [format "power: synchronous inputs, %d cycles with %d toggles in %d chances (%.3f a cycle), draw %.2f uW from VDD, and STA's figure is %.2f times that (not judged)" \
            [expr {[llength $synchronous] - 1}] $toggles [expr {([llength $synchronous] - 1) * $inputs}] \
            [expr {double($toggles) / (([llength $synchronous] - 1) * $inputs)}] \
            [expr {[dict get $power synchronous] * 1e6}] [expr {$sta / [dict get $power synchronous]}]] \
        [format "power: the input sources supplied %.2f uW more in the synchronous deck, which neither figure counts" \
            [expr {[dict get $power source] * 1e6}]]]
    return [list $checks $notes]
}

# Read every input, build both decks, run them and judge
proc cohard::block_spice::main {figures_path results cells_folder liberty_path folder result_path} {
    variable vdd
    variable temp
    variable cycles
    variable rounds
    variable seed
    variable toggle_chance
    set started [clock milliseconds]

    set figures [read_figures $figures_path]
    puts "block spice: STA figures from [file normalize $figures_path]"
    set thresholds [read_thresholds $liberty_path]
    foreach {name value} [list nom_voltage $vdd nom_temperature $temp] {
        if {abs([dict get $thresholds $name] - $value) > 1e-6} {
            fail "$liberty_path: $name is [dict get $thresholds $name], the deck's typical corner has $value"
        }
    }
    set netlist [read_netlist [file join $results 6_final.v]]
    set sdc [read_sdc [file join $results 6_final.sdc]]
    if {[dict exists $figures corner] && [dict get $figures corner] ne "typ_1p20V_25C"} {
        fail "$figures_path is for corner [dict get $figures corner], the deck runs typ_1p20V_25C"
    }
    if {[dict exists $figures clock_period_ns]} {
        set period [dict get $figures clock_period_ns]
        if {![is_number $period] || abs($period - [dict get $sdc period]) > 1e-6} {
            fail "$figures_path gives clock_period_ns '$period', the SDC [dict get $sdc period] ns"
        }
    }
    set spef [read_spef [file join $results 6_final.spef]]
    puts "block spice: [dict get $netlist module] with [dict size [dict get $netlist instances]] logic instances, [dict size $spef] nets in the SPEF"

    # Transitions and loads, one of each for every port
    set transitions [lsort -unique [lmap input [dict get $netlist inputs] {
        if {![dict exists $sdc transitions $input]} {
            fail "the SDC sets no input transition on $input"
        }
        dict get $sdc transitions $input
    }]]
    if {[llength $transitions] != 1} {
        fail "the SDC gives the inputs [llength $transitions] different transitions; the deck takes one"
    }
    set loads {}
    foreach output [dict get $netlist outputs] {
        if {![dict exists $sdc loads $output]} {
            fail "the SDC sets no load on $output"
        }
        dict set loads $output [dict get $sdc loads $output]
    }
    set setup [dict create period [dict get $sdc period] loads $loads thresholds $thresholds \
        ramp_rise [ramp $thresholds $transitions rise] ramp_fall [ramp $thresholds $transitions fall]]

    # Extracted cells
    set cell_paths {}
    set cell_ports {}
    foreach cell [lsort -unique [lmap {name instance} [dict get $netlist instances] {dict get $instance cell}]] {
        set path [file join $cells_folder $cell.spice]
        if {![file isfile $path]} {
            fail "$cell has no extracted netlist $path"
        }
        dict set cell_paths $cell $path
        dict set cell_ports $cell [subckt_ports $path $cell]
    }
    set subckt [block_subckt $netlist $spef $cell_ports]

    # Decks
    file mkdir $folder
    set run [delay_run $netlist $subckt $cell_paths $figures $setup $folder]
    puts "block spice: [dict get $run qualifying] vectors move the path, [llength [dict get $run vectors]] simulated"
    set inputs [dict get $netlist inputs]
    set synchronous [random_sequence $inputs $cycles $seed $toggle_chance]
    set isolated [isolated_sequence $inputs $rounds $seed]
    lassign [power_windows $synchronous $isolated [dict get $setup period]] sync_windows lone_windows
    write_text [file join $folder power_sync.sp] [power_deck "synchronous random inputs" \
        $netlist $subckt $cell_paths $synchronous $sync_windows $setup]
    write_text [file join $folder power_isolated.sp] [power_deck "isolated input toggles" \
        $netlist $subckt $cell_paths [lmap entry $isolated {lindex $entry 0}] $lone_windows $setup]
    set decks [concat [dict get $run decks] {power_sync.sp power_isolated.sp}]
    puts "block spice: running [join $decks {, }] in [file normalize $folder]"
    set simulation [clock milliseconds]
    set outputs [run_decks $folder $decks]
    puts "block spice: ngspice took [format %.1f [expr {([clock milliseconds] - $simulation) / 1000.0}]] s"

    set delay_text [join [lmap deck [dict get $run decks] {dict get $outputs $deck}] \n]
    lassign [judge_delay $netlist $figures $run $delay_text] delay_checks delay_notes
    set power [power_figures $inputs $synchronous $isolated [dict get $setup period] \
        [dict get $outputs power_sync.sp] [dict get $outputs power_isolated.sp]]
    lassign [judge_power $figures $power $synchronous] power_checks power_notes

    # Result
    set left_out [dict get $netlist left_out]
    set lines [list \
        "[dict get $netlist module] second opinion in ngspice at the typical corner (mos_$cohard::block_spice::process, $vdd V, $temp C)" \
        "written by block/spice.tcl (make block-check) at [cohard::block::commit]" \
        "" \
        "netlist: [dict size [dict get $netlist instances]] logic instances on their extracted netlists, supplies ideal; tap and fill cells left out, as they have no signal ports (6_final.v lists [dict get $left_out cohard_tap_1] and [dict get $left_out cohard_fill_1] of them)" \
        "parasitics: [dict size $spef] SPEF nets as resistors and capacitors to VSS, coupling capacitors grounded as STA counts them" \
        [format "inputs: %g ns transition (%g-%g %%) as a %.4f ns ramp; outputs loaded with the SDC's %s pF" \
            $transitions [dict get $thresholds slew_lower_threshold_pct_rise] \
            [dict get $thresholds slew_upper_threshold_pct_rise] [dict get $setup ramp_rise] \
            [join [lsort -unique [dict values $loads]] {, }]] \
        "path: [join [lmap pair [dict get $figures pins] {join $pair :}]]" \
        "delay: [dict get $run qualifying] input vectors move every pin of the path with its edge, [llength [dict get $run vectors]] simulated" \
        ""]
    set failures 0
    foreach check [concat $delay_checks $power_checks] {
        lassign $check ok line
        lappend lines $line
        if {!$ok} {
            incr failures
        }
    }
    lappend lines "" {*}$delay_notes {*}$power_notes ""
    if {$failures > 0} {
        lappend lines "$failures checks failed"
    } else {
        lappend lines "every check passes"
    }
    write_text $result_path [join $lines \n]\n
    foreach line $lines {
        if {$line ne ""} {
            puts "block spice: $line"
        }
    }
    puts "block spice: result in [file normalize $result_path], [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s in all"
    return $failures
}

# Run the check when called as a script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set usage "usage: tclsh block/spice.tcl FIGURES ?-results FOLDER? ?-cells FOLDER? ?-liberty FILE? ?-run FOLDER? ?-out FILE?"
    set root $cohard::block_spice::root
    set options [dict create \
        -results [file join $root build block cohard results ihp-sg13g2 adder4 base] \
        -cells [file join $root build extracted] \
        -liberty [file join $root lib cohard_typ_1p20V_25C.lib] \
        -run [file join $root build block spice] \
        -out ""]
    if {[llength $argv] % 2 != 1} {
        puts stderr $usage
        exit 1
    }
    foreach {name value} [lrange $argv 1 end] {
        if {![dict exists $options $name]} {
            puts stderr "block spice: unknown option $name\n$usage"
            exit 1
        }
        dict set options $name $value
    }
    if {[dict get $options -out] eq ""} {
        dict set options -out [file join [dict get $options -run] second_opinion.txt]
    }
    file delete [dict get $options -out]
    if {[catch {cohard::block_spice::main [lindex $argv 0] [dict get $options -results] \
            [dict get $options -cells] [dict get $options -liberty] [dict get $options -run] \
            [dict get $options -out]} failures]} {
        puts stderr "block spice: $failures"

        # Leave a result that says the check did not run
        cohard::block_spice::write_text [dict get $options -out] \
            "block second opinion in ngspice: the check could not run\n$failures\n"
        exit 1
    }
    if {$failures > 0} {
        puts "block spice: $failures checks failed"
        exit 1
    }
    puts "block spice: every check passes"
}
