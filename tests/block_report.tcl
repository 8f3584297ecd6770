# Block report tests

source [file join $root block report.tcl]
set block_cases [file join $cases block_report]
set block_fixtures [file join $root tests fixtures block_report]
set block_script [file join $root block report.tcl]

# STA picks the worst path and the least-slack pin of each limit table, and
# the report code takes them as given, so it picks no worst value of its own
# and has no order to test.

proc block_sections {path needed} {
    return [cohard::block::sections [read_text $path] $path $needed]
}

proc block_section {path name} {
    return [dict get [block_sections $path [list $name]] $name]
}

proc block_fixture {name} {
    return [file join $::block_fixtures $name]
}

proc block_case {name} {
    return [file join $::block_cases $name]
}

# Sections

test "block report: the real cohard output splits into its seven sections" {
    set parts [block_sections [block_fixture cohard_typ.sta.txt] {design clock units annotation path limits power}]
    check_equal [dict keys $parts] {design clock units annotation path limits power} sections
    check_equal [lindex [dict get $parts clock] 0] 16 "first line of the clock section"
}

foreach {name reason} {
    sections_cut.txt {"ends before 'figures: end'"}
    sections_error.txt {":3: OpenROAD reported '[ERROR STA-0164]"}
    sections_warning.txt {":3: OpenROAD reported '[WARNING ODB-0229]"}
    sections_twice.txt {":3: section 'clock' appears twice"}
    path_none.txt {"has no section 'power'"}
} {
    test "block report: output $name fails" [list apply {{path reason} {
        check_error {block_sections $path {path power}} [list $path {*}$reason]
    }} [block_case $name] $reason]
}

test "block report: a missing OpenROAD output fails naming it" {
    set path [block_case no_such.sta.txt]
    check_error {cohard::block::read_file $path "OpenROAD output"} [list "OpenROAD output $path is missing"]
}

# Design

# Hand values: cohard has 4 rows of 110 sites of 0.48 um, 5.46 um high, and
# the kit 3 rows of 67 sites of 0.48 um, 3.78 um high
foreach {block rows sites height hand} {
    cohard 4 110 5460 {4 * 110 * 0.48 * 5.46}
    kit 3 67 3780 {3 * 67 * 0.48 * 3.78}
} {
    test "block report: the $block core area equals $rows rows x $sites sites x 0.48 um x [expr {$height / 1000.0}] um" \
        [list apply {{block rows sites height hand} {
            set path [block_fixture ${block}_typ.sta.txt]
            set design [cohard::block::parse_design [block_section $path design] $path]
            check_equal [llength [dict get $design rows]] $rows "rows"
            foreach row [dict get $design rows] {
                check_equal [dict values [dict remove $row name site]] [list $sites 480 $height] \
                    "sites, step and height of [dict get $row name]"
            }
            check_equal [format %.6f [dict get $design core_area_um2]] [format %.6f [expr $hand]] "core area"
        }} $block $rows $sites $height $hand]
}

test "block report: the cohard die area is 57.42 um x 30.71 um" {
    set path [block_fixture cohard_typ.sta.txt]
    set design [cohard::block::parse_design [block_section $path design] $path]
    check_equal [format %.6f [dict get $design die_area_um2]] [format %.6f [expr {57.42 * 30.71}]] "die area"
}

# Hand calculation of the logic area: (3 x 24.96 + 2 x 7.68 + 3 x 2.4 + 2 x 10.08) um x 5.46 um
test "block report: the cohard cells are 10 logic cells of 642.096 um2, 11 taps and 184 fillers" {
    set path [block_fixture cohard_typ.sta.txt]
    set design [cohard::block::parse_design [block_section $path design] $path]
    set counts [cohard::block::count_cells [dict get $design masters] 1000 cohard_tap_1 cohard_fill_1 $path]
    check_equal [format %.6f [dict get $counts logic_area_um2]] \
        [format %.6f [expr {(3 * 24.96 + 2 * 7.68 + 3 * 2.4 + 2 * 10.08) * 5.46}]] "logic area"
    check_equal [dict remove $counts logic_area_um2] {logic_cells 10 tap_cells 11 filler_cells 184} counts
}

test "block report: a tap cell that is not named as a tap fails rather than count as logic" {
    set path [block_fixture cohard_typ.sta.txt]
    set design [cohard::block::parse_design [block_section $path design] $path]
    check_error {cohard::block::count_cells [dict get $design masters] 1000 {} cohard_fill_1 $path} \
        [list "$path: master cohard_tap_1 of type CORE_WELLTAP is neither a logic cell nor a known tap or filler"]
}

