# Second-opinion power check

package require Tcl 8.6

namespace eval cohard::power_check {
    variable here [file dirname [file normalize [info script]]]
    variable template [file join $here power_check_ao21_1.sp]
    variable default_netlist [file join [file dirname $here] build extracted cohard_ao21_1.spice]

    variable cell cohard_ao21_1
    variable inputs {G P CI}
    variable output CO
    variable function {G | (P & CI)}
    variable benches {x00 x01 x10 0x1 01x}

    variable corners {
        typ_1p20V_25C {process tt vdd 1.20 temp 25}
        slow_1p08V_125C {process ss vdd 1.08 temp 125}
    }

    # Table point, in ns and pF
    variable slew 0.0966
    variable load 0.0234
    variable ramp_share 0.6

    # Edge times and windows, in ns; each edge gets 2.5 ns to settle
    variable step_ps 0.5
    variable fall_at 0.2
    variable rise_at 2.8
    variable windows {0.1 2.7 5.3}
    variable settle_band 0.01

    # Both leakage values come from a DC solution of the same netlist, so they
    # agree to the Liberty's six digits, and 0.5 % still parts two states 1 % apart
    variable leakage_tolerance 0.005

    # The deck's longer windows take in about 2 % more of the slow tail of
    # node x than the characteriser's, and the Liberty rows scatter by 2 to 3 %
    # from point to point, while swapped rise and fall tables are off by 2.5x or more
    variable energy_tolerance 0.05

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable error_lines {error|could not find|abort|timestep too small|singular matrix|no such vector}
}

proc cohard::power_check::fail {message} {
    return -code error -errorcode {POWER_CHECK} $message
}

proc cohard::power_check::is_number {text} {
    variable number
    return [regexp $number $text]
}

proc cohard::power_check::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Liberty reader

