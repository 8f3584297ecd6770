# Critical-charge report

package require Tcl 8.6

namespace eval cohard::qcrit {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable corners {typ_1p20V_25C slow_1p08V_125C}
    variable target 20
    variable header [join {node vector volts strike result} \t]
    namespace export read_file shown read_benches commit bench_runs
}

# Read a whole file, naming it when it cannot be read
proc cohard::qcrit::read_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Give a path under the project relative to it
proc cohard::qcrit::shown {path} {
    variable project
    set full [file normalize $path]
    if {[string first $project/ $full] == 0} {
        return [string range $full [string length $project/] end]
    }
    return $path
}

# List the benches of a signoff configuration named after the prefix, in file
# order. A bench without a cell tests cohard_ and the rest of its name, unless
# the caller needs the cell given.
proc cohard::qcrit::read_benches {path {prefix qcrit} {need_cell 0}} {
    set benches {}
    set current ""
    set number 0
    foreach line [split [read_file $path "signoff configuration"] \n] {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$current ne "" && [dict exists $current name]} {
                lappend benches $current
            }
            set current [expr {$line eq {[[bench]]} ? [dict create line $number] : ""}]
            continue
        }
        if {$current ne "" && [regexp {^(name|cell)\s*=\s*["']([^"']*)["']} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {$current ne "" && [dict exists $current name]} {
        lappend benches $current
    }

    set found {}
    set names {}
    foreach bench $benches {
        set name [dict get $bench name]
        if {[string first ${prefix}_ $name] != 0} {
            continue
        }
        if {$name in $names} {
            error "$path:[dict get $bench line]: bench $name is given twice"
        }
        if {[dict exists $bench cell]} {
            set cell [dict get $bench cell]
        } elseif {$need_cell} {
            error "$path:[dict get $bench line]: bench $name names no cell"
        } else {
            set cell cohard_[string range $name [string length ${prefix}_] end]
        }
        lappend names $name
        lappend found [dict create bench $name cell $cell]
    }
    if {[llength $found] == 0} {
        error "$path has no \[\[bench\]\] named ${prefix}_*"
    }
    return $found
}

# Check a result field; returns a reason, or "" when it is good
proc cohard::qcrit::result_fault {result} {
    if {$result in {above_128 no_upset}} {
        return ""
    }
    if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $result]} {
        return "result '$result' is neither a number nor above_128 nor no_upset"
    }
    if {$result < 0 || $result >= 128} {
        return "result $result fC lies outside 0 to 127.5 fC"
    }
    if {$result * 2 != round($result * 2)} {
        return "result $result fC is not a multiple of 0.5 fC"
    }
    return ""
}

# Read one qcrit.tsv into a list of row dicts, stopping on the first garbled line
proc cohard::qcrit::read_table {path} {
    variable header
    set lines [split [read_file $path "result table"] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        error "$path:1: the file is empty"
    }
    if {[lindex $lines 0] ne $header} {
        error "$path:1: header is not 'node vector volts strike result' separated by tabs"
    }

    set rows {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {$line eq ""} {
            error "$path:$number: blank line"
        }
        set fields [split $line \t]
        if {[llength $fields] != 5} {
            error "$path:$number: [llength $fields] columns, expected 5"
        }
        lassign $fields node vector volts strike result
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $node]} {
            error "$path:$number: node '$node' is not a net name"
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=[01](,[A-Za-z_][A-Za-z0-9_]*=[01])*$} $vector]} {
            error "$path:$number: vector '$vector' is not of the form A=0,B=1"
        }
        if {![regexp {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $volts]} {
            error "$path:$number: volts '$volts' is not a number"
        }
        if {$strike ni {nmos pmos -}} {
            error "$path:$number: strike '$strike' is none of nmos, pmos and -"
        }
        set reason [result_fault $result]
        if {$reason ne ""} {
            error "$path:$number: $reason"
        }
        if {($strike eq "-") != ($result eq "no_upset")} {
            error "$path:$number: strike '$strike' with result '$result', but no_upset goes with - and only with it"
        }
        set key [list $node $vector $strike]
        if {[dict exists $seen $key]} {
            error "$path:$number: node $node, vector $vector and strike $strike repeat line [dict get $seen $key]"
        }
        dict set seen $key $number
        lappend rows [dict create line $number node $node vector $vector volts $volts \
            strike $strike result $result]
    }
    if {[llength $rows] == 0} {
        error "$path: the table holds no row"
    }
    return $rows
}

