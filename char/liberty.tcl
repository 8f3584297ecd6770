# Liberty characteriser

package require Tcl 8.6

namespace eval cohard::liberty {
    variable here [file dirname [file normalize [info script]]]

    # Kit index values, in ns and pF
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}

    # A straight ramp spends 0.6 of its length between 20 % and 80 %
    variable ramp_share 0.6
    variable edge_at 50e-12

    # Time step, in s: the largest step grows with the load, because the
    # output edge slows with it, and trtol is tighter than ngspice's 7
    variable trtol 0.5
    variable step_base 6e-12
    variable step_per_farad 300.0

    # Window after the ramp, doubled until every toggled output is within
    # 1 % of VDD of its rail, over at most four runs. Its first 1 ns lets the
    # inner nodes finish charging after the outputs have settled, so that
    # the energy of the event is in the window
    variable tail_base 1e-9
    variable tail_per_farad 12e3
    variable tries 4
    variable settle_band 0.01

    # Table point of the pin capacitance
    variable capacitance_point {0 0}

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}
source [file join $cohard::liberty::here cells.tcl]

proc cohard::liberty::fail {message} {
    return -code error -errorcode {LIBERTY} "liberty: $message"
}

proc cohard::liberty::read_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write through a temporary name, so a failed run leaves no finished-looking file
proc cohard::liberty::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

proc cohard::liberty::is_number {text} {
    variable number
    return [regexp $number $text]
}

# Corners from the specification's [[corner]] tables
proc cohard::liberty::read_corners {path} {
    set corners {}
    set inside 0
    set current {}
    set line_number 0
    foreach line [split [read_file $path limits] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            fail "$path:$line_number: unreadable corner line '$line'"
        }
        set value [string trim $value]
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        } elseif {![is_number $value]} {
            fail "$path:$line_number: corner $key = $value is neither a string nor a number"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners $current
    }
    if {[llength $corners] == 0} {
        fail "$path holds no corner"
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                fail "$path: a corner has no $key"
            }
        }
    }
    return $corners
}

proc cohard::liberty::corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    fail "no corner named $name"
}

# Value of a Liberty function for a dict of input values
proc cohard::liberty::evaluate {function values} {
    if {![regexp {^[A-Za-z0-9_ !^&|()]+$} $function]} {
        fail "function '$function' holds an operator this characteriser does not read"
    }
    set expression ""
    foreach {all name other} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)|([^A-Za-z_]+)} $function] {
        if {$name ne ""} {
            if {![dict exists $values $name]} {
                fail "function '$function' names $name, which is no input"
            }
            append expression [dict get $values $name]
        } else {
            append expression $other
        }
    }
    if {[catch {expr $expression} value]} {
        fail "function '$function' does not parse: $value"
    }
    return $value
}

# Every assignment of a list of names, the first name as the most significant bit
proc cohard::liberty::states {names} {
    set count [llength $names]
    set result {}
    for {set number 0} {$number < (1 << $count)} {incr number} {
        set state {}
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set state [lindex $names $bit] [expr {($number >> ($count - 1 - $bit)) & 1}]
        }
        lappend result $state
    }
    return $result
}

proc cohard::liberty::state_bits {state} {
    return [join [dict values $state] ""]
}

# A product of literals for one state
proc cohard::liberty::product {state} {
    set literals {}
    dict for {name value} $state {
        lappend literals [expr {$value ? $name : "!$name"}]
    }
    return [join $literals &]
}

# Condition for a set of side states, empty where it allows them all
proc cohard::liberty::when_text {names side_states} {
    if {[llength $side_states] == (1 << [llength $names])} {
        return ""
    }
    return [join [lmap state $side_states {product $state}] " | "]
}