# Split Liberty text into {kind value line} tokens
proc cohard::power_check::tokens {text path} {
    set result {}
    set position 0
    set line 1
    set length [string length $text]
    while {$position < $length} {
        set char [string index $text $position]
        if {$char eq "\n"} {
            incr line
            incr position
            continue
        }
        if {[string is space $char]} {
            incr position
            continue
        }

        # Skip a line continuation
        if {$char eq "\\"} {
            if {![regexp -start [expr {$position + 1}] {\A[ \t\r]*\n} $text match]} {
                fail "$path:$line: a backslash that does not end the line"
            }
            incr position [expr {[string length $match] + 1}]
            incr line
            continue
        }

        # Skip a comment
        if {[string range $text $position [expr {$position + 1}]] eq "/*"} {
            set end [string first "*/" $text [expr {$position + 2}]]
            if {$end < 0} {
                fail "$path:$line: a comment that is never closed"
            }
            incr line [regexp -all {\n} [string range $text $position $end]]
            set position [expr {$end + 2}]
            continue
        }

        # Take a quoted string, a mark or a word
        if {$char eq "\""} {
            set end [string first "\"" $text [expr {$position + 1}]]
            if {$end < 0} {
                fail "$path:$line: a string that is never closed"
            }
            set value [string range $text [expr {$position + 1}] [expr {$end - 1}]]
            lappend result [list string $value $line]
            incr line [regexp -all {\n} $value]
            set position [expr {$end + 1}]
        } elseif {[string first $char "()\{\}:;,"] >= 0} {
            lappend result [list mark $char $line]
            incr position
        } elseif {[regexp -start $position {\A[^\s()\{\}:;,"\\]+} $text word]} {
            lappend result [list word $word $line]
            incr position [string length $word]
        } else {
            fail "$path:$line: unreadable character '$char'"
        }
    }
    return $result
}

# Read the statements up to a closing brace or the end; a group is a dict
# of type, args, line, attributes {name value}, complex {name args} and groups
proc cohard::power_check::statements {tokens indexName path closing} {
    upvar 1 $indexName index
    set body [dict create attributes {} complex {} groups {}]
    set count [llength $tokens]
    while 1 {
        if {$index >= $count} {
            if {$closing} {
                fail "$path: the file ends inside a group"
            }
            return $body
        }
        lassign [lindex $tokens $index] kind value line
        if {$kind eq "mark" && $value eq "\}"} {
            if {!$closing} {
                fail "$path:$line: a closing brace without a group"
            }
            incr index
            return $body
        }
        if {$kind ne "word"} {
            fail "$path:$line: expected a name, found '$value'"
        }
        set name $value
        incr index
        lassign [lindex $tokens $index] kind value next_line
        if {$kind eq "mark" && $value eq ":"} {

            # Simple attribute
            incr index
            lassign [lindex $tokens $index] kind value
            if {$kind ni {word string}} {
                fail "$path:$line: attribute $name has no value"
            }
            incr index
            lassign [lindex $tokens $index] kind mark
            if {$kind ne "mark" || $mark ne ";"} {
                fail "$path:$line: attribute $name does not end with ';'"
            }
            incr index
            dict lappend body attributes [list $name $value $line]
        } elseif {$kind eq "mark" && $value eq "("} {

            # Arguments of a group or complex attribute
            incr index
            set arguments {}
            while 1 {
                lassign [lindex $tokens $index] kind value
                if {$kind eq ""} {
                    fail "$path:$line: the file ends inside the arguments of $name"
                }
                incr index
                if {$kind eq "mark" && $value eq ")"} {
                    break
                }
                if {$kind eq "mark" && $value eq ","} {
                    continue
                }
                if {$kind eq "mark"} {
                    fail "$path:$line: '$value' inside the arguments of $name"
                }
                lappend arguments $value
            }
            lassign [lindex $tokens $index] kind value
            if {$kind eq "mark" && $value eq "\{"} {
                incr index
                set group [statements $tokens index $path 1]
                dict set group type $name
                dict set group args $arguments
                dict set group line $line
                dict lappend body groups $group
            } elseif {$kind eq "mark" && $value eq ";"} {
                incr index
                dict lappend body complex [list $name $arguments $line]
            } else {
                fail "$path:$line: $name (...) is followed by neither '\{' nor ';'"
            }
        } else {
            fail "$path:$line: $name is followed by neither ':' nor '('"
        }
    }
}

# Parse a Liberty file into its library group
proc cohard::power_check::read_liberty {path} {
    set tokens [tokens [read_text $path "Liberty file"] $path]
    set index 0
    set top [statements $tokens index $path 0]
    set libraries [lsearch -all -inline -index 1 [lmap group [dict get $top groups] {
        list $group [dict get $group type]
    }] library]
    if {[llength $libraries] != 1} {
        fail "$path holds [llength $libraries] library groups, expected one"
    }
    set library [lindex $libraries 0 0]
    dict set library path $path
    return $library
}

proc cohard::power_check::children {group type} {
    set result {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend result $child
        }
    }
    return $result
}

proc cohard::power_check::child {group type name what} {
    set found [lsearch -all -inline -exact -index 0 [lmap child [children $group $type] {
        list [lindex [dict get $child args] 0] $child
    }] $name]
    if {[llength $found] == 0} {
        fail "$what has no $type ($name)"
    }
    if {[llength $found] > 1} {
        fail "$what has [llength $found] groups $type ($name)"
    }
    return [lindex $found 0 1]
}

# Value of a simple attribute, or the default where the group may lack it
proc cohard::power_check::attribute {group name what args} {
    set values [lmap entry [dict get $group attributes] {
        if {[lindex $entry 0] ne $name} continue
        lindex $entry 1
    }]
    if {[llength $values] == 0} {
        if {[llength $args] > 0} {
            return [lindex $args 0]
        }
        fail "$what has no $name"
    }
    if {[llength $values] > 1} {
        fail "$what has $name [llength $values] times"
    }
    return [lindex $values 0]
}

proc cohard::power_check::complex {group name what} {
    set values [lmap entry [dict get $group complex] {
        if {[lindex $entry 0] ne $name} continue
        lindex $entry 1
    }]
    if {[llength $values] != 1} {
        fail "$what has [llength $values] $name lines, expected one"
    }
    return [lindex $values 0]
}

# Numbers of one comma-separated index or values string
proc cohard::power_check::numbers {text what} {
    set result {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![is_number $item]} {
            fail "$what holds '$item', which is not a number"
        }
        lappend result $item
    }
    return $result
}

proc cohard::power_check::position {values wanted what} {
    set index 0
    foreach value $values {
        if {abs($value - $wanted) <= 1e-6 * abs($wanted)} {
            return $index
        }
        incr index
    }
    fail "$what has no point at $wanted (it holds [join $values {, }])"
}

# One index of a table, from the table or else from its template, which is
# looked up among the template groups of the given types
proc cohard::power_check::table_index {library table name what types} {
    if {[lsearch -index 0 [dict get $table complex] $name] >= 0} {
        set source $table
    } else {
        set template [lindex [dict get $table args] 0]
        set source ""
        foreach type $types {
            foreach candidate [children $library $type] {
                if {[lindex [dict get $candidate args] 0] eq $template} {
                    set source $candidate
                }
            }
        }
        if {$source eq ""} {
            fail "$what has no $name and no template $template gives one"
        }
    }
    set arguments [complex $source $name $what]
    if {[llength $arguments] != 1} {
        fail "$what: $name holds [llength $arguments] strings, expected one"
    }
    return [numbers [lindex $arguments 0] "$what $name"]
}

# Value of a table at the stated point; the index comes from the template
# where the table does not give its own
proc cohard::power_check::table_value {library table what} {
    variable slew
    variable load
    set types {power_lut_template lu_table_template}
    set first [table_index $library $table index_1 $what $types]
    set second [table_index $library $table index_2 $what $types]
    set row [position $first $slew "$what index_1"]
    set column [position $second $load "$what index_2"]

    set rows [complex $table values $what]
    if {[llength $rows] != [llength $first]} {
        fail "$what has [llength $rows] rows of values for [llength $first] index_1 points"
    }
    set values [numbers [lindex $rows $row] "$what values row [expr {$row + 1}]"]
    if {[llength $values] != [llength $second]} {
        fail "$what has [llength $values] values in row [expr {$row + 1}] for [llength $second] index_2 points"
    }
    return [lindex $values $column]
}

# Conditions

# States of the inputs, the first as the most significant bit
proc cohard::power_check::all_states {names} {
    set count [llength $names]
    set result {}
    for {set number 0} {$number < (1 << $count)} {incr number} {
        set bits ""
        for {set bit $count} {$bit > 0} {incr bit -1} {
            append bits [expr {($number >> ($bit - 1)) & 1}]
        }
        lappend result $bits
    }
    return $result
}

# Truth of a Boolean expression in one state of the inputs
proc cohard::power_check::truth {expression bits} {
    variable inputs
    set text ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|*+()^]|\s+|.} $expression] {
        if {[regexp {^[A-Za-z_]} $token]} {
            set index [lsearch -exact $inputs $token]
            if {$index < 0} {
                fail "condition '$expression' names $token, which is no input"
            }
            append text [string index $bits $index]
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

proc cohard::power_check::true_states {expression} {
    variable inputs
    return [lmap bits [all_states $inputs] {
        if {![truth $expression $bits]} continue
        set bits
    }]
}

# Product of literals for one state, as the Liberty writes it
proc cohard::power_check::product {bits} {
    variable inputs
    set literals {}
    foreach name $inputs value [split $bits ""] {
        lappend literals [expr {$value ? $name : "!$name"}]
    }
    return [join $literals &]
}

# Bench patterns of an input: the side states in which it toggles the
# output, with x in its own place
proc cohard::power_check::arc_benches {input} {
    variable inputs
    variable function
    set place [lsearch -exact $inputs $input]
    set result {}
    foreach bits [all_states $inputs] {
        if {[string index $bits $place] ne "0"} {
            continue
        }
        set high [string replace $bits $place $place 1]
        if {[truth $function $bits] != [truth $function $high]} {
            lappend result [string replace $bits $place $place x]
        }
    }
    return $result
}

# Side states a when allows, as bench patterns of the related input
proc cohard::power_check::when_benches {when input what} {
    variable inputs
    set place [lsearch -exact $inputs $input]
    set result {}
    foreach bits [all_states $inputs] {
        if {[string index $bits $place] ne "0"} {
            continue
        }
        set high [string replace $bits $place $place 1]
        set low_true [truth $when $bits]
        if {$low_true != [truth $when $high]} {
            fail "$what: when \"$when\" depends on the related pin $input"
        }
        if {$low_true} {
            lappend result [string replace $bits $place $place x]
        }
    }
    return $result
}

# Liberty figures

# Leakage of every state, in pW, keyed by state bits
proc cohard::power_check::liberty_leakage {cell what} {
    variable inputs
    set leakage {}
    foreach group [children $cell leakage_power] {
        set line [dict get $group line]
        set when [attribute $group when "$what leakage_power at line $line" ""]
        if {$when eq ""} {
            continue
        }
        set states [true_states $when]
        if {[llength $states] != 1} {
            fail "$what: leakage_power at line $line has when \"$when\", which holds in [llength $states] states, not one"
        }
        set bits [lindex $states 0]
        if {[dict exists $leakage $bits]} {
            fail "$what has two leakage_power groups for \"[product $bits]\""
        }
        set value [attribute $group value "$what leakage_power \"$when\""]
        if {![is_number $value]} {
            fail "$what: leakage_power \"$when\" has value '$value', which is not a number"
        }
        dict set leakage $bits $value
    }
    foreach bits [all_states $inputs] {
        if {![dict exists $leakage $bits]} {
            fail "$what has no leakage_power group for \"[product $bits]\""
        }
    }
    return $leakage
}

# Rise and fall energy at the table point, in pJ, keyed by related input
proc cohard::power_check::liberty_energy {library cell what} {
    variable inputs
    variable output
    set pin [child $cell pin $output $what]
    set energies {}
    foreach input $inputs {
        set groups {}
        foreach group [children $pin internal_power] {
            if {[attribute $group related_pin "$what pin $output internal_power" ""] eq $input} {
                lappend groups $group
            }
        }
        if {[llength $groups] == 0} {
            fail "$what pin $output has no internal_power group related to $input"
        }

        # One group for each side state, as the characteriser writes them
        foreach bench [arc_benches $input] {
            set side [side_product $bench $input]
            set matches {}
            set found {}
            foreach group $groups {
                set when [attribute $group when "$what pin $output internal_power" ""]
                set label [expr {$when eq "" ? "no when" : "\"$when\""}]
                set where "$what pin $output internal_power of $input"
                if {$when eq ""} {
                    set allowed [arc_benches_all $input]
                } else {
                    set allowed [when_benches $when $input $where]
                }
                lappend found $label
                if {$allowed eq [list $bench]} {
                    lappend matches $group
                }
            }
            if {[llength $matches] == 0} {
                fail "$what pin $output has no internal_power group related to $input for \"$side\" (found [join $found {, }])"
            }
            if {[llength $matches] > 1} {
                fail "$what pin $output has [llength $matches] internal_power groups related to $input for \"$side\""
            }
            set group [lindex $matches 0]
            foreach name {rise_power fall_power} {
                set tables [children $group $name]
                set where "$what pin $output internal_power of $input when \"$side\", $name"
                if {[llength $tables] != 1} {
                    fail "$where: found [llength $tables] tables, expected one"
                }
                dict set energies $bench $name [table_value $library [lindex $tables 0] $where]
            }
        }
    }
    return $energies
}

proc cohard::power_check::arc_benches_all {input} {
    variable inputs
    set place [lsearch -exact $inputs $input]
    return [lmap bits [all_states $inputs] {
        if {[string index $bits $place] ne "0"} continue
        string replace $bits $place $place x
    }]
}

# Side condition of a bench pattern, without the related input
proc cohard::power_check::side_product {bench input} {
    set literals [split [product [string map {x 0} $bench]] &]
    return [join [lsearch -all -inline -not -exact [lsearch -all -inline -not -exact $literals "!$input"] $input] &]
}

# Everything the check needs from the Liberty file
proc cohard::power_check::liberty_figures {path} {
    variable cell
    set library [read_liberty $path]
    set what "$path cell $cell"
    set cell_group [child $library cell $cell $path]
    set figures [dict create \
        leakage [liberty_leakage $cell_group $what] \
        energy [liberty_energy $library $cell_group $what]]
    foreach {name key} {nom_voltage vdd nom_temperature temp} {
        set value [attribute $library $name $path]
        if {![is_number $value]} {
            fail "$path: $name is '$value', which is not a number"
        }
        dict set figures $key $value
    }
    return $figures
}

# Deck

proc cohard::power_check::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        fail "no corner named $name (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

proc cohard::power_check::ramp {} {
    variable slew
    variable ramp_share
    return [expr {$slew / $ramp_share}]
}

# Fill the deck template for a corner and netlist
proc cohard::power_check::deck_text {corner_name netlist} {
    global env
    variable template
    variable step_ps
    variable fall_at
    variable rise_at
    variable windows
    variable load
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set corner [corner $corner_name]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set ramp [ramp]
    lassign $windows window_0 window_1 window_2
    set map [list \
        @MODELS@ $models \
        @PROCESS@ [dict get $corner process] \
        @TEMP@ [dict get $corner temp] \
        @NETLIST@ [file normalize $netlist] \
        @VDD@ [dict get $corner vdd] \
        @LOAD@ ${load}p \
        @STEP@ ${step_ps}p \
        @STOP@ ${window_2}n \
        @FALL_AT@ ${fall_at}n \
        @FALL_END@ [format %.6gn [expr {$fall_at + $ramp}]] \
        @RISE_AT@ ${rise_at}n \
        @RISE_END@ [format %.6gn [expr {$rise_at + $ramp}]] \
        @WINDOW_0@ ${window_0}n \
        @WINDOW_1@ ${window_1}n \
        @WINDOW_2@ ${window_2}n]
    set text [string map $map [read_text $template "deck template"]]
    if {[regexp {@[A-Z_0-9]+@} $text left]} {
        fail "$template: placeholder $left has no value"
    }
    return $text
}

# Write the deck and the ngspice start-up file into the run folder
proc cohard::power_check::prepare {corner_name netlist folder} {
    read_text $netlist netlist
    set text [deck_text $corner_name $netlist]
    return [write_deck $folder power_check_ao21_1.sp $text]
}

# Write a deck under its name and a single-threaded .spiceinit that loads the
# kit's OSDI models; returns the deck's path
proc cohard::power_check::write_deck {folder name text} {
    global env
    set osdi_folder [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set osdi_files [lsort [glob -nocomplain -directory $osdi_folder *.osdi]]
    if {[llength $osdi_files] == 0} {
        fail "$osdi_folder holds no .osdi file"
    }

    file mkdir $folder
    set deck [file join $folder $name]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach path $osdi_files {
        puts $channel "osdi $path"
    }
    close $channel
    return $deck
}

# Run the deck in its folder; returns the standard output
proc cohard::power_check::run_deck {deck} {
    variable error_lines
    set folder [file dirname [file normalize $deck]]
    set log [file join $folder ngspice.log]
    set errors [file join $folder ngspice.err]
    file delete $log $errors

    set here [pwd]
    cd $folder
    set failed [catch {
        exec env SPICE_USERINIT_DIR=$folder ngspice -b [file tail $deck] > $log 2> $errors
    } message options]
    cd $here

    # Report the first error line before the exit status
    set output ""
    foreach path [list $errors $log] {
        if {[file exists $path]} {
            set text [read_text $path "ngspice output"]
            if {[regexp -nocase -line "^.*($error_lines).*\$" $text line]} {
                fail "ngspice reported an error: [string trim $line] (see $path)"
            }
            if {$path eq $log} {
                set output $text
            }
        }
    }
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "ngspice exited with status [lindex $code 2] (see $log)"
        }
        fail "could not run ngspice: $message"
    }
    return $output
}

# Fields of the deck's leakage and edges lines
proc cohard::power_check::deck_figures {text} {
    variable inputs
    variable benches
    set leakage {}
    set gate {}
    set edges {}
    set finished 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {![regexp {^(leakage|edges|done)(\s|$)} $line -> kind]} {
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
            set keys {state current gate}
        } else {
            set keys {bench fall rise start low high}
        }
        foreach key $keys {
            if {![dict exists $fields $key]} {
                fail "deck output line $line_number: no $key in '$line'"
            }
            if {$key ni {state bench} && ![is_number [dict get $fields $key]]} {
                fail "deck output line $line_number: $key = '[dict get $fields $key]' is not a number"
            }
        }
        if {$kind eq "leakage"} {
            set name [dict get $fields state]
            set store leakage
            set value [dict get $fields current]
            dict set gate $name [dict get $fields gate]
        } else {
            set name [dict get $fields bench]
            set store edges
            set value [dict remove $fields bench]
        }
        if {[dict exists [set $store] $name]} {
            fail "deck output line $line_number: $kind $name appears twice"
        }
        dict set $store $name $value
    }
    if {!$finished} {
        fail "the deck output ends before its closing line"
    }
    foreach bits [all_states $inputs] {
        if {![dict exists $leakage $bits]} {
            fail "the deck printed no leakage for state $bits ([product $bits])"
        }
    }
    foreach bench $benches {
        if {![dict exists $edges $bench]} {
            fail "the deck printed no edges for bench $bench"
        }
    }
    return [dict create leakage $leakage gate $gate edges $edges]
}

