# Carry arcs of cohard_fa_1 against the CI arc

package require Tcl 8.6

namespace eval cohard::carry_ratio {
    variable here [file dirname [file normalize [info script]]]
    variable cell cohard_fa_1
    variable output CO
    variable reference CI
    variable others {A B}

    # Table point, in ns and pF, both index values of the kit's grid
    variable transition 0.0966
    variable load 0.0234

    variable limit 1.5
}
source [file join $cohard::carry_ratio::here power_check.tcl]

proc cohard::carry_ratio::fail {message} {
    return -code error -errorcode {CARRY_RATIO} $message
}

# Value of a delay table at the point, which must be one of its index values
proc cohard::carry_ratio::table_point {library table what} {
    variable transition
    variable load
    set first [cohard::power_check::table_index $library $table index_1 $what lu_table_template]
    set second [cohard::power_check::table_index $library $table index_2 $what lu_table_template]
    set row [lsearch -exact -real $first $transition]
    set column [lsearch -exact -real $second $load]
    if {$row < 0 || $column < 0} {
        fail "$what has no point at $transition ns and $load pF"
    }
    set rows [cohard::power_check::complex $table values $what]
    if {[llength $rows] != [llength $first]} {
        fail "$what has [llength $rows] rows of values for [llength $first] index_1 points"
    }
    set values [cohard::power_check::numbers [lindex $rows $row] "$what values row [expr {$row + 1}]"]
    if {[llength $values] != [llength $second]} {
        fail "$what has [llength $values] values in row [expr {$row + 1}] for [llength $second] index_2 points"
    }
    return [lindex $values $column]
}

# Worst delay from one input, in ns: the largest cell_rise or cell_fall over
# every timing group of that related pin. Returns {delay table when count}
proc cohard::carry_ratio::worst {library pin input what} {
    set worst {}
    set count 0
    foreach group [cohard::power_check::children $pin timing] {
        if {[cohard::power_check::attribute $group related_pin "$what timing" ""] ne $input} {
            continue
        }
        set when [cohard::power_check::attribute $group when "$what timing from $input" ""]
        set label [expr {$when eq "" ? "" : " when \"$when\""}]
        foreach name {cell_rise cell_fall} {
            set tables [cohard::power_check::children $group $name]
            if {[llength $tables] != 1} {
                fail "$what timing from $input$label has [llength $tables] $name tables, expected one"
            }
            set delay [table_point $library [lindex $tables 0] "$what timing from $input$label, $name"]
            incr count
            if {$worst eq "" || $delay > [lindex $worst 0]} {
                set worst [list $delay $name $when]
            }
        }
    }
    if {$worst eq ""} {
        fail "$what has no timing group related to $input"
    }
    return [list {*}$worst $count]
}

# Worst delay of every input to CO from a Liberty file
proc cohard::carry_ratio::liberty_delays {path} {
    variable cell
    variable output
    variable reference
    variable others
    set library [cohard::power_check::read_liberty $path]
    set cell_group [cohard::power_check::child $library cell $cell $path]
    set pin [cohard::power_check::child $cell_group pin $output "$path cell $cell"]
    set delays {}
    foreach input [list {*}$others $reference] {
        dict set delays $input [worst $library $pin $input "$path cell $cell pin $output"]
    }
    return $delays
}

# Ratio of each other input's worst delay to the reference's; returns a list of {ok line}
proc cohard::carry_ratio::judge {delays} {
    variable reference
    variable others
    variable limit
    set base [lindex [dict get $delays $reference] 0]
    if {$base <= 0} {
        fail "the worst $reference delay is $base ns, which gives no ratio"
    }
    set checks {}
    foreach input $others {
        set ratio [expr {double([lindex [dict get $delays $input] 0]) / $base}]
        set ok [expr {$ratio <= $limit}]
        lappend checks [list $ok [format "%s/%s %.4f, at most %g, %s" $input $reference $ratio $limit \
            [expr {$ok ? "pass" : "FAIL"}]]]
    }
    return $checks
}

proc cohard::carry_ratio::delay_line {input delay} {
    variable output
    lassign $delay value table when count
    set label [expr {$when eq "" ? "" : " when \"$when\""}]
    return [format "%s to %s %.2f ps, the %s%s, worst of %d tables" $input $output [expr {$value * 1000.0}] \
        $table $label $count]
}

# Run the check on one Liberty file; returns the number of failed checks
proc cohard::carry_ratio::main {path} {
    variable cell
    variable transition
    variable load
    variable reference
    variable others
    puts "carry ratio: $cell in $path at $transition ns and $load pF"
    set delays [liberty_delays $path]
    foreach input [list {*}$others $reference] {
        puts "carry ratio: [delay_line $input [dict get $delays $input]]"
    }
    set failures 0
    foreach check [judge $delays] {
        lassign $check ok line
        puts "carry ratio: $line"
        if {!$ok} {
            incr failures
        }
    }
    return $failures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh char/carry_ratio.tcl LIBERTY"
        exit 2
    }
    if {[catch {cohard::carry_ratio::main [lindex $argv 0]} failures]} {
        puts stderr "carry ratio: $failures"
        exit 1
    }
    if {$failures > 0} {
        puts "carry ratio: $failures checks failed"
        exit 1
    }
    puts "carry ratio: every check passes"
}