# Sweeps (one input edge in one side state) and arc groups (output, input,
# sense and side state) of a cell
proc cohard::liberty::arcs {inputs functions} {
    set sweeps {}
    set groups {}
    foreach input $inputs {
        set others [lsearch -all -inline -exact -not $inputs $input]
        foreach side [states $others] {
            set toggles {}
            dict for {output function} $functions {
                set low [evaluate $function [dict merge $side [list $input 0]]]
                set high [evaluate $function [dict merge $side [list $input 1]]]
                if {$low != $high} {
                    set sense [expr {$high ? "positive_unate" : "negative_unate"}]
                    dict set toggles $output $sense
                    lappend groups [list $output $input $sense $side]
                }
            }
            if {[dict size $toggles] == 0} {
                continue
            }
            foreach edge {rise fall} {
                set outputs {}
                dict for {output sense} $toggles {
                    set positive [expr {$sense eq "positive_unate"}]
                    set rises [expr {($edge eq "rise") == $positive}]
                    dict set outputs $output [expr {$rises ? "rise" : "fall"}]
                }
                lappend sweeps [dict create input $input edge $edge side $side outputs $outputs]
            }
        }
    }

    # One group for each side state, so that its delay and slew come from
    # one simulation; OpenSTA then takes the worst over the groups
    set group_list {}
    foreach group $groups {
        lassign $group output input sense side
        set others [lsearch -all -inline -exact -not $inputs $input]
        lappend group_list [dict create output $output input $input sense $sense \
            side $side when [when_text $others [list $side]]]
    }
    return [list $sweeps $group_list]
}

# Ports of the cell's subcircuit in a netlist
proc cohard::liberty::subckt_ports {text cell} {
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    fail "the netlist has no subcircuit $cell"
}

proc cohard::liberty::node {name} {
    return [string tolower $name]
}

proc cohard::liberty::pwl_level {vdd value} {
    return [expr {$value ? $vdd : 0}]
}

# Control lines of one sweep over the whole table
proc cohard::liberty::sweep_lines {index sweep inputs outputs vdd} {
    variable tries
    variable settle_band
    set input [dict get $sweep input]
    set lines [list "* sweep $index: $input [dict get $sweep edge], [product [dict get $sweep side]]"]

    # Hold the side inputs
    dict for {name value} [dict get $sweep side] {
        set level [pwl_level $vdd $value]
        lappend lines "alter @vin_[node $name]\[pwl\] = \[ 0 $level 1 $level \]"
    }
    set from [expr {[dict get $sweep edge] eq "rise" ? 0 : $vdd}]
    set to [expr {[dict get $sweep edge] eq "rise" ? $vdd : 0}]
    set cross [expr {[dict get $sweep edge] eq "rise" ? "rise" : "fall"}]
    set final [dict merge [dict get $sweep side] [list $input [expr {[dict get $sweep edge] eq "rise"}]]]
    set final_bits [join [lmap name $inputs {dict get $final $name}] ""]

    # Settle test and measurements of each toggled output
    set settled {}
    set measures {}
    set fields {}
    dict for {output direction} [dict get $sweep outputs] {
        set net [node $output]
        set rail [expr {$direction eq "rise" ? $vdd : 0}]
        lappend settled "(abs(v($net)\[length(time) - 1\] - $rail) lt [expr {$settle_band * $vdd}])"
        foreach {name share} {t50 0.5 t20 0.2 t80 0.8} {
            lappend measures "meas tran ${name}_$net when v($net)=[expr {$share * $vdd}] $direction=last"
            lappend fields "$output.$name=\$&${name}_$net"
        }
        lappend measures "let v0_$net = v($net)\[0\]" "let v1_$net = v($net)\[length(time) - 1\]"
        lappend fields "$output.v0=\$&v0_$net" "$output.v1=\$&v1_$net"
    }
    set input_net [node $input]

    # Double the window until every toggled output has settled
    lappend lines \
        "let i = 0" \
        "while i lt 7" \
        "  let j = 0" \
        "  while j lt 7" \
        "    let t1 = edge_at + slews\[i\] / ramp_share" \
        "    let cl = loads\[j\]" \
        "    let tmax = step_base + step_per_farad * cl" \
        "    let ifinal = \$ivdd_$final_bits" \
        "    alter @vin_$input_net\[pwl\] = \[ 0 $from \$&edge_at $from \$&t1 $to \]"
    foreach output $outputs {
        lappend lines "    alter cload_[node $output] = \$&cl"
    }
    lappend lines \
        "    let tail = tail_base + tail_per_farad * cl" \
        "    let attempt = 0" \
        "    let done = 0" \
        "    while done eq 0" \
        "      let tstop = t1 + tail" \
        "      tran \$&tmax \$&tstop 0 \$&tmax" \
        "      let ok = [join $settled { * }]" \
        "      if ok" \
        "        meas tran tin when v($input_net)=[expr {0.5 * $vdd}] $cross=1" \
        "        meas tran qvdd integ i(vvdd) from=0 to=\$&tstop" \
        "        meas tran qin integ i(vin_$input_net) from=0 to=\$&tstop" \
        "        let i0 = i(vvdd)\[0\]"
    foreach line $measures {
        lappend lines "        $line"
    }
    lappend lines \
        "        echo point sweep=$index i=\$&i j=\$&j tstop=\$&tstop tin=\$&tin i0=\$&i0 ifinal=\$&ifinal qvdd=\$&qvdd qin=\$&qin [join $fields { }]" \
        "      end" \
        "      set settled = \$&ok" \
        "      destroy all" \
        "      let done = \$settled" \
        "      if done eq 0" \
        "        let attempt = attempt + 1" \
        "        let tail = tail * 2" \
        "        if attempt ge $tries" \
        "          echo unsettled sweep=$index i=\$&i j=\$&j" \
        "          let done = 1" \
        "        end" \
        "      end" \
        "    end" \
        "    let j = j + 1" \
        "  end" \
        "  let i = i + 1" \
        "end"
    return $lines
}