# Energies of the deck

# Leakage power that VDD supplies in every state, in W
proc cohard::power_check::deck_leakage {figures vdd} {
    set result {}
    dict for {bits current} [dict get $figures leakage] {
        dict set result $bits [expr {-$current * $vdd}]
    }
    return $result
}

# Leakage power of every state from VDD and the input drivers, in W, as the
# Liberty counts it
proc cohard::power_check::deck_total_leakage {figures vdd} {
    set result {}
    dict for {bits current} [dict get $figures leakage] {
        dict set result $bits [expr {-$current * $vdd - [dict get $figures gate $bits]}]
    }
    return $result
}

# Internal energy of both edges of one bench, in J
proc cohard::power_check::bench_energy {bench edges leakage vdd} {
    variable fall_at
    variable rise_at
    variable windows
    variable load
    variable settle_band
    lassign [lmap time $windows {expr {$time * 1e-9}}] window_0 window_1 window_2
    set ramp [expr {[ramp] * 1e-9}]
    set fall_middle [expr {$fall_at * 1e-9 + $ramp / 2}]
    set rise_middle [expr {$rise_at * 1e-9 + $ramp / 2}]
    set high [dict get $leakage [string map {x 1} $bench]]
    set low [dict get $leakage [string map {x 0} $bench]]

    # Check that CO sits at its rail at each window end
    foreach {key time rail} [list start $window_0 $vdd low $window_1 0 high $window_2 $vdd] {
        set value [dict get $edges $key]
        if {abs($value - $rail) > $settle_band * $vdd} {
            fail "bench $bench: CO is $value V at [format %g [expr {$time * 1e9}]] ns, not within [format %g [expr {$settle_band * 100}]] % of VDD of $rail V"
        }
    }

    # Leakage splits at the middle of each input ramp
    set fall_leak [expr {$high * ($fall_middle - $window_0) + $low * ($window_1 - $fall_middle)}]
    set rise_leak [expr {$low * ($rise_middle - $window_1) + $high * ($window_2 - $rise_middle)}]
    set load_energy [expr {$load * 1e-12 * $vdd * $vdd}]
    set fall [expr {-[dict get $edges fall] - $fall_leak}]
    set rise [expr {-[dict get $edges rise] - $rise_leak - $load_energy}]
    return [dict create rise $rise fall $fall]
}