test "block report: the kit cells are 21 logic cells, no taps and 20 fillers and decaps" {
    set path [block_fixture kit_typ.sta.txt]
    set design [cohard::block::parse_design [block_section $path design] $path]
    set counts [cohard::block::count_cells [dict get $design masters] 1000 {} {sg13g2_fill_* sg13g2_decap_*} $path]
    check_equal [dict remove $counts logic_area_um2] {logic_cells 21 tap_cells 0 filler_cells 20} counts
}

foreach {name reason} {
    design_garbled_row.txt {:7: cannot read the row line}
    design_no_core.txt {: the design section has no core line}
    design_empty_core.txt {: the core area 2400 5460 2400 27300 is empty}
} {
    test "block report: design $name fails" [list apply {{path reason} {
        check_error {cohard::block::parse_design [block_section $path design] $path} [list $path$reason]
    }} [block_case $name] $reason]
}

foreach {name reason} {
    design_no_liberty.txt "logic cell cohard_inv_1 has no Liberty cell"
    design_unknown_master.txt "master cohard_antenna_1 of type CORE_ANTENNACELL is neither a logic cell nor a known tap or filler"
} {
    test "block report: design $name fails" [list apply {{path reason} {
        set design [cohard::block::parse_design [block_section $path design] $path]
        check_error {cohard::block::count_cells [dict get $design masters] 1000 cohard_tap_1 cohard_fill_1 $path} \
            [list "$path: $reason"]
    }} [block_case $name] $reason]
}

# Clock, units and annotation

test "block report: the clock is vclk at 2 ns" {
    set path [block_fixture cohard_typ.sta.txt]
    check_equal [cohard::block::parse_clock [block_section $path clock] $path] {vclk 2.0000} clock
}

foreach {name reason} {
    clock_two.txt {: the block has 2 clocks, expected one}
    clock_none.txt {: the block has 0 clocks, expected one}
    clock_garbled.txt {:2: cannot read the clock line 'clock vclk 2.O000'}
} {
    test "block report: clock $name fails" [list apply {{path reason} {
        check_error {cohard::block::parse_clock [block_section $path clock] $path} [list $path$reason]
    }} [block_case $name] $reason]
}

test "block report: the real units and annotation pass" {
    foreach block {cohard kit} {
        set path [block_fixture ${block}_typ.sta.txt]
        cohard::block::check_units [block_section $path units] $path
        cohard::block::check_annotation [block_section $path annotation] $path
    }
}

foreach {name section reason} {
    units_ps.txt units "the STA time unit is 1ps, expected 1ns"
    units_no_time.txt units "the units section holds 0 time lines, expected one"
    annotation_unannotated.txt annotation "3 drivers are unannotated by the SPEF"
    annotation_short.txt annotation "the annotation section holds 0 lines of partially unannotated drivers"
} {
    test "block report: $section $name fails" [list apply {{path section reason} {
        check_error {cohard::block::check_$section [block_section $path $section] $path} [list "$path: $reason"]
    }} [block_case $name] $section $reason]
}

# Worst path

test "block report: the cohard worst path runs from a\[0\] rise to s\[3\] rise in 0.8588 ns" {
    set path [block_fixture cohard_typ.sta.txt]
    set figures [cohard::block::parse_path [block_section $path path] $path]
    check_equal [dict get $figures delay_ns] 0.8588 delay
    check_equal [dict get $figures slack_ns] 1.1412 slack
    check_equal [join [lmap key {path_from from_edge path_to to_edge} {dict get $figures $key}]] \
        "a\[0\] rise s\[3\] rise" "ends"
    check_equal [join [dict get $figures path_pins]] {a[0]:rise bit0/A:rise bit0/CO:rise bit1/CI:rise bit1/CO:rise\
        bit2/CI:rise bit2/CO:rise sum3/B:rise sum3/Y:rise s[3]:rise} pins
    check_equal [dict get $figures path_arrivals_ns] \
        {0.0000 0.0005 0.4389 0.4396 0.5638 0.5661 0.6989 0.7006 0.8577 0.8588} arrivals
}

test "block report: the kit worst path runs from ci fall to s\[3\] rise through inverting stages" {
    set path [block_fixture kit_typ.sta.txt]
    set figures [cohard::block::parse_path [block_section $path path] $path]
    check_equal [join [lmap key {delay_ns slack_ns path_from from_edge path_to to_edge} {dict get $figures $key}]] \
        "0.5428 1.4572 ci fall s\[3\] rise" "path"
    check_equal [lrange [dict get $figures path_pins] 1 2] {_19_/A2:fall _19_/Y:rise} "first stage"
}