# The whole deck of one cell at one corner
proc cohard::liberty::deck {cell corner ports inputs functions netlist_path sweeps} {
    global env
    variable slews
    variable loads
    variable ramp_share
    variable edge_at
    variable trtol
    variable step_base
    variable step_per_farad
    variable tail_base
    variable tail_per_farad
    set vdd [dict get $corner vdd]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]

    set lines [list "* $cell at [dict get $corner name]" \
        ".lib $models mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".include $netlist_path" \
        "" \
        "vvdd VDD 0 $vdd" \
        "vvss VSS 0 0"]
    foreach input $inputs {
        lappend lines "vin_[node $input] $input 0 pwl(0 0 1 0)"
    }
    foreach output [dict keys $functions] {
        lappend lines "cload_[node $output] $output 0 1f"
    }
    lappend lines "xcell [join $ports { }] $cell" "" ".control" "set num_threads=1" "option trtol=$trtol"
    lappend lines \
        "compose slews values [join [lmap value $slews {expr {$value * 1e-9}}] { }]" \
        "compose loads values [join [lmap value $loads {expr {$value * 1e-12}}] { }]" \
        "let ramp_share = $ramp_share" \
        "let edge_at = $edge_at" \
        "let step_base = $step_base" \
        "let step_per_farad = $step_per_farad" \
        "let tail_base = $tail_base" \
        "let tail_per_farad = $tail_per_farad"

    # Leakage in every input state
    foreach state [states $inputs] {
        dict for {name value} $state {
            set level [pwl_level $vdd $value]
            lappend lines "alter @vin_[node $name]\[pwl\] = \[ 0 $level 1 $level \]"
        }
        # Count every source, because the input drivers feed gate leakage
        set terms [list "$vdd * i(vvdd)"]
        dict for {name value} $state {
            if {$value} {
                lappend terms "$vdd * i(vin_[node $name])"
            }
        }
        lappend lines "op" "let pleak = -([join $terms { + }])" "let ivdd = i(vvdd)" \
            "set ivdd_[state_bits $state] = \$&ivdd" \
            "echo leakage state=[state_bits $state] power=\$&pleak" "destroy all"
    }

    set index 0
    foreach sweep $sweeps {
        lappend lines {*}[sweep_lines $index $sweep $inputs [dict keys $functions] $vdd]
        incr index
    }
    lappend lines "echo done" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Leakage powers and table points from the ngspice output
proc cohard::liberty::parse_log {text sweeps inputs} {
    set state_names [lmap state [states $inputs] {state_bits $state}]
    set leakage {}
    set points {}
    set finished 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[regexp {^(leakage|point|unsettled|done)(\s|$)} $line -> kind]} {
            if {$finished} {
                fail "output line $line_number follows the closing line"
            }
            set fields {}
            foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {![regexp {^([A-Za-z0-9_.]+)=(.*)$} $word -> key value]} {
                    fail "output line $line_number: unreadable field '$word' in '$line'"
                }
                dict set fields $key $value
            }
            switch -- $kind {
                leakage {
                    foreach key {state power} {
                        if {![dict exists $fields $key]} {
                            fail "output line $line_number: no $key in '$line'"
                        }
                    }
                    if {![is_number [dict get $fields power]]} {
                        fail "output line $line_number: leakage power '[dict get $fields power]' is no number"
                    }
                    set state [dict get $fields state]
                    if {$state ni $state_names} {
                        fail "output line $line_number: '$state' is no input state of the cell"
                    }
                    if {[dict exists $leakage $state]} {
                        fail "output line $line_number: state $state appears twice"
                    }
                    dict set leakage $state [dict get $fields power]
                }
                unsettled {
                    fail "sweep [dict get $fields sweep] point [dict get $fields i],[dict get $fields j]: an output did not settle within the window after [set cohard::liberty::tries] tries"
                }
                point {
                    foreach {key value} $fields {
                        if {![is_number $value]} {
                            fail "output line $line_number: $key = '$value' is no number"
                        }
                    }
                    foreach key {sweep i j} {
                        if {![dict exists $fields $key]} {
                            fail "output line $line_number: no $key in '$line'"
                        }
                    }
                    foreach {key last} [list sweep [expr {[llength $sweeps] - 1}] i 6 j 6] {
                        set value [dict get $fields $key]
                        if {![string is integer -strict $value] || $value < 0 || $value > $last} {
                            fail "output line $line_number: $key = $value lies outside 0 to $last"
                        }
                    }
                    set sweep [dict get $fields sweep]
                    set keys {tstop tin i0 ifinal qvdd qin}
                    foreach output [dict keys [dict get [lindex $sweeps $sweep] outputs]] {
                        foreach name {t50 t20 t80 v0 v1} {
                            lappend keys $output.$name
                        }
                    }
                    foreach key $keys {
                        if {![dict exists $fields $key]} {
                            fail "output line $line_number: no $key in '$line'"
                        }
                    }
                    set key [list $sweep [dict get $fields i] [dict get $fields j]]
                    if {[dict exists $points $key]} {
                        fail "output line $line_number: point $key appears twice"
                    }
                    dict set points $key $fields
                }
                done {
                    set finished 1
                }
            }
        }
    }
    if {!$finished} {
        fail "ngspice output ends before the closing line"
    }

    # Every state and every point
    foreach state [states $inputs] {
        if {![dict exists $leakage [state_bits $state]]} {
            fail "no leakage for state [state_bits $state]"
        }
    }
    for {set sweep 0} {$sweep < [llength $sweeps]} {incr sweep} {
        for {set i 0} {$i < 7} {incr i} {
            for {set j 0} {$j < 7} {incr j} {
                if {![dict exists $points [list $sweep $i $j]]} {
                    fail "sweep $sweep has no point $i,$j"
                }
            }
        }
    }
    return [dict create leakage $leakage points $points]
}