# Mean rise and fall energy of every input over its benches, in pJ
proc cohard::power_check::deck_energy {figures vdd} {
    variable inputs
    set leakage [deck_leakage $figures $vdd]
    set result {}
    foreach input $inputs {
        foreach bench [arc_benches $input] {
            if {![dict exists $figures edges $bench]} {
                fail "the deck printed no edges for bench $bench"
            }
            set energy [bench_energy $bench [dict get $figures edges $bench] $leakage $vdd]
            foreach name {rise fall} {
                dict set result $bench ${name}_power [expr {[dict get $energy $name] * 1e12}]
            }
        }
    }
    return $result
}

# Judgement

proc cohard::power_check::verdict {ok} {
    return [expr {$ok ? "pass" : "FAIL"}]
}

proc cohard::power_check::within {liberty deck tolerance} {
    return [expr {abs($liberty - $deck) <= $tolerance * abs($deck)}]
}

proc cohard::power_check::ratio_text {liberty deck} {
    if {$deck == 0} {
        return "ratio none"
    }
    return "ratio [format %.4f [expr {double($liberty) / $deck}]]"
}

proc cohard::power_check::check_leakage {bits liberty deck} {
    variable leakage_tolerance
    set ok [within $liberty $deck $leakage_tolerance]
    return [list $ok "leakage \"[product $bits]\": liberty $liberty pW, deck [format %.6g $deck] pW, [ratio_text $liberty $deck], [verdict $ok]"]
}

