# Carry-ratio check tests

source [file join $root char carry_ratio.tcl]
set ratio_cases [file join $cases carry_ratio]
set ratio_script [file join $root char carry_ratio.tcl]
set ratio_good [read_text [file join $ratio_cases good.lib]]

# Write a changed copy of the case Liberty into the scratch folder
proc ratio_variant {name text} {
    global scratch
    set folder [file join $scratch carry_ratio]
    file mkdir $folder
    set path [file join $folder $name.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc ratio_has {output expected} {
    if {[string first $expected $output] < 0} {
        error "output lacks '$expected':\n$output"
    }
}

# Case Liberty

test "carry ratio: the case Liberty gives the worst delay of each input with its table" {
    set delays [cohard::carry_ratio::liberty_delays [file join $ratio_cases good.lib]]
    check_equal [dict get $delays A] {0.14011 cell_rise !B&CI 4} "A to CO"
    check_equal [dict get $delays B] {0.14588 cell_fall A&!CI 4} "B to CO"
    check_equal [dict get $delays CI] {0.10000 cell_fall A&!B 4} "CI to CO"
}

test "carry ratio: the case Liberty passes with 1.4011 and 1.4588" {
    lassign [run_script $ratio_script [file join $ratio_cases good.lib]] status output
    check_equal $status 0 "exit status of\n$output\n"
    ratio_has $output "carry ratio: A to CO 140.11 ps, the cell_rise when \"!B&CI\", worst of 4 tables"
    ratio_has $output "carry ratio: CI to CO 100.00 ps, the cell_fall when \"A&!B\", worst of 4 tables"
    ratio_has $output "carry ratio: A/CI 1.4011, at most 1.5, pass"
    ratio_has $output "carry ratio: B/CI 1.4588, at most 1.5, pass"
    ratio_has $output "carry ratio: every check passes"
}

# Worst picks: the largest of each input's four values is moved through
# rise and fall of its first and second group, so every pick sees the
# larger value both before and after the smaller one
foreach {input values places} {
    A {0.14011 0.12022 0.11033 0.13044} {{cell_rise !B&CI} {cell_fall !B&CI} {cell_rise B&!CI} {cell_fall B&!CI}}
    B {0.14588 0.13566 0.12555 0.12077} {{cell_fall A&!CI} {cell_fall !A&CI} {cell_rise !A&CI} {cell_rise A&!CI}}
    CI {0.10000 0.09833 0.09522 0.09011} {{cell_fall A&!B} {cell_rise A&!B} {cell_fall !A&B} {cell_rise !A&B}}
} {
    test "carry ratio: the worst $input delay is found in each of its four tables" [list apply {{input values places} {
        for {set shift 0} {$shift < 4} {incr shift} {
            set map {}
            for {set place 0} {$place < 4} {incr place} {
                lappend map [lindex $values $place] [lindex $values [expr {($place - $shift + 4) % 4}]]
            }
            set path [ratio_variant worst_${input}_$shift [string map $map $::ratio_good]]
            set worst [dict get [cohard::carry_ratio::liberty_delays $path] $input]
            check_equal [lindex $worst 0] [lindex $values 0] "worst $input delay with shift $shift"
            check_equal [lrange $worst 1 2] [lindex $places $shift] "table of the worst $input delay with shift $shift"
        }
    }} $input $values $places]
}

# Ratio limit

test "carry ratio: 1.501 fails and 1.499 passes, for A and for B" {
    set checks [cohard::carry_ratio::judge {A {0.1501 cell_rise x 4} B {0.1499 cell_rise x 4} CI {0.1 cell_fall x 4}}]
    check_equal [lmap check $checks {lindex $check 0}] {0 1} "verdicts"
    check_equal [lindex $checks 0 1] "A/CI 1.5010, at most 1.5, FAIL" "A line"
    check_equal [lindex $checks 1 1] "B/CI 1.4990, at most 1.5, pass" "B line"
    set checks [cohard::carry_ratio::judge {A {0.1499 cell_rise x 4} B {0.1501 cell_rise x 4} CI {0.1 cell_fall x 4}}]
    check_equal [lmap check $checks {lindex $check 0}] {1 0} "verdicts with A and B swapped"
}

foreach {input value status verdict} {A 0.15010 1 FAIL A 0.14990 0 pass B 0.15010 1 FAIL B 0.14990 0 pass} {
    test "carry ratio: a worst $input delay of $value ns against 0.1 ns gives $verdict" \
            [list apply {{input value status verdict} {
        set worst [dict get {A 0.14011 B 0.14588} $input]
        set path [ratio_variant ratio_${input}_$value [string map [list $worst $value] $::ratio_good]]
        lassign [run_script $::ratio_script $path] actual output
        check_equal $actual $status "exit status of\n$output\n"
        ratio_has $output "carry ratio: $input/CI [format %.4f [expr {$value / 0.1}]], at most 1.5, $verdict"
    }} $input $value $status $verdict]
}

test "carry ratio: a CI delay of zero stops the check" {
    check_error {cohard::carry_ratio::judge {A {0.1 cell_rise x 4} B {0.1 cell_rise x 4} CI {0 cell_fall x 4}}} \
        {"the worst CI delay is 0 ns, which gives no ratio"}
}

# Unreadable or incomplete Liberty

test "carry ratio: a missing Liberty fails the script, naming it" {
    set path [file join $ratio_cases none.lib]
    lassign [run_script $ratio_script $path] status output
    check_equal $status 1 "exit status"
    ratio_has $output "carry ratio: Liberty file $path is missing"
}

test "carry ratio: the garbled Liberty fails the script at its line" {
    lassign [run_script $ratio_script [file join $ratio_cases garbled.lib]] status output
    check_equal $status 1 "exit status"
    ratio_has $output "garbled.lib:276: attribute related_pin does not end with ';'"
}

test "carry ratio: a cut-off file, a garbled number and a stray brace stop the reader" {
    set cut [ratio_variant cut [join [lrange [split $ratio_good \n] 0 199] \n]]
    check_error {cohard::carry_ratio::liberty_delays $cut} {"cut.lib: the file ends inside a group"}
    set number [ratio_variant number [string map {0.14011 0.14O11} $ratio_good]]
    check_error {cohard::carry_ratio::liberty_delays $number} {"values row 2 holds '0.14O11', which is not a number"}
    set brace [ratio_variant brace "$ratio_good\}\n"]
    check_error {cohard::carry_ratio::liberty_delays $brace} {"a closing brace without a group"}
}

foreach {title map expected} {
    "a missing cell" {"cell (cohard_fa_1)" "cell (cohard_fa_2)"} {"has no cell (cohard_fa_1)"}
    "a missing pin CO" {"pin (CO)" "pin (C0)"} {"cell cohard_fa_1 has no pin (CO)"}
    "a missing CI arc" {"related_pin : \"CI\"" "related_pin : \"D\""} {"pin CO has no timing group related to CI"}
    "a table without the point" {"0.0234, 0.039" "0.0235, 0.039"} {"has no point at 0.0966 ns and 0.0234 pF"}
} {
    test "carry ratio: $title stops the check" [list apply {{map expected} {
        set path [ratio_variant incomplete [string map $map $::ratio_good]]
        check_error {cohard::carry_ratio::liberty_delays $path} $expected
    }} $map $expected]
}

test "carry ratio: a timing group without its cell_fall stops the check" {
    set text [regsub {cell_fall( \(delay_7x7\) \{[^\}]*0\.12022)} $ratio_good {cell_other\1}]
    set path [ratio_variant no_table $text]
    check_error {cohard::carry_ratio::liberty_delays $path} \
        {"pin CO timing from A when \"!B&CI\" has 0 cell_fall tables, expected one"}
}

test "carry ratio: the script prints a usage line and exits 2 without a Liberty" {
    lassign [run_script $ratio_script] status output
    check_equal $status 2 "exit status"
    ratio_has $output "usage:"
}