# Delay, slew and internal energy of one output at one point, in s and J
proc cohard::liberty::point_figures {fields outputs vdd loads_farad output} {
    set delay [expr {[dict get $fields $output.t50] - [dict get $fields tin]}]
    set slew [expr {abs([dict get $fields $output.t80] - [dict get $fields $output.t20])}]

    # Energy from VDD less leakage, that of the first state up to the input's
    # midpoint and that of the final state after it, and less the charge that
    # VDD puts on the loads
    set supplied [expr {-$vdd * [dict get $fields qvdd]}]
    set middle [dict get $fields tin]
    set leaked [expr {-$vdd * ([dict get $fields i0] * $middle
        + [dict get $fields ifinal] * ([dict get $fields tstop] - $middle))}]
    set charged 0.0
    foreach name [dict keys $outputs] {
        set swing [expr {[dict get $fields $name.v1] - [dict get $fields $name.v0]}]
        if {$swing > 0} {
            set charged [expr {$charged + $vdd * $loads_farad * $swing}]
        }
    }
    return [list $delay $slew [expr {$supplied - $leaked - $charged}]]
}

# Tables, capacitances and leakage of one cell from its parsed run
proc cohard::liberty::figures {cell corner inputs functions sweeps groups parsed} {
    variable loads
    variable capacitance_point
    set vdd [dict get $corner vdd]
    set points [dict get $parsed points]

    # Per sweep and output: a 7 x 7 grid of {delay slew energy}
    set grids {}
    set index 0
    foreach sweep $sweeps {
        set outputs [dict get $sweep outputs]
        dict for {output direction} $outputs {
            set grid {}
            for {set i 0} {$i < 7} {incr i} {
                set row {}
                for {set j 0} {$j < 7} {incr j} {
                    set farad [expr {[lindex $loads $j] * 1e-12}]
                    lappend row [point_figures [dict get $points [list $index $i $j]] $outputs $vdd $farad $output]
                }
                lappend grid $row
            }
            dict set grids $index $output $grid
        }
        incr index
    }

    # Timing and internal power of each arc group
    set timing {}
    foreach group $groups {
        set output [dict get $group output]
        set input [dict get $group input]
        set positive [expr {[dict get $group sense] eq "positive_unate"}]
        set entry [dict create output $output input $input sense [dict get $group sense] when [dict get $group when]]
        foreach direction {rise fall} {
            set edge [expr {$positive == ($direction eq "rise") ? "rise" : "fall"}]
            set found {}
            set index 0
            foreach sweep $sweeps {
                if {[dict get $sweep input] eq $input && [dict get $sweep edge] eq $edge
                        && [dict get $sweep side] eq [dict get $group side]} {
                    lappend found $index
                }
                incr index
            }
            if {[llength $found] != 1} {
                fail "$cell: $input to $output $direction in side state [product [dict get $group side]] has [llength $found] sweeps"
            }
            set sweep [lindex $sweeps $found]
            set grid [dict get $grids $found $output]
            dict set entry cell_$direction [lmap row $grid {lmap point $row {lindex $point 0}}]
            dict set entry ${direction}_transition [lmap row $grid {lmap point $row {lindex $point 1}}]

            # Book the event's energy under the first output it toggles
            if {[lindex [dict keys [dict get $sweep outputs]] 0] eq $output} {
                dict set entry ${direction}_power [lmap row $grid {lmap point $row {lindex $point 2}}]
            }
        }
        lappend timing $entry
    }

    # Pin capacitance: charge over swing, the largest over side states
    lassign $capacitance_point i j
    set capacitance {}
    foreach input $inputs {
        foreach edge {rise fall} {
            set largest ""
            set index 0
            foreach sweep $sweeps {
                if {[dict get $sweep input] eq $input && [dict get $sweep edge] eq $edge} {
                    set value [expr {abs([dict get $points [list $index $i $j] qin]) / $vdd}]
                    if {$largest eq "" || $value > $largest} {
                        set largest $value
                    }
                }
                incr index
            }
            if {$largest eq ""} {
                fail "$cell: input $input has no $edge sweep"
            }
            dict set capacitance $input $edge $largest
        }
    }

    set leakage [dict get $parsed leakage]
    return [dict create cell $cell corner [dict get $corner name] vdd $vdd temp [dict get $corner temp] \
        inputs $inputs functions $functions timing $timing capacitance $capacitance leakage $leakage]
}