proc cohard::power_check::check_energy {input name when liberty deck} {
    variable energy_tolerance
    variable output
    set ok [within $liberty $deck $energy_tolerance]
    return [list $ok "$name of $output related to $input when \"$when\": liberty $liberty pJ, deck [format %.6g $deck] pJ, [ratio_text $liberty $deck], [verdict $ok]"]
}

proc cohard::power_check::check_value {what unit liberty expected} {
    set ok [expr {abs($liberty - $expected) <= 1e-9 * abs($expected)}]
    return [list $ok "$what: liberty $liberty $unit, corner $expected $unit, [verdict $ok]"]
}

# Pairs of states whose swap would pass: each value within the tolerance of the other
proc cohard::power_check::close_pairs {values tolerance} {
    set pairs {}
    set keys [dict keys $values]
    foreach first $keys {
        foreach second [lrange $keys [expr {[lsearch -exact $keys $first] + 1}] end] {
            set a [dict get $values $first]
            set b [dict get $values $second]
            if {[within $a $b $tolerance] && [within $b $a $tolerance]} {
                lappend pairs [list $first $second]
            }
        }
    }
    return $pairs
}

# States by rising deck value, each with its ratio to the one below
proc cohard::power_check::leakage_order {values} {
    set lines {}
    set previous ""
    foreach pair [lsort -real -index 1 [lmap {bits value} $values {list $bits $value}]] {
        lassign $pair bits value
        set line "leakage order: \"[product $bits]\" [format %.6g $value] pW"
        if {$previous ne ""} {
            if {[lindex $previous 1] == 0} {
                append line ", ratio to \"[product [lindex $previous 0]]\" none"
            } else {
                append line ", [format %.4f [expr {double($value) / [lindex $previous 1]}]] x \"[product [lindex $previous 0]]\""
            }
        }
        lappend lines $line
        set previous $pair
    }
    return $lines
}

