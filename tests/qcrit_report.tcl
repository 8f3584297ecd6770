# Critical-charge report tests

source [file join $root char qcrit_report.tcl]
set qcrit_cases [file join $cases qcrit_report]
set qcrit_tables [file join $qcrit_cases tables]
set qcrit_script [file join $root char qcrit_report.tcl]
set qcrit_good [list -toml [file join $qcrit_cases good cohard.toml] -runs [file join $qcrit_cases good spec] \
    -floorplan [file join $qcrit_cases good floorplan.md]]

# Summarize one node of a table as {result vector strike struck no_upset}
proc qcrit_node {path node} {
    set summary [dict get [cohard::qcrit::nodes [cohard::qcrit::read_table $path]] $node]
    return [lmap key {result vector strike struck no_upset} {dict get $summary $key}]
}

# Run the script on the good case with other options; returns {status output}
proc qcrit_run {args} {
    return [run_script $::qcrit_script {*}$::qcrit_good {*}$args]
}

# Check a run failed with every substring in its output
proc qcrit_check_failed {outcome substrings} {
    lassign $outcome status output
    check_equal $status 1 "exit status"
    foreach substring $substrings {
        if {[string first $substring $output] < 0} {
            error "output '$output' lacks '$substring'"
        }
    }
}

# Least choice

foreach name {node_least_first node_least_last} {
    test "qcrit report: $name gives Y 12.5 fC at A=0 (nmos) over 31.5 fC" [list apply {{name} {
        check_equal [qcrit_node [file join $::qcrit_tables $name.tsv] Y] {12.5 A=0 nmos 2 0} "node Y"
    }} $name]
}

foreach name {cell_least_first cell_least_last} {
    test "qcrit report: $name gives node t at 14 fC as the cell's least over Y at 22 fC" [list apply {{name} {
        set summaries [cohard::qcrit::nodes [cohard::qcrit::read_table [file join $::qcrit_tables $name.tsv]]]
        set least [cohard::qcrit::least [dict values $summaries]]
        check_equal [lmap key {node result vector strike} {dict get $least $key}] {t 14 A=0,B=0 nmos} "least node"
        check_equal [dict get $summaries Y result] 22 "node Y"
    }} $name]
}

test "qcrit report: a node with only above_128 rows reads above 128 fC with no vector" {
    set path [file join $qcrit_tables outcomes.tsv]
    check_equal [lindex [qcrit_node $path j1] 0] above_128 "node j1"
    check_equal [cohard::qcrit::result_cell [dict create result above_128]] "above 128 fC" "table text"
}

test "qcrit report: a node with only no_upset rows reads no upset and counts its vectors" {
    set path [file join $qcrit_tables outcomes.tsv]
    check_equal [qcrit_node $path j2] {no_upset A=0,B=0 - 0 2} "node j2"
    check_equal [cohard::qcrit::charge_text no_upset] "no upset" "table text"
}

test "qcrit report: above_128 wins over no_upset and a number over above_128, in both orders" {
    set path [file join $qcrit_tables outcomes.tsv]
    check_equal [qcrit_node $path q] {above_128 A=1,B=0 nmos 1 1} "node q"
    check_equal [lindex [qcrit_node $path s] 0] above_128 "node s"
    check_equal [qcrit_node $path r] {64 A=1,B=1 nmos 2 0} "node r"
    check_equal [qcrit_node $path u] {64 A=0,B=0 nmos 2 0} "node u"
}

test "qcrit report: a vector struck on both drains and a quiet vector count once each" {
    check_equal [lrange [qcrit_node [file join $qcrit_tables outcomes.tsv] s] 3 4] {1 1} "states of s"
}

test "qcrit report: 0 fC and 127.5 fC are read, 7.50 fC is printed as 7.5 fC" {
    set rows [cohard::qcrit::read_table [file join $qcrit_tables limits.tsv]]
    check_equal [lmap row $rows {dict get $row result}] {0 127.5 7.50} results
    check_equal [cohard::qcrit::charge_text 7.50] "7.5 fC" "text of 7.50"
}

# Garbled tables

foreach {name line reason} {
    bad_header           1 "header is not"
    bad_columns          3 "4 columns, expected 5"
    bad_extra_column     3 "6 columns, expected 5"
    bad_blank_line       3 "blank line"
    bad_strike           3 "strike 'PMOS' is none of nmos, pmos and -"
    bad_result           3 "result '31.5fC' is neither a number nor above_128 nor no_upset"
    bad_result_over      3 "result 128 fC lies outside 0 to 127.5 fC"
    bad_result_under     3 "result -0.5 fC lies outside 0 to 127.5 fC"
    bad_result_step      3 "result 31.2 fC is not a multiple of 0.5 fC"
    bad_dash_number      3 "strike '-' with result '31.5'"
    bad_strike_no_upset  3 "strike 'pmos' with result 'no_upset'"
    bad_repeat           3 "node Y, vector A=0 and strike nmos repeat line 2"
    bad_vector           3 "vector 'A=2' is not of the form"
    bad_volts            3 "volts 'low' is not a number"
    bad_empty            1 "the file is empty"
} {
    test "qcrit report: $name stops at line $line with '$reason'" [list apply {{name line reason} {
        set path [file join $::qcrit_tables $name.tsv]
        check_error {cohard::qcrit::read_table $path} [list "$path:$line: $reason"]
    }} $name $line $reason]
}