# Order results: any number before above_128 before no_upset
proc cohard::qcrit::rank {result} {
    switch -- $result {
        above_128 {return 1000}
        no_upset {return 2000}
        default {return $result}
    }
}

# Pick the least of a list of dicts with a result; the first wins a tie
proc cohard::qcrit::least {candidates} {
    set best ""
    foreach candidate $candidates {
        if {$best eq "" || [rank [dict get $candidate result]] < [rank [dict get $best result]]} {
            set best $candidate
        }
    }
    return $best
}

# Summarize each node of a table: its least row and its states, in first-row order
proc cohard::qcrit::nodes {rows} {
    set grouped [dict create]
    foreach row $rows {
        dict lappend grouped [dict get $row node] $row
    }
    set summaries [dict create]
    dict for {node node_rows} $grouped {
        set struck {}
        set quiet {}
        foreach row $node_rows {
            if {[dict get $row strike] eq "-"} {
                lappend quiet [dict get $row vector]
            } else {
                lappend struck [dict get $row vector]
            }
        }
        set worst [least $node_rows]
        dict set summaries $node [dict create node $node result [dict get $worst result] \
            vector [dict get $worst vector] strike [dict get $worst strike] \
            struck [llength [lsort -unique $struck]] no_upset [llength [lsort -unique $quiet]]]
    }
    return $summaries
}

# Run folder of every bench at every corner: {cell NAME bench NAME folders {CORNER FOLDER ...}}
proc cohard::qcrit::bench_runs {toml runs corners {prefix qcrit} {need_cell 0}} {
    set result {}
    foreach bench [read_benches $toml $prefix $need_cell] {
        set cell [dict get $bench cell]
        set folder [file join $runs [dict get $bench bench]]
        if {![file isdirectory $folder]} {
            error "run folder $folder of $cell is missing"
        }
        set folders [dict create]
        foreach corner $corners {
            set corner_folder [file join $folder $corner]
            if {![file isdirectory $corner_folder]} {
                error "corner folder $corner_folder of $cell is missing"
            }
            dict set folders $corner $corner_folder
        }
        lappend result [dict create cell $cell bench [dict get $bench bench] folders $folders]
    }
    return $result
}

# Read every cell and corner; returns a list of dicts {cell NAME corners {CORNER {NODE SUMMARY}}}
proc cohard::qcrit::collect {toml runs {progress 0}} {
    variable corners
    set cells {}
    foreach run [bench_runs $toml $runs $corners] {
        set cell [dict get $run cell]
        set by_corner [dict create]
        dict for {corner corner_folder} [dict get $run folders] {
            set path [file join $corner_folder qcrit.tsv]
            set rows [read_table $path]
            set summaries [nodes $rows]
            dict set by_corner $corner $summaries
            if {$progress} {
                puts "qcrit_report: $cell $corner, min_fc\
                    [charge_text [dict get [least [dict values $summaries]] result]] over [llength $rows] rows"
            }
        }

        # Check that both corners struck the same nodes
        set first [lindex $corners 0]
        set first_nodes [lsort [dict keys [dict get $by_corner $first]]]
        foreach corner [lrange $corners 1 end] {
            set other_nodes [lsort [dict keys [dict get $by_corner $corner]]]
            if {$other_nodes ne $first_nodes} {
                error "$cell: nodes at $first ($first_nodes) differ from those at $corner ($other_nodes)"
            }
        }
        lappend cells [dict create cell $cell corners $by_corner]
    }
    return $cells
}