# Compare Liberty and deck figures; returns {checks notes}
proc cohard::power_check::judge {liberty deck corner_name} {
    variable inputs
    variable leakage_tolerance
    set corner [corner $corner_name]
    set vdd [dict get $corner vdd]
    set checks {}
    set notes {}

    lappend checks [check_value "supply of the Liberty" V [dict get $liberty vdd] [dict get $corner vdd]]
    lappend checks [check_value "temperature of the Liberty" C [dict get $liberty temp] [dict get $corner temp]]

    # Leakage of every state
    set leakage {}
    dict for {bits power} [deck_total_leakage $deck $vdd] {
        dict set leakage $bits [expr {$power * 1e12}]
    }
    foreach bits [all_states $inputs] {
        lappend checks [check_leakage $bits [dict get $liberty leakage $bits] [dict get $leakage $bits]]
    }
    lappend notes {*}[leakage_order $leakage]
    set pairs [close_pairs $leakage $leakage_tolerance]
    set percent [format %g [expr {$leakage_tolerance * 100}]]
    if {[llength $pairs] == 0} {
        lappend notes "leakage: no two states lie within $percent % of each other, so a swap of any two would fail"
    }
    foreach pair $pairs {
        lassign $pair first second
        lappend notes "leakage: \"[product $first]\" and \"[product $second]\" lie within $percent % of each other, so a swap of the two would pass"
    }

    # Rise and fall energy of every related input in every side state
    set energy [deck_energy $deck $vdd]
    foreach input $inputs {
        foreach bench [arc_benches $input] {
            set when [side_product $bench $input]
            foreach name {rise_power fall_power} {
                lappend checks [check_energy $input $name $when \
                    [dict get $liberty energy $bench $name] [dict get $energy $bench $name]]
            }
            set ratios {}
            foreach source [list [dict get $liberty energy $bench] [dict get $energy $bench]] {
                set fall [dict get $source fall_power]
                if {$fall == 0} {
                    lappend ratios none
                } else {
                    lappend ratios [format %.4f [expr {double([dict get $source rise_power]) / $fall}]]
                }
            }
            lappend notes "rise/fall of $input when \"$when\": liberty [lindex $ratios 0], deck [lindex $ratios 1]"
        }
    }
    return [list $checks $notes]
}