test "qcrit report: a table with a header and no row fails" {
    set path [file join $qcrit_tables bad_header_only.tsv]
    check_error {cohard::qcrit::read_table $path} [list "$path: the table holds no row"]
}

# Floorplan report

test "qcrit report: the spacing of x in cohard_xor2_1 is read from the PMOS band only" {
    set spacing [cohard::qcrit::read_spacing [file join $qcrit_cases good floorplan.md] cohard_xor2_1]
    check_equal [dict get $spacing x] {PMOS {720 nm (D 13 and D 17)}} "x"
    check_equal [dict get $spacing Y] {NMOS {one drain} PMOS {one drain}} "Y"
    check_equal [dict keys $spacing] {t k Y j1 j2 x} "nodes"
}

foreach {name reason} {
    garbled_entry {:10: cannot read the spacing entry 'Y one drain' of cohard_inv_1}
    short_row     {:10: the PMOS row of cohard_inv_1 has 5 columns, expected 6}
    one_band      {: the band table of cohard_inv_1 has no PMOS row}
    no_column     {:7: the band table of cohard_inv_1 has no column 'Same-node drain spacing'}
} {
    test "qcrit report: floorplan $name fails" [list apply {{name reason} {
        set path [file join $::qcrit_cases floorplans $name.md]
        check_error {cohard::qcrit::read_spacing $path cohard_inv_1} [list $path$reason]
    }} $name $reason]
}

test "qcrit report: a floorplan report without the cell's section fails" {
    set path [file join $qcrit_cases good floorplan.md]
    check_error {cohard::qcrit::read_spacing $path cohard_fa_1} [list "$path has no section '## cohard_fa_1'"]
}

# Below the target

test "qcrit report: below 20 lists 19.5 fC and 12.5 fC but not 20 fC" {
    lassign [qcrit_run below 20] status output
    check_equal $status 0 "exit status"
    check_equal $output [join {
        "cohard_xor2_1 slow_1p08V_125C node Y: 19.5 fC (vector A=1,B=0, nmos)"
        "cohard_ao21_1 slow_1p08V_125C node CO: 12.5 fC (vector G=0,P=0,CI=0, pmos)"
    } \n] output
}

test "qcrit report: below 20.5 adds the 20 fC node of cohard_inv_1" {
    lassign [qcrit_run below 20.5] status output
    check_equal $status 0 "exit status"
    check_equal [lindex [split $output \n] 0] "cohard_inv_1 slow_1p08V_125C node Y: 20 fC (vector A=0, nmos)" \
        "first line"
    check_equal [llength [split $output \n]] 3 "line count"
}

test "qcrit report: below 12.5 prints none and exits 0" {
    check_equal [qcrit_run below 12.5] {0 none} outcome
}

test "qcrit report: below 128 lists every node with a number, 18 over both corners" {
    lassign [qcrit_run below 128] status output
    check_equal $status 0 "exit status"
    check_equal [llength [split $output \n]] 18 "line count"
}

foreach limit {0 128.5 twenty} {
    test "qcrit report: a limit of $limit is refused" [list apply {{limit} {
        qcrit_check_failed [qcrit_run below $limit] [list "the limit '$limit' is not a charge"]
    }} $limit]
}

test "qcrit report: a missing qcrit.tsv fails" {
    set runs [file join $qcrit_cases missing_tsv]
    qcrit_check_failed [qcrit_run -toml [file join $qcrit_cases one_cell.toml] -runs $runs below 20] \
        [list "result table [file join $runs qcrit_inv_1 slow_1p08V_125C qcrit.tsv] is missing"]
}

test "qcrit report: a missing corner folder fails" {
    set runs [file join $qcrit_cases missing_corner]
    qcrit_check_failed [qcrit_run -toml [file join $qcrit_cases one_cell.toml] -runs $runs below 20] \
        [list "corner folder [file join $runs qcrit_inv_1 slow_1p08V_125C] of cohard_inv_1 is missing"]
}

test "qcrit report: a missing cell folder fails" {
    qcrit_check_failed [qcrit_run -toml [file join $qcrit_cases missing_cell.toml] below 20] \
        [list "qcrit_fa_1 of cohard_fa_1 is missing"]
}

