# Held-output report

package require Tcl 8.6

namespace eval cohard::hazard_report {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable corners {typ_1p20V_25C slow_1p08V_125C}
    variable header [join {input edge state output level extreme_v excursion_pct} \t]
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}
source [file join $cohard::hazard_report::project char hazard.tcl]
source [file join $cohard::hazard_report::project char qcrit_report.tcl]

# Take the file, bench and commit readers from the critical-charge report
namespace eval cohard::hazard_report {
    namespace import ::cohard::qcrit::read_file ::cohard::qcrit::shown \
        ::cohard::qcrit::read_benches ::cohard::qcrit::commit \
        ::cohard::qcrit::bench_runs
}

# Read one hazard.tsv into a list of row dicts, stopping on the first garbled line
proc cohard::hazard_report::read_table {path} {
    variable header
    variable number
    set lines [split [read_file $path "result table"] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        error "$path:1: the file is empty"
    }
    if {[lindex $lines 0] ne $header} {
        error "$path:1: header is not '[string map {\t " "} $header]' separated by tabs"
    }

    set rows {}
    set seen {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [split $line \t]
        if {[llength $fields] != 7} {
            error "$path:$line_number: [llength $fields] columns, expected 7"
        }
        lassign $fields input edge state output level extreme pct
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $input] || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $output]} {
            error "$path:$line_number: input '$input' or output '$output' is not a pin name"
        }
        if {$edge ni {rise fall}} {
            error "$path:$line_number: edge '$edge' is neither rise nor fall"
        }
        if {$state ne "none" && ![regexp {^[A-Za-z_][A-Za-z0-9_]*=[01](,[A-Za-z_][A-Za-z0-9_]*=[01])*$} $state]} {
            error "$path:$line_number: state '$state' is not of the form A=0,B=1"
        }
        if {$level ni {0 1}} {
            error "$path:$line_number: level '$level' is neither 0 nor 1"
        }
        if {![regexp $number $extreme]} {
            error "$path:$line_number: extreme_v '$extreme' is not a number"
        }
        if {![regexp {^[0-9]+\.[0-9]{3}$} $pct]} {
            error "$path:$line_number: excursion_pct '$pct' is not a percentage with three decimals"
        }
        set key [list $input $edge $state $output]
        if {[dict exists $seen $key]} {
            error "$path:$line_number: $output at $input $edge, $state repeats line [dict get $seen $key]"
        }
        dict set seen $key $line_number
        lappend rows [dict create input $input edge $edge state $state output $output \
            level $level extreme $extreme pct $pct]
    }
    if {[llength $rows] == 0} {
        error "$path: the table holds no row"
    }
    return $rows
}

# Row with the largest excursion; the first wins a tie
proc cohard::hazard_report::worst {rows} {
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row pct] > [dict get $best pct]} {
            set best $row
        }
    }
    return $best
}

# The figure that the bench printed, which must be the table's largest
proc cohard::hazard_report::printed_worst {path rows} {
    set lines [regexp -all -inline -line {^worst_pct = .*$} [read_file $path "bench output"]]
    if {[llength $lines] != 1} {
        error "$path holds [llength $lines] lines of worst_pct, expected one"
    }
    set value [string range [lindex $lines 0] [string length "worst_pct = "] end]
    if {![regexp {^[0-9]+\.[0-9]{3}$} $value]} {
        error "$path gives worst_pct = '$value', which is not a percentage with three decimals"
    }
    set largest [dict get [worst $rows] pct]
    if {$value ne $largest} {
        error "$path gives worst_pct = $value but its table's largest excursion is $largest"
    }
    return $value
}

# Read every cell and corner; returns a list of dicts {cell NAME bench NAME corners {CORNER ROWS}}
proc cohard::hazard_report::collect {toml runs {progress 0}} {
    variable corners
    set cells {}
    foreach run [bench_runs $toml $runs $corners hazard 1] {
        set cell [dict get $run cell]
        set by_corner [dict create]
        dict for {corner corner_folder} [dict get $run folders] {
            set rows [read_table [file join $corner_folder hazard.tsv]]
            printed_worst [file join $corner_folder command.log] $rows
            dict set by_corner $corner $rows
            if {$progress} {
                puts "hazard_report: $cell $corner, worst [dict get [worst $rows] pct] % over [llength $rows] held outputs"
            }
        }

        # Check that both corners judged the same edges
        set first [lindex $corners 0]
        set first_keys [lmap row [dict get $by_corner $first] {edge_key $row}]
        foreach corner [lrange $corners 1 end] {
            set keys [lmap row [dict get $by_corner $corner] {edge_key $row}]
            if {$keys ne $first_keys} {
                error "$cell: the held edges at $first differ from those at $corner"
            }
        }
        lappend cells [dict create cell $cell bench [dict get $run bench] corners $by_corner]
    }
    return $cells
}