# Run ngspice on a deck in its folder; returns its output
proc cohard::liberty::run_ngspice {deck_path log_path} {
    global env
    set folder [file dirname $deck_path]
    set init [file join $folder .spiceinit]
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open $init w]
    puts $channel "set num_threads=1"
    foreach name {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        set path [file join $osdi $name]
        if {![file isfile $path]} {
            close $channel
            fail "$path is missing"
        }
        puts $channel "osdi $path"
    }
    close $channel

    set here [pwd]
    cd $folder
    set failed [catch {exec env SPICE_USERINIT_DIR=$folder ngspice -b [file tail $deck_path] > $log_path 2>@1} message options]
    cd $here
    set text [read_file $log_path "ngspice log"]
    if {$failed} {
        set lines [split [string trim $text] \n]
        set shown [lsearch -all -inline -regexp $lines {(?i)error|unknown|unable}]
        if {[llength $shown] == 0} {
            set shown [lrange $lines end-2 end]
        }
        fail "ngspice failed ($message): [join [lrange $shown 0 2] { / }]; see $log_path"
    }
    set errors [lsearch -all -inline -regexp [split $text \n] {(?i)^\s*error|timestep too small|singular matrix}]
    if {[llength $errors] > 0} {
        fail "ngspice reported: [string trim [lindex $errors 0]]; see $log_path"
    }
    return $text
}