test "block report: a path past the 2 ns clock gives its negative slack" {
    set path [block_case path_violated.txt]
    set figures [cohard::block::parse_path [block_section $path path] $path]
    check_equal [list [dict get $figures delay_ns] [dict get $figures slack_ns]] {2.3588 -0.3588} "delay and slack"
}

test "block report: a garbled arrival time fails with its line" {
    set path [block_case path_garbled.txt]
    set line [line_of $path 0.43a9]
    check_error {cohard::block::parse_path [block_section $path path] $path} \
        [list "$path:$line: cannot read the path line" "0.43a9 ^ bit0/CO"]
}

foreach {name reason} {
    path_none.txt "STA found no constrained path"
    path_input_delay.txt "the input external delay is 0.1000 ns, so the arrival time is not the path delay"
    path_slack.txt "slack 1.2412 ns is not the required time 2.0000 ns less the arrival 0.8588 ns"
    path_two_starts.txt "the path section holds 2 Startpoint lines, expected one"
    path_endpoint.txt "the path runs from a\[0\] to s\[3\], but its Startpoint is a\[0\] and its Endpoint co"
} {
    test "block report: path $name fails" [list apply {{path reason} {
        check_error {cohard::block::parse_path [block_section $path path] $path} [list "$path: $reason"]
    }} [block_case $name] $reason]
}

# Limits

test "block report: cohard has no fanout limit, so its fanout is unchecked rather than 0" {
    set path [block_fixture cohard_typ.sta.txt]
    set limits [cohard::block::parse_limits [block_section $path limits] $path]
    check_equal [dict get $limits fanout] {limit none violations unchecked} fanout
    check_equal [lmap key {limit violations pin} {dict get $limits slew $key}] {2.5074 0 sum3/Y} slew
    check_equal [lmap key {limit violations pin} {dict get $limits capacitance $key}] {0.3000 0 bit1/S} capacitance
}

test "block report: the kit has a fanout limit of 8 and no violation" {
    set path [block_fixture kit_typ.sta.txt]
    set limits [cohard::block::parse_limits [block_section $path limits] $path]
    check_equal [lmap key {limit violations pin} {dict get $limits fanout $key}] {8 0 _18_/Y} fanout
}

test "block report: violated slew and fanout limits give STA's counts" {
    set path [block_case limits_violated.txt]
    set limits [cohard::block::parse_limits [block_section $path limits] $path]
    check_equal [lmap check {slew capacitance fanout} {dict get $limits $check violations}] {2 0 1} counts
    check_equal [dict get $limits slew slack] -0.0733 "slew slack"
}

foreach {name reason} {
    limits_count_mismatch.txt ": the max slew table says VIOLATED at sum3/Y, but STA counts 0 violations"
    limits_garbled_counts.txt ": cannot read the line 'violations slew 2 capacitance 0 fanout 1 extra'"
    limits_no_counts.txt ": the limits section holds 0 violations lines, expected one"
    limits_garbled_row.txt ":12: cannot read the max capacitance row"
    limits_untabled_count.txt ": 3 max fanout violations, but no table of max fanout"
} {
    test "block report: limits $name fails" [list apply {{path reason} {
        check_error {cohard::block::parse_limits [block_section $path limits] $path} [list $path$reason]
    }} [block_case $name] $reason]
}

# Power

test "block report: the cohard power at 0.25 transitions per ns is 254.4412 uW" {
    set path [block_fixture cohard_typ.sta.txt]
    set power [cohard::block::parse_power [block_section $path power] $path 2.5e8 0.5]
    check_equal $power {power_internal_w 1.461504e-04 power_switching_w 1.082865e-04\
        power_leakage_w 4.365538e-09 power_total_w 2.544412e-04} power
}

test "block report: the kit total counts its decaps' leakage from the clock group" {
    set path [block_fixture kit_typ.sta.txt]
    set power [cohard::block::parse_power [block_section $path power] $path 2.5e8 0.5]
    check_equal [dict get $power power_leakage_w] 8.386092e-09 leakage
    check_equal [dict get $power power_total_w] 1.587415e-04 total
}

test "block report: power read with an activity of 1 per 2 ns expected fails" {
    set path [block_fixture cohard_typ.sta.txt]
    check_error {cohard::block::parse_power [block_section $path power] $path 5e8 0.5} \
        [list "$path: input ci toggles 2.50000e+08 per s with duty 0.500 (input), expected 5e8 per s"]
}