# Run the whole check; returns the number of failed checks
proc cohard::power_check::main {liberty_path corner_name folder netlist} {
    variable cell
    variable leakage_tolerance
    variable energy_tolerance
    variable slew
    variable load
    corner $corner_name
    puts "power check: $cell in [file normalize $liberty_path] at $corner_name"
    set liberty [liberty_figures $liberty_path]
    puts "power check: the Liberty holds all 8 leakage states and an internal_power group for every arc and side state at $slew ns, $load pF"

    set deck [prepare $corner_name $netlist $folder]
    puts "power check: running [file tail $deck] in [file normalize $folder]"
    set started [clock milliseconds]
    set output [run_deck $deck]
    puts "power check: ngspice took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

    lassign [judge $liberty [deck_figures $output] $corner_name] checks notes
    puts "power check: leakage within [format %g [expr {$leakage_tolerance * 100}]] %, energy within [format %g [expr {$energy_tolerance * 100}]] % of the deck"
    set failures 0
    foreach check $checks {
        lassign $check ok line
        puts $line
        if {!$ok} {
            incr failures
        }
    }
    foreach line $notes {
        puts $line
    }
    return $failures
}

# Run the check when called as a script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] ni {3 4}} {
        puts stderr "usage: tclsh char/power_check.tcl LIBERTY CORNER FOLDER ?NETLIST?"
        exit 1
    }
    lassign $argv liberty corner folder netlist
    if {$netlist eq ""} {
        set netlist $cohard::power_check::default_netlist
    }
    if {[catch {cohard::power_check::main $liberty $corner $folder $netlist} failures]} {
        puts stderr "power check: $failures"
        exit 1
    }
    if {$failures > 0} {
        puts "power check: $failures checks failed"
        exit 1
    }
    puts "power check: every check passes"
}