# Characterise one logic cell at one corner and write its figures
proc cohard::liberty::characterise {cell corner_name limits_path netlist_path folder} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    if {![dict exists $cohard::cells::logic $cell]} {
        fail "$cell is no logic cell of the library"
    }
    set functions [dict get $cohard::cells::logic $cell]
    set corner [corner [read_corners $limits_path] $corner_name]
    set netlist_path [file normalize $netlist_path]
    set ports [subckt_ports [read_file $netlist_path netlist] $cell]
    set inputs {}
    foreach port $ports {
        if {$port ni {VDD VSS} && ![dict exists $functions $port]} {
            lappend inputs $port
        }
    }
    foreach output [dict keys $functions] {
        if {$output ni $ports} {
            fail "the subcircuit $cell has no port $output"
        }
    }
    lassign [arcs $inputs $functions] sweeps groups

    file mkdir $folder
    set folder [file normalize $folder]
    set deck_path [file join $folder $cell.sp]
    write_file $deck_path [deck $cell $corner $ports $inputs $functions $netlist_path $sweeps]
    puts "liberty: $cell at $corner_name, [llength $sweeps] sweeps of 49 points"
    set started [clock milliseconds]
    set text [run_ngspice $deck_path [file join $folder $cell.log]]
    puts "liberty: $cell at $corner_name ran in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

    set parsed [parse_log $text $sweeps $inputs]
    set result [figures $cell $corner $inputs $functions $sweeps $groups $parsed]
    write_file [file join $folder $cell.figures] "$result\n"
    return $result
}

# Cell areas from the library LEF, in um2
proc cohard::liberty::lef_areas {path} {
    set areas {}
    set macro ""
    foreach line [split [read_file $path LEF] \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> name]} {
            set macro $name
        } elseif {$macro ne "" && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]} {
            if {![is_number $width] || ![is_number $height]} {
                fail "$path: unreadable SIZE of $macro"
            }
            dict set areas $macro [expr {$width * $height}]
        } elseif {[regexp {^\s*END\s+(\S+)} $line -> name] && $name eq $macro} {
            set macro ""
        }
    }
    return $areas
}

proc cohard::liberty::format_value {value scale} {
    return [format %.6g [expr {$value * $scale}]]
}