foreach {name reason} {
    power_activity.txt ": input b\[2\] toggles 5.00000e+08 per s"
    power_origin.txt ": input ci toggles 2.50000e+08 per s with duty 0.500 (global)"
    power_sum.txt ": internal, switching and leakage power do not add up to the total 2.644412e-04 W"
    power_garbled.txt ": cannot read the power row 'Total"
    power_no_total.txt ": the power section holds 0 Total rows, expected one"
    power_no_activity.txt ": the power section lists no input activity"
} {
    test "block report: power $name fails" [list apply {{path reason} {
        check_error {cohard::block::parse_power [block_section $path power] $path 2.5e8 0.5} [list $path$reason]
    }} [block_case $name] $reason]
}

# Pin access

test "block report: the cohard global-route log has 0 of 35 pins without access" {
    check_equal [cohard::block::pin_access [file join $root tests fixtures block_check grt_pin_access.txt]] {pin_no_access 0 pin_count 35} "pin access"
}

# The reader is the block check's, whose own tests hold the garbled logs
test "block report: a log with one pin short of access fails" {
    check_error {cohard::block::pin_access [file join $cases block_check one_pin_no_access.txt]} \
        {"1 of 35 cell pins have no access point"}
}

test "block report: a missing global-route log fails naming it" {
    set path [block_case no_such_grt.txt]
    check_error {cohard::block::pin_access $path} [list "global-route log $path is missing"]
}

# Figures files

test "block report: the cohard typical figures hold every name the SPICE check reads" {
    set path [block_fixture cohard_typ.sta.txt]
    set figures [cohard::block::figures [read_text $path] $path cohard typ_1p20V_25C]
    foreach name {delay_ns slack_ns path_from from_edge path_to to_edge power_total_w power_internal_w
            power_switching_w power_leakage_w core_area_um2 logic_cells slew_violations cap_violations
            fanout_violations path_pins path_arrivals_ns} {
        if {![dict exists $figures $name]} {
            error "no figure $name"
        }
    }
    check_equal [dict get $figures core_area_um2] 1153.1520 "core area"
    check_equal [dict get $figures fanout_violations] unchecked "fanout violations"

    # Hand calculation of the utilization: 3 x 136.28 + 55.04 x 2 + 41.93 x 2 + 13.10 x 3 = 642.10 um2 of 1153.15 um2
    check_equal [dict get $figures utilization_pct] 55.7 "utilization"
}

test "block report: a figures file holds one name and value a line" {
    set path [block_fixture cohard_typ.sta.txt]
    set figures [cohard::block::figures [read_text $path] $path cohard typ_1p20V_25C]
    set file [file join $scratch block_figures cohard_typ_1p20V_25C.figures]
    cohard::block::write_figures $file $figures
    set lines [split [string trim [read_text $file]] \n]
    check_equal [llength $lines] [dict size $figures] "lines"
    check_equal [lsearch -inline $lines "path_pins *"] "path_pins a\[0\]:rise bit0/A:rise bit0/CO:rise\
        bit1/CI:rise bit1/CO:rise bit2/CI:rise bit2/CO:rise sum3/B:rise sum3/Y:rise s\[3\]:rise" "path_pins line"
    check_equal [lsearch -inline $lines "delay_ns *"] "delay_ns 0.8588" "delay_ns line"
    if {[file exists $file.tmp]} {
        error "the temporary file is left behind"
    }
}

test "block report: a figure without a value is not written" {
    set file [file join $scratch block_figures blank.figures]
    check_error {cohard::block::write_figures $file {delay_ns 0.8588 slack_ns {}}} \
        [list "figure slack_ns of $file has no value"]
    if {[file exists $file]} {
        error "$file was written"
    }
}

test "block report: a ratio over 0 or a word is n/a" {
    check_equal [cohard::block::ratio 1153.1520 364.6944] 3.16 "area ratio"
    check_equal [cohard::block::ratio 11 0] n/a "over 0"
    check_equal [cohard::block::ratio unchecked 0] n/a "word"
}

# Whole runs on a stand-in tree, with a stand-in openroad that prints the fixtures

