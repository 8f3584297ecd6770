# Carry-lead check tests

source [file join $root char carry_check.tcl]

# One CO timing group with cell_rise 1 at 18.6 ps and 1 fF
proc carry_group {related when value {index_1 {0.0186 0.0966}}} {
    set table [dict create kind cell_rise index_1 $index_1 index_2 {0.001 0.0234} \
        values [list [list $value 1.0] {1.0 1.0}]]
    return [dict create related $related when $when sdf_cond "" cell_rise $table cell_fall $table]
}

proc carry_cells {groups} {
    return [dict create cohard_ao21_1 [dict create order {CO} \
        pins [dict create CO [dict create direction output function "" timing $groups]]]]
}

test "carry_check: reads both delays of a bench output" {
    set delays [cohard::carry_check::bench_delays [file join $cases carry_check good.txt]]
    check_equal $delays {p 73.544 ci 67.237} "delays"
}

foreach {name words} {
    garbled.txt {"t_ci_ps = '6x.2'" "no positive number"}
    twice.txt {"2 lines of t_p_ps"}
    no_ci.txt {"0 lines of t_ci_ps"}
    missing.txt {"missing"}
} {
    test "carry_check: a bench output $name fails" [list apply {{path words} {
        check_error {cohard::carry_check::bench_delays $path} $words
    }} [file join $cases carry_check $name] $words]
}

test "carry_check: reads cell_rise of each arc at 18.6 ps and 1 fF, in ps" {
    set cells [carry_cells [list [carry_group P {!G&CI} 0.07336] [carry_group CI {!G&P} 0.06709]]]
    check_equal [cohard::carry_check::table_delay $cells P {!G&CI}] 73.36 "P delay"
    check_equal [cohard::carry_check::table_delay $cells CI {!G&P}] 67.09 "CI delay"
}

test "carry_check: a missing arc, a doubled arc and a table without the point fail" {
    set cells [carry_cells [list [carry_group P {!G&CI} 0.07]]]
    check_error {cohard::carry_check::table_delay $cells CI {!G&P}} {"0 timing groups from CI"}
    set cells [carry_cells [list [carry_group P {!G&CI} 0.07] [carry_group P {!G&CI} 0.07]]]
    check_error {cohard::carry_check::table_delay $cells P {!G&CI}} {"2 timing groups from P"}
    set cells [carry_cells [list [carry_group P {!G&CI} 0.07 {0.0187 0.0966}]]]
    check_error {cohard::carry_check::table_delay $cells P {!G&CI}} {"no point at 0.0186 ns"}
}

# 5 % of 100 ps is 5 ps, so 104.9 and 95.1 pass while 105.1 and 94.9 fail
foreach {measured expected} {104.9 1 95.1 1 105.1 0 94.9 0} {
    test "carry_check: a bench delay of $measured ps against 100 ps gives [expr {$expected ? "pass" : "FAIL"}]" \
        [list apply {{measured expected} {
            set checks [cohard::carry_check::judge [dict create p $measured ci 100.0] {p 100.0 ci 100.0}]
            check_equal [lindex $checks 0 0] $expected "verdict on t_p"
            check_equal [lindex $checks 1 0] 1 "verdict on t_ci"
            set checks [cohard::carry_check::judge [dict create p 100.0 ci $measured] {p 100.0 ci 100.0}]
            check_equal [lindex $checks 1 0] $expected "verdict on t_ci"
        }} $measured $expected]
}

test "carry_check: the command line fails on a Liberty file that is missing" {
    lassign [run_script [file join $root char carry_check.tcl] [file join $cases carry_check none.lib] \
        [file join $cases carry_check good.txt]] status output
    check_equal $status 1 "exit status"
    if {[string first "is missing" $output] < 0} {
        error "output '$output' does not name the missing file"
    }
}