proc cohard::liberty::index_text {values} {
    return "\"[join $values {, }]\""
}

# A 7 x 7 table group, values scaled to Liberty units
proc cohard::liberty::table_lines {indent name template table scale} {
    variable slews
    variable loads
    set lines [list "$indent$name ($template) \{" \
        "$indent  index_1 ([index_text $slews]);" \
        "$indent  index_2 ([index_text $loads]);" \
        "$indent  values ( \\"]
    set rows {}
    foreach row $table {
        lappend rows "$indent    \"[join [lmap value $row {format_value $value $scale}] {, }]\""
    }
    set last [expr {[llength $rows] - 1}]
    for {set index 0} {$index < $last} {incr index} {
        lappend lines "[lindex $rows $index], \\"
    }
    lappend lines "[lindex $rows $last] \\" "$indent  );" "$indent\}"
    return $lines
}

# Verilog form of a condition, for SDF and the specify paths
proc cohard::liberty::sdf_condition {when} {
    return [string map {& " & "} $when]
}

proc cohard::liberty::cell_lines {result area} {
    variable slews
    set cell [dict get $result cell]
    set inputs [dict get $result inputs]
    set lines [list "  cell ($cell) \{" "    area : [format %.4f $area];"]

    # Leakage, each input state and their mean
    set leakage [dict get $result leakage]
    set sum 0.0
    dict for {state value} $leakage {
        set sum [expr {$sum + $value}]
    }
    lappend lines "    cell_leakage_power : [format_value [expr {$sum / [dict size $leakage]}] 1e12];"
    foreach state [states $inputs] {
        lappend lines "    leakage_power () \{" \
            "      value : [format_value [dict get $leakage [state_bits $state]] 1e12];" \
            "      when : \"[product $state]\";" "    \}"
    }

    foreach input $inputs {
        set rise [dict get $result capacitance $input rise]
        set fall [dict get $result capacitance $input fall]
        lappend lines "    pin ($input) \{" \
            "      direction : input;" \
            "      capacitance : [format_value [expr {max($rise, $fall)}] 1e12];" \
            "      rise_capacitance : [format_value $rise 1e12];" \
            "      fall_capacitance : [format_value $fall 1e12];" \
            "      max_transition : [lindex $slews end];" "    \}"
    }

    dict for {output function} [dict get $result functions] {
        lappend lines "    pin ($output) \{" \
            "      direction : output;" \
            "      function : \"$function\";" \
            "      max_capacitance : [lindex $cohard::liberty::loads end];" \
            "      min_capacitance : [lindex $cohard::liberty::loads 0];"
        foreach entry [dict get $result timing] {
            if {[dict get $entry output] ne $output} {
                continue
            }
            lappend lines "      timing () \{" \
                "        related_pin : \"[dict get $entry input]\";" \
                "        timing_sense : [dict get $entry sense];" \
                "        timing_type : combinational;"
            if {[dict get $entry when] ne ""} {
                lappend lines "        when : \"[dict get $entry when]\";" \
                    "        sdf_cond : \"[sdf_condition [dict get $entry when]]\";"
            }
            foreach name {cell_rise rise_transition cell_fall fall_transition} {
                lappend lines {*}[table_lines "        " $name delay_7x7 [dict get $entry $name] 1e9]
            }
            lappend lines "      \}"
        }
        foreach entry [dict get $result timing] {
            if {[dict get $entry output] ne $output || ![dict exists $entry rise_power]} {
                continue
            }
            lappend lines "      internal_power () \{" \
                "        related_pin : \"[dict get $entry input]\";"
            if {[dict get $entry when] ne ""} {
                lappend lines "        when : \"[dict get $entry when]\";"
            }
            foreach name {rise_power fall_power} {
                lappend lines {*}[table_lines "        " $name power_7x7 [dict get $entry $name] 1e12]
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}

# The Liberty file of one corner from the figures of every logic cell
proc cohard::liberty::library {corner_name limits_path folder lef_path output_path cells} {
    variable slews
    variable loads
    set corner [corner [read_corners $limits_path] $corner_name]
    set areas [lef_areas $lef_path]
    set name cohard_$corner_name

    set lines [list "/* $name: written by char/liberty.tcl from the extracted netlists, do not edit." \
        "   Internal power excludes the energy that VDD spends charging the external load and the" \
        "   leakage. An event that toggles S and CO of cohard_fa_1 books its whole energy under S." \
        "   Input edges that toggle no output carry no internal power." \
        "   Every output of a cell carries the table's index_2 load at each point, so while the tables" \
        "   of one output of a two-output cell (cohard_fa_1) are swept, the other output carries the" \
        "   same load, whether the input edge toggles it or not. Where the edge makes the other output" \
        "   dip and recover, the energy that recharges its load is in the swept output's internal power. */" \
        "library ($name) \{" \
        "  comment : \"internal power excludes the energy that charges the external load\";" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0.006;" \
        "  default_input_pin_cap : 0.006;" \
        "  default_max_transition : [lindex $slews end];" \
        "  default_output_pin_cap : 0;" \
        "  input_threshold_pct_fall : 50;" \
        "  input_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  slew_derate_from_library : 1;" \
        "  nom_process : 1;" \
        "  nom_temperature : [dict get $corner temp];" \
        "  nom_voltage : [dict get $corner vdd];" \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    temperature : [dict get $corner temp];" \
        "    voltage : [dict get $corner vdd];" \
        "  \}" \
        "  default_operating_conditions : $name;" \
        "  lu_table_template (delay_7x7) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([index_text $slews]);" \
        "    index_2 ([index_text $loads]);" \
        "  \}" \
        "  power_lut_template (power_7x7) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([index_text $slews]);" \
        "    index_2 ([index_text $loads]);" \
        "  \}"]

    foreach cell $cells {
        if {![dict exists $areas $cell]} {
            fail "$lef_path has no SIZE for $cell"
        }
        set area [dict get $areas $cell]
        if {[dict exists $cohard::cells::physical $cell]} {
            # Tap and filler hold no device, so they leak nothing
            lappend lines "  cell ($cell) \{" "    area : [format %.4f $area];" "    cell_leakage_power : 0;"
            dict for {key value} [dict get $cohard::cells::physical $cell] {
                lappend lines "    $key : $value;"
            }
            lappend lines "  \}"
            continue
        }
        set path [file join $folder $cell $cell.figures]
        set result [read_file $path figures]
        if {[catch {dict size $result}] || ![dict exists $result cell] || ![dict exists $result corner]
                || [dict get $result cell] ne $cell || [dict get $result corner] ne $corner_name} {
            fail "$path does not hold the figures of $cell at $corner_name"
        }
        lappend lines {*}[cell_lines $result $area]
    }
    lappend lines "\}"
    write_file $output_path "[join $lines \n]\n"
    puts "liberty: wrote $output_path with [llength $cells] cells"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set limits [file join [file dirname $cohard::liberty::here] signoff cohard.limits.toml]
    set usage "usage: tclsh char/liberty.tcl cell CELL CORNER NETLIST FOLDER\n       tclsh char/liberty.tcl library CORNER FOLDER LEF OUTPUT CELL..."
    switch -- [lindex $argv 0] {
        cell {
            if {[llength $argv] != 5} {
                puts stderr $usage
                exit 2
            }
            lassign $argv command cell corner netlist folder
            set failed [catch {cohard::liberty::characterise $cell $corner $limits $netlist $folder} message]
        }
        library {
            if {[llength $argv] < 6} {
                puts stderr $usage
                exit 2
            }
            lassign $argv command corner folder lef output
            set failed [catch {cohard::liberty::library $corner $limits $folder $lef $output [lrange $argv 5 end]} message]
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
    if {$failed} {
        puts stderr $message
        exit 1
    }
}