# Read the same-node drain spacing of one cell; returns {node {NMOS text PMOS text}}
proc cohard::qcrit::read_spacing {path cell} {
    set lines [split [read_file $path "floorplan report"] \n]
    set start [lsearch -exact $lines "## $cell"]
    if {$start < 0} {
        error "$path has no section '## $cell'"
    }

    set column -1
    set spacing [dict create]
    set bands {}
    set number [expr {$start + 1}]
    foreach line [lrange $lines [expr {$start + 1}] end] {
        incr number
        if {[string match "## *" $line]} {
            break
        }
        set cells [lmap field [lrange [split $line |] 1 end-1] {string trim $field}]
        if {$column < 0 && [lindex $cells 0] eq "Band"} {
            set column [lsearch -exact $cells "Same-node drain spacing"]
            if {$column < 0} {
                error "$path:$number: the band table of $cell has no column 'Same-node drain spacing'"
            }
            set width [llength $cells]
            continue
        }
        if {$column < 0 || [lindex $cells 0] ni {NMOS PMOS}} {
            continue
        }
        set band [lindex $cells 0]
        if {[llength $cells] != $width} {
            error "$path:$number: the $band row of $cell has [llength $cells] columns, expected $width"
        }
        if {$band in $bands} {
            error "$path:$number: $cell has a second $band row"
        }
        lappend bands $band
        set entries [lindex $cells $column]
        if {$entries eq "none"} {
            continue
        }
        foreach entry [split [string map {"; " \x1f} $entries] \x1f] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*): (\S.*)$} $entry -> node text]} {
                error "$path:$number: cannot read the spacing entry '$entry' of $cell"
            }
            dict set spacing $node $band $text
        }
    }
    if {$column < 0} {
        error "$path: the section of $cell has no band table"
    }
    foreach band {NMOS PMOS} {
        if {$band ni $bands} {
            error "$path: the band table of $cell has no $band row"
        }
    }
    return $spacing
}

# Format a result for a reader
proc cohard::qcrit::charge_text {result} {
    switch -- $result {
        above_128 {return "above 128 fC"}
        no_upset {return "no upset"}
        default {return "[format %g $result] fC"}
    }
}

# Tell whether a result is a number under the limit
proc cohard::qcrit::below_target {result limit} {
    return [expr {$result ni {above_128 no_upset} && $result < $limit}]
}

# List every cell, corner and node under a limit
proc cohard::qcrit::below {cells limit} {
    set lines {}
    foreach entry $cells {
        dict for {corner summaries} [dict get $entry corners] {
            dict for {node summary} $summaries {
                set result [dict get $summary result]
                if {[below_target $result $limit]} {
                    lappend lines "[dict get $entry cell] $corner node $node: [charge_text $result]\
                        (vector [dict get $summary vector], [dict get $summary strike])"
                }
            }
        }
    }
    return $lines
}

# Format one table cell of a result, marked when under the target
proc cohard::qcrit::result_cell {summary {with_node 0}} {
    variable target
    set result [dict get $summary result]
    set text [charge_text $result]
    if {$result in {above_128 no_upset}} {
        return $text
    }
    set where [expr {$with_node ? "node [dict get $summary node], " : ""}]
    append where "[dict get $summary vector] ([dict get $summary strike])"
    if {[below_target $result $target]} {
        return "**$text** at $where, below target"
    }
    return "$text at $where"
}

# Read the commit of the checkout and whether its working tree had changes
proc cohard::qcrit::commit {} {
    variable project
    if {[catch {exec git -C $project rev-parse --short HEAD 2>@1} hash]} {
        error "cannot read the commit of $project: $hash"
    }
    if {[catch {exec git -C $project status --porcelain 2>@1} changes]} {
        error "cannot read the working tree state of $project: $changes"
    }
    if {[string trim $changes] eq ""} {
        return "$hash, with a clean working tree"
    }
    return "$hash, with uncommitted changes in the working tree"
}