setup "build a stand-in tree of flow results" {
    set tree [file join $scratch block_tree]
    foreach block {cohard kit} {
        set results [file join $tree build block $block results ihp-sg13g2 adder4 base]
        set logs [file join $tree build block $block logs ihp-sg13g2 adder4 base]
        file mkdir $results $logs
        foreach name {6_final.odb 6_final.spef 6_final.sdc} {
            close [open [file join $results $name] w]
        }
        file copy -force [file join $root tests fixtures block_check grt_pin_access.txt] [file join $logs 5_1_grt.log]
    }
    set flow_lib [file join $tree flow platforms ihp-sg13g2 lib]
    set pdk_lib [file join $tree pdk ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    file mkdir [file join $tree lib] $flow_lib $pdk_lib
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        close [open [file join $tree lib cohard_$corner.lib] w]
        foreach {folder revision} [list $flow_lib 0.1.3 $pdk_lib [expr {$corner eq "typ_1p20V_25C" ? "0.1.3" : "0.1.4"}]] {
            set channel [open [file join $folder sg13g2_stdcell_$corner.lib] w]
            puts $channel "  revision : \"\$Revision: $revision \$\";"
            close $channel
        }
    }
    set block_options [list -root $tree -figures [file join $tree figures] \
        -openroad "$tclsh [block_case fake_openroad.tcl]" -flow-home [file join $tree flow] \
        -pdk-root [file join $tree pdk]]
}

proc block_run {out} {
    return [run_script $::block_script {*}$::block_options $out]
}

test "block report: a whole run writes the report and four figures files" {
    set out [file join $tree report block.md]
    lassign [block_run $out] status output
    check_equal $status 0 "exit status, output '$output'"
    set text [read_text $out]
    foreach line {
        "# adder4 block"
        "| Core area (um²) | 1153.1520 | 364.6944 | 3.16 |"
        "| Max fanout violations at typ_1p20V_25C | no limit | 0 | n/a |"
        "| Total power at typ_1p20V_25C (uW) | 254.441 | 158.742 | 1.60 |"
        "that is 0.25 transitions per ns"
        "typ_1p20V_25C is identical to the kit's own copy"
        "slow_1p08V_125C (revision 0.1.3) differs from the kit's own copy"
        "with OpenROAD stand-in"
    } {
        if {[string first $line $text] < 0} {
            error "the report lacks '$line'"
        }
    }
    foreach block {cohard kit} {
        foreach corner {typ_1p20V_25C slow_1p08V_125C} {
            if {![file isfile [file join $tree figures ${block}_$corner.figures]]} {
                error "no figures file for $block at $corner"
            }
        }
    }
    if {[string first "block_report: cohard typ_1p20V_25C, delay 0.8588 ns" $output] < 0} {
        error "the run reported no progress: $output"
    }
}

test "block report: the slow figures file has no power" {
    set text [read_text [file join $tree figures cohard_slow_1p08V_125C.figures]]
    if {[string first power_ $text] >= 0 || [string first "delay_ns 0.8588" $text] < 0} {
        error "slow figures:\n$text"
    }
}

# Remove one input, run, and put it back
proc block_run_without {path out} {
    file rename $path $path.away
    try {
        return [block_run $out]
    } finally {
        file rename $path.away $path
    }
}

foreach {what relative} {
    "the kit SPEF" {build block kit results ihp-sg13g2 adder4 base 6_final.spef}
    "the cohard slow Liberty" {lib cohard_slow_1p08V_125C.lib}
    "the kit global-route log" {build block kit logs ihp-sg13g2 adder4 base 5_1_grt.log}
    "the kit's own slow Liberty" {pdk ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_slow_1p08V_125C.lib}
} {
    test "block report: a run without $what fails naming it and writes no report" [list apply {{relative} {
        set path [file join $::tree {*}$relative]
        set out [file join $::tree report missing.md]
        lassign [block_run_without $path $out] status output
        check_equal $status 1 "exit status"
        if {[string first $path $output] < 0 || [string first "is missing" $output] < 0} {
            error "output '$output' does not name $path"
        }
        if {[file exists $out]} {
            error "a report was written"
        }
    }} $relative]
}

test "block report: a failing OpenROAD run stops the report" {
    set env(FAKE_OPENROAD_FAIL) 1
    try {
        lassign [block_run [file join $tree report failed.md]] status output
    } finally {
        unset env(FAKE_OPENROAD_FAIL)
    }
    check_equal $status 1 "exit status"
    foreach part {"OpenROAD failed on the cohard block at typ_1p20V_25C" "cannot read file"} {
        if {[string first $part $output] < 0} {
            error "output '$output' lacks '$part'"
        }
    }
}

test "block report: a run without openroad on the PATH fails" {
    lassign [run_script $block_script {*}[lreplace $block_options 5 5 no_such_openroad] \
        [file join $tree report none.md]] status output
    check_equal $status 1 "exit status"
    if {[string first "no_such_openroad is not on the PATH" $output] < 0} {
        error "output '$output' does not name the missing tool"
    }
}