test "qcrit report: a configuration without a qcrit bench fails" {
    qcrit_check_failed [qcrit_run -toml [file join $qcrit_cases no_bench.toml] below 20] \
        [list "has no \[\[bench\]\] named qcrit_*"]
}

test "qcrit report: a missing configuration fails" {
    qcrit_check_failed [qcrit_run -toml [file join $qcrit_cases no_such.toml] below 20] \
        [list "signoff configuration [file join $qcrit_cases no_such.toml] is missing"]
}

test "qcrit report: a garbled row in a run folder fails with its file and line" {
    set runs [file join $qcrit_cases garbled_run]
    qcrit_check_failed [qcrit_run -toml [file join $qcrit_cases one_cell.toml] -runs $runs below 20] \
        [list "[file join $runs qcrit_inv_1 slow_1p08V_125C qcrit.tsv]:3: strike 'PMOS'"]
}

test "qcrit report: nodes that differ between the corners fail" {
    set runs [file join $qcrit_cases nodes_differ]
    qcrit_check_failed [qcrit_run -toml [file join $qcrit_cases one_cell.toml] -runs $runs below 20] \
        [list "cohard_inv_1: nodes at typ_1p20V_25C (Y) differ from those at slow_1p08V_125C (Y Z)"]
}

test "qcrit report: a command line without a use, or with an unknown option, fails" {
    qcrit_check_failed [run_script $qcrit_script] [list "usage:"]
    qcrit_check_failed [qcrit_run -corner typ below 20] [list "usage:"]
    qcrit_check_failed [qcrit_run list 20] [list "usage:"]
}

# Report

test "qcrit report: the report gives the commit, the least per cell and every node" {
    set path [file join $scratch qcrit report.md]
    lassign [qcrit_run report $path] status output
    check_equal $status 0 "exit status"
    if {[string first "qcrit_report: cohard_ao21_1 slow_1p08V_125C, min_fc 12.5 fC over 9 rows" $output] < 0} {
        error "progress output lacks the ao21 slow line:\n$output"
    }
    set text [read_text $path]
    set lines [split $text \n]
    check_equal [lindex $lines 0] "# Critical charge" title
    check_equal [lindex $lines 2] "This file is written by char/qcrit_report.tcl. Do not edit it, run the command again:" \
        "generated line"
    set hash [exec git -C $root rev-parse --short HEAD]
    foreach part [list "at commit $hash, with" "report $path" "5 ps and 50 ps" "4 fF" "0.5 fC" \
            "no substrate or well potential" \
            "| cohard_inv_1 | 25.5 fC at node Y, A=0 (nmos) | 20 fC at node Y, A=0 (nmos) |" \
            "| cohard_ao21_1 | 21 fC at node CO, G=0,P=0,CI=0 (pmos) | **12.5 fC** at node CO, G=0,P=0,CI=0 (pmos), below target |" \
            "| Y | 24.5 fC at A=1,B=0 (nmos) | **19.5 fC** at A=1,B=0 (nmos), below target | 4 struck, 0 no upset | NMOS one drain, PMOS one drain |" \
            "| j1 | above 128 fC | above 128 fC | 4 struck, 0 no upset | NMOS no drain, PMOS one drain |" \
            "| j2 | no upset | no upset | 0 struck, 4 no upset | NMOS no drain, PMOS one drain |" \
            "| x | 48 fC at G=0,P=0,CI=0 (nmos) | 42 fC at G=0,P=0,CI=0 (nmos) | 3 struck, 0 no upset | NMOS no drain, PMOS 720 nm (D 3 and D 7) |"] {
        if {[string first $part $text] < 0} {
            error "report lacks '$part'"
        }
    }
    check_equal [llength [regexp -all -inline {\n\| [A-Za-z0-9_]+ \| [^\n]* struck, } $text]] 11 "node rows"
}

test "qcrit report: the report fails without the floorplan report and writes nothing" {
    set path [file join $scratch qcrit missing_floorplan.md]
    set floorplan [file join $qcrit_cases no_such_floorplan.md]
    qcrit_check_failed [qcrit_run -floorplan $floorplan report $path] \
        [list "floorplan report $floorplan is missing or unreadable"]
    check_equal [file exists $path] 0 "report written"
}

test "qcrit report: the report fails when the floorplan report lacks a node" {
    set path [file join $scratch qcrit no_node.md]
    set floorplan [file join $qcrit_cases floorplans no_node.md]
    qcrit_check_failed [run_script $qcrit_script -toml [file join $qcrit_cases one_cell.toml] \
        -runs [file join $qcrit_cases good spec] -floorplan $floorplan report $path] \
        [list "$floorplan gives no same-node drain spacing for node Y of cohard_inv_1"]
    check_equal [file exists $path] 0 "report written"
}