proc cohard::hazard_report::edge_key {row} {
    return [list [dict get $row input] [dict get $row edge] [dict get $row state] [dict get $row output]]
}

proc cohard::hazard_report::edge_text {row} {
    return "[dict get $row input] [dict get $row edge] at [dict get $row state]"
}

# Format one excursion, in bold past the row's limit
proc cohard::hazard_report::pct_text {pct limit} {
    set text "$pct %"
    if {$pct > $limit} {
        return "**$text**"
    }
    return $text
}

# Compose the Markdown report
proc cohard::hazard_report::report {cells limits command revision} {
    variable corners
    set corner_heads [join $corners " | "]
    set rule [string repeat "---|" [llength $corners]]

    set text "# Held outputs\n\n"
    append text "This file is written by char/hazard_report.tcl. Do not edit it, run the command again:\n\n    $command\n\n"
    append text "The figures come from the signoff run at commit $revision.\n\n"
    append text "An output whose logic value does not change across an input edge must stay within\
        10 % of VDD of its rail. The bench char/hazard.tcl drives every input edge in every side state\
        that leaves an output at its value, with a straight 50 ps ramp (0 to 100 % of the swing) from a\
        settled DC state and 4 fF on every output, on the extracted netlist at each corner. Each figure\
        is the largest distance of the held output from its rail over a 2 ns window, in percent of\
        the corner's VDD. The Liberty files have no arc for these edges, so timing analysis does not\
        see such a glitch. Values past the row's limit are set in bold.\n\n"

    append text "## Worst held output per cell (worst_pct)\n\n"
    append text "| Cell | $corner_heads |\n|---|$rule\n"
    foreach entry $cells {
        set limit [hazard::read_limit $limits [dict get $entry bench]]
        set row "| [dict get $entry cell] |"
        foreach corner $corners {
            set best [worst [dict get $entry corners $corner]]
            append row " [pct_text [dict get $best pct] $limit] at [dict get $best output],\
                [edge_text $best] |"
        }
        append text $row\n
    }

    foreach entry $cells {
        set cell [dict get $entry cell]
        set bench [dict get $entry bench]
        set limit [hazard::read_limit $limits $bench]
        append text "\n## $cell\n\n"
        append text "The row $bench allows [format %g $limit] % of VDD.\n\n"
        append text "| Input | Edge | Side state | Held output | $corner_heads |\n|---|---|---|---|$rule\n"
        set first [dict get $entry corners [lindex $corners 0]]
        set index 0
        foreach row $first {
            set level [expr {[dict get $row level] ? "high" : "low"}]
            set line "| [dict get $row input] | [dict get $row edge] | [dict get $row state] |\
                [dict get $row output] $level |"
            foreach corner $corners {
                set other [lindex [dict get $entry corners $corner] $index]
                append line " [pct_text [dict get $other pct] $limit] |"
            }
            append text $line\n
            incr index
        }
    }
    return $text
}

proc cohard::hazard_report::usage {} {
    error "usage: tclsh char/hazard_report.tcl ?-toml FILE? ?-runs DIR? ?-limits FILE? OUT.md"
}

proc cohard::hazard_report::main {arguments} {
    variable project
    set options [dict create \
        -toml [file join $project signoff cohard.toml] \
        -runs [file join $project build signoff cohard spec] \
        -limits [file join $project signoff cohard.limits.toml]]
    set words {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        if {[dict exists $options $word]} {
            if {$index + 1 >= [llength $arguments]} {
                usage
            }
            dict set options $word [lindex $arguments [incr index]]
        } elseif {[string match -* $word]} {
            usage
        } else {
            lappend words $word
        }
    }
    if {[llength $words] != 1} {
        usage
    }
    set output [lindex $words 0]

    set cells [collect [dict get $options -toml] [dict get $options -runs] 1]
    set revision [commit]
    set command "tclsh char/hazard_report.tcl [join [lmap word $arguments {shown $word}]]"
    set text [report $cells [dict get $options -limits] $command $revision]
    file mkdir [file dirname $output]
    set channel [open $output.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.tmp $output
    puts "hazard_report: wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cohard::hazard_report::main $argv} message]} {
        puts stderr "hazard_report: $message"
        exit 1
    }
    exit 0
}