# Compose the Markdown report
proc cohard::qcrit::report {cells floorplan command revision} {
    variable corners
    variable target
    set corner_heads [join $corners " | "]
    set rule [string repeat "---|" [llength $corners]]

    set text "# Critical charge\n\n"
    append text "This file is written by char/qcrit_report.tcl. Do not edit it, run the command again:\n\n    $command\n\n"
    append text "The results come from the signoff run at commit $revision.\n\n"
    append text "Each strike is a double-exponential current with time constants of 5 ps and 50 ps,\
        injected at one drain node while the cell output carries 4 fF.\
        The search starts at 128 fC and bisects 8 times, and each result is the largest charge\
        that held, a multiple of 0.5 fC, so the charge that upsets the cell lies within 0.5 fC above it.\
        The compact models carry no substrate or well potential, so the guard rings enter only\
        through their extracted capacitance, and their effect on charge collection and the parasitic\
        bipolar transistor is not simulated.\n\n"
    append text "A node's critical charge is the least result over its vectors and strikes, and the target\
        is $target fC at both corners. Above 128 fC means that 128 fC flipped no output,\
        and no upset means that the node has no drain of the kind its state calls for.\
        Values under the target are set in bold.\n\n"

    append text "## Least value per cell (min_fc)\n\n"
    append text "| Cell | $corner_heads |\n|---|$rule\n"
    foreach entry $cells {
        set row "| [dict get $entry cell] |"
        foreach corner $corners {
            set worst [least [dict values [dict get $entry corners $corner]]]
            append row " [result_cell $worst 1] |"
        }
        append text $row\n
    }

    foreach entry $cells {
        set cell [dict get $entry cell]
        set spacing [read_spacing $floorplan $cell]
        append text "\n## $cell\n\n"
        append text "| Node | $corner_heads | States | Same-node drain spacing |\n|---|${rule}---|---|\n"
        foreach node [dict keys [dict get $entry corners [lindex $corners 0]]] {
            if {![dict exists $spacing $node]} {
                error "$floorplan gives no same-node drain spacing for node $node of $cell"
            }
            set row "| $node |"
            set states {}
            foreach corner $corners {
                set summary [dict get $entry corners $corner $node]
                append row " [result_cell $summary] |"
                dict set states $corner "[dict get $summary struck] struck,\
                    [dict get $summary no_upset] no upset"
            }
            if {[llength [lsort -unique [dict values $states]]] == 1} {
                set state_text [lindex [dict values $states] 0]
            } else {
                set state_text [join [lmap {corner state} $states {string cat "$state at $corner"}] "; "]
            }
            set spacing_text [join [lmap band {NMOS PMOS} {
                if {[dict exists $spacing $node $band]} {
                    string cat "$band [dict get $spacing $node $band]"
                } else {
                    string cat "$band no drain"
                }
            }] ", "]
            append row " $state_text | $spacing_text |"
            append text $row\n
        }
    }
    return $text
}

proc cohard::qcrit::usage {} {
    error "usage: tclsh char/qcrit_report.tcl ?-toml FILE? ?-runs DIR? ?-floorplan FILE?\
        report OUT.md | below LIMIT"
}

# Parse the command line and run one use
proc cohard::qcrit::main {arguments} {
    variable project
    set options [dict create \
        -toml [file join $project signoff cohard.toml] \
        -runs [file join $project build signoff cohard spec] \
        -floorplan [file join $project build reports floorplan.md]]
    set words {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        if {[dict exists $options $word]} {
            if {$index + 1 >= [llength $arguments]} {
                usage
            }
            dict set options $word [lindex $arguments [incr index]]
        } elseif {[string match -* $word] && ![string is double -strict $word]} {
            usage
        } else {
            lappend words $word
        }
    }
    if {[llength $words] != 2} {
        usage
    }
    lassign $words use value

    switch -- $use {
        below {
            if {![string is double -strict $value] || !($value > 0) || $value > 128} {
                error "the limit '$value' is not a charge between 0 and 128 fC"
            }
            set cells [collect [dict get $options -toml] [dict get $options -runs]]
            set lines [below $cells $value]
            puts [expr {[llength $lines] ? [join $lines \n] : "none"}]
        }
        report {
            set revision [commit]
            set cells [collect [dict get $options -toml] [dict get $options -runs] 1]
            set command "tclsh char/qcrit_report.tcl [join [lmap word $arguments {shown $word}]]"
            set text [report $cells [dict get $options -floorplan] $command $revision]
            file mkdir [file dirname $value]
            set channel [open $value.tmp w]
            puts -nonewline $channel $text
            close $channel
            file rename -force $value.tmp $value
            puts "qcrit_report: wrote $value"
        }
        default {
            usage
        }
    }
}

# Run when called as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cohard::qcrit::main $argv} message]} {
        puts stderr "qcrit_report: $message"
        exit 1
    }
    exit 0
}
