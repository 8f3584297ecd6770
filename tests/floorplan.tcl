# Floorplan checker tests

setup "find Magic, the kit's magicrc, the checker's Python and the limits" {
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set, so check/floorplan.py cannot run"
    }
    set floorplan_python $env(PYTHON_EXE)
    need_tool magic
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file readable $magicrc]} {
        error "the kit has no $magicrc"
    }
    set floorplan_cases [file join $cases floorplan]
    set floorplan_scratch [file join $scratch floorplan]
    file mkdir $floorplan_scratch
    set floorplan_runs 0

    # Write the limits as the Makefile will
    lassign [run_script [file join $root layout rules.tcl]] status output
    if {$status != 0} {
        error "layout/rules.tcl failed: $output"
    }
    set floorplan_limits [file join $floorplan_scratch limits]
    set channel [open $floorplan_limits w]
    puts $channel $output
    close $channel
}

# Build one ringed cell in its own scratch folder as the Makefile does; returns the GDS
proc floorplan_build {description {layout_folder ""}} {
    global root floorplan_scratch magicrc
    set source generator
    if {$layout_folder eq ""} {
        set layout_folder [file join $root layout]
    } else {
        set source [file tail [file dirname $layout_folder]]
    }
    set name [file rootname [file tail $description]]
    set folder [file join $floorplan_scratch build $source $name]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    set failed [catch {
        exec env COHARD_DESCRIPTION=$description COHARD_VARIANT=ringed COHARD_OUT=[file join $folder out] \
            magic -dnull -noconsole -rcfile $magicrc [file join $layout_folder generate.tcl] \
            < /dev/null >& magic.log
    }]
    cd $here
    set gds [file join $folder out gds $name.gds]
    if {$failed || ![file exists $gds]} {
        set log [split [string trim [read_text [file join $folder magic.log]]] \n]
        error "Magic did not build $name: [join [lrange $log end-2 end] { / }]"
    }
    return $gds
}

# Copy layout/ and rules/ to scratch and patch the copy; returns the copy's layout folder
proc floorplan_patched {patch} {
    global root floorplan_scratch
    set copy [file join $floorplan_scratch patched [file rootname [file tail $patch]]]
    file delete -force $copy
    file mkdir $copy
    foreach folder {layout rules} {
        file copy [file join $root $folder] $copy
    }
    if {[catch {exec patch -p1 --batch --forward --no-backup-if-mismatch -d $copy -i $patch 2>@1} output]} {
        error "[file tail $patch] does not apply to a copy of layout/: $output"
    }
    return [file join $copy layout]
}

# Run the checker in a folder; returns {exit_status output}
proc floorplan_run {folder args} {
    global root floorplan_python
    return [run_in $folder $floorplan_python [file join $root check floorplan.py] {*}$args]
}

# Check one cell from explicit paths; returns {exit_status output report_text}
proc floorplan_check {gds description {limits ""}} {
    global floorplan_scratch floorplan_limits floorplan_runs
    if {$limits eq ""} {
        set limits $floorplan_limits
    }
    set report [file join $floorplan_scratch report-[incr floorplan_runs].md]
    lassign [floorplan_run $floorplan_scratch --limits $limits --report $report \
        --gds $gds --description $description] status output
    set text [expr {[file exists $report] ? [read_text $report] : ""}]
    return [list $status $output $text]
}

# Return the section of one cell in a report
proc floorplan_section {text cell} {
    if {![regexp "(?s)\n## $cell\n(.*?)(?=\n## |\$)" $text -> body]} {
        error "the report has no section for $cell"
    }
    return $body
}

# Return the declared, read, least BS, greatest BS and drain spacing of one band
proc floorplan_band {section band} {
    set title [dict get {n NMOS p PMOS} $band]
    foreach line [split $section \n] {
        if {[string match "| $title |*" $line]} {
            return [lmap cell [lrange [split [string trim $line |] |] 1 end] {string trim $cell}]
        }
    }
    error "the report has no $title row"
}

# Return the least width and closure of one ring
proc floorplan_ring {section name} {
    if {![regexp -line "^\\| $name \\| (\\d+) nm at \[^|\]* \\| (yes|no) \\|$" $section -> width closed]} {
        error "the report has no $name ring row"
    }
    return [list $width $closed]
}

# Return the verdicts of invariants 1 to 5
proc floorplan_verdicts {section} {
    set verdicts {}
    foreach number {1 2 3 4 5} {
        if {![regexp -line "^\\| $number \[^|\]* \\| (pass|fail) \\|" $section -> verdict]} {
            error "the report has no verdict for invariant $number"
        }
        lappend verdicts $verdict
    }
    return $verdicts
}

# Check the exit status, then return the cell's section of the report
proc floorplan_expect {result cell status} {
    lassign $result actual output text
    if {$actual != $status} {
        error "exit status $actual, expected $status; output: $output"
    }
    return [floorplan_section $text $cell]
}

# Expect an input error, with status 2, a one-line message holding every substring and no report
proc floorplan_refuses {result substrings} {
    lassign $result status output text
    check_equal $status 2 "exit status"
    foreach substring $substrings {
        if {[string first $substring $output] < 0} {
            error "output '$output' lacks '$substring'"
        }
    }
    if {[llength [split [string trim $output] \n]] != 1} {
        error "the message is not one line: $output"
    }
    if {$text ne ""} {
        error "a report was written"
    }
}

# Library cells

setup "build cohard_inv_1, cohard_tap_1 and cohard_fill_1 in scratch" {
    set floorplan_tree [file join $floorplan_scratch tree]
    file mkdir [file join $floorplan_tree build gds]
    foreach cell {cohard_inv_1 cohard_tap_1 cohard_fill_1} {
        puts "floorplan: building $cell"
        set gds [floorplan_build [file join $root cells $cell $cell.tcl]]
        file copy -force $gds [file join $floorplan_tree build gds]
        file mkdir [file join $floorplan_tree cells $cell]
        file copy -force [file join $root cells $cell $cell.tcl] [file join $floorplan_tree cells $cell]
    }

    # Check them by name, as the Makefile will
    set library_report [file join $floorplan_scratch library.md]
    lassign [floorplan_run $floorplan_tree --limits $floorplan_limits --report $library_report \
        cohard_inv_1 cohard_tap_1 cohard_fill_1] library_status library_output
    set library_text [expr {[file exists $library_report] ? [read_text $library_report] : ""}]
}

test "floorplan: cohard_inv_1, cohard_tap_1 and cohard_fill_1 pass every invariant by name" {
    check_equal $library_status 0 "exit status ($library_output)"
    foreach cell {cohard_inv_1 cohard_tap_1 cohard_fill_1} {
        if {![regexp -line "^floorplan: $cell pass$" $library_output]} {
            error "no progress line 'floorplan: $cell pass' in '$library_output'"
        }
        check_equal [floorplan_verdicts [floorplan_section $library_text $cell]] \
            {pass pass pass pass pass} "$cell verdicts"
    }
}

test "floorplan: the report says which script and command wrote it" {
    set lines [split $library_text \n]
    check_equal [lindex $lines 0] "# Floorplan check" "title"
    if {[string first "written by check/floorplan.py" [lindex $lines 2]] < 0} {
        error "line 3 '[lindex $lines 2]' does not name check/floorplan.py"
    }
    if {[string first "cohard_inv_1 cohard_tap_1 cohard_fill_1" [lindex $lines 4]] < 0} {
        error "line 5 '[lindex $lines 4]' does not give the command"
    }
}

test "floorplan: cohard_inv_1 reads back both strings with BS 210 nm and rings of 360 and 420 nm" {
    set section [floorplan_section $library_text cohard_inv_1]
    check_equal [floorplan_band $section n] [list \
        "B:VSS S:VSS G:A D:Y G:A S:VSS B:VSS" "B:VSS S:VSS G:A D:Y G:A S:VSS B:VSS" \
        "210 nm (S 1 to B 0)" "210 nm (S 1 to B 0)" "Y: one drain"] "NMOS row"
    check_equal [floorplan_band $section p] [list \
        "B:VDD S:VDD G:A D:Y G:A S:VDD B:VDD" "B:VDD S:VDD G:A D:Y G:A S:VDD B:VDD" \
        "210 nm (S 1 to B 0)" "210 nm (S 1 to B 0)" "Y: one drain"] "PMOS row"
    check_equal [floorplan_ring $section ptap] {360 yes} "ptap ring"
    check_equal [floorplan_ring $section ntap] {420 yes} "ntap ring"
}

test "floorplan: cohard_tap_1 reads one B per band, cohard_fill_1 none, both in solid closed rings" {
    set tap [floorplan_section $library_text cohard_tap_1]
    check_equal [lrange [floorplan_band $tap n] 0 1] {B:VSS B:VSS} "tap NMOS strings"
    check_equal [lrange [floorplan_band $tap p] 0 1] {B:VDD B:VDD} "tap PMOS strings"
    set fill [floorplan_section $library_text cohard_fill_1]
    check_equal [lrange [floorplan_band $fill n] 0 1] {{no strip} nothing} "fill NMOS strings"
    foreach section [list $tap $fill] {
        check_equal [lindex [floorplan_ring $section ptap] 1] yes "ptap closed"
        check_equal [lindex [floorplan_ring $section ntap] 1] yes "ntap closed"
    }
}

# Hand values

# From B 300, Act.b 210, S or D beside one gate 340, between two gates 380, G 130
# and the first tap from x 30: B0 30..330, S1 540..880, S5 1520..1900,
# D7 2030..2410, D9 2540..2920, S11 3050..3390, B12 3600..3900.
# S5 lies 1520 - 330 = 1190 nm from B0 and 3600 - 1900 = 1700 nm from B12.
test "floorplan: spacing_left gives the hand values, 1190 nm from S 5 to the left tap, Z drains 130 nm" {
    set description [file join $floorplan_cases spacing_left spacing_left.tcl]
    set section [floorplan_expect [floorplan_check [floorplan_build $description] $description] \
        spacing_left 1]
    check_equal [lrange [floorplan_band $section n] 2 4] \
        {{210 nm (S 1 to B 0)} {1190 nm (S 5 to B 0)} {Y: one drain; Z: 130 nm (D 7 and D 9)}} \
        "NMOS figures"
    check_equal [lrange [floorplan_band $section p] 2 4] \
        {{210 nm (S 1 to B 0)} {210 nm (S 1 to B 0)} {Y: one drain}} "PMOS figures"
    check_equal [floorplan_verdicts $section] {fail pass pass pass fail} verdicts
}

# The same strip mirrored: S7 2030..2410 lies 1700 nm from B0 and 1190 nm from B12
test "floorplan: spacing_right gives the mirrored hand values, 1190 nm from S 7 to the right tap" {
    set description [file join $floorplan_cases spacing_right spacing_right.tcl]
    set section [floorplan_expect [floorplan_check [floorplan_build $description] $description] \
        spacing_right 1]
    check_equal [lrange [floorplan_band $section n] 2 4] \
        {{210 nm (S 1 to B 0)} {1190 nm (S 7 to B 12)} {Z: 130 nm (D 3 and D 5); Y: one drain}} \
        "NMOS figures"
    check_equal [floorplan_band $section p] {{no strip} nothing {no source} {no source} none} "PMOS row"
    check_equal [floorplan_verdicts $section] {fail pass pass pass fail} verdicts
}

# Drain spacing

# Place the Y drains D3 and D7 a drain of n and two gates (130 nm each) apart
foreach {spacing status verdict} {720 0 pass 715 1 fail} {
    test "floorplan: same-node drains $spacing nm apart $verdict invariant 5" \
        [list apply {{spacing status verdict} {
            set name drain_$spacing
            set description [file join $::floorplan_cases $name $name.tcl]
            set section [floorplan_expect [floorplan_check [floorplan_build $description] $description] \
                $name $status]
            check_equal [lindex [floorplan_band $section n] 4] "Y: $spacing nm (D 3 and D 7); n: one drain" \
                "drain spacing"
            check_equal [floorplan_verdicts $section] [list pass pass pass pass $verdict] verdicts
        }} $spacing $status $verdict]
}

# Rings without strips

test "floorplan: fill_wide, with no strips, has closed rings of 360 and 420 nm" {
    set description [file join $floorplan_cases fill_wide fill_wide.tcl]
    set section [floorplan_expect [floorplan_check [floorplan_build $description] $description] fill_wide 0]
    check_equal [floorplan_ring $section ptap] {360 yes} "ptap ring"
    check_equal [floorplan_ring $section ntap] {420 yes} "ntap ring"
    check_equal [lrange [floorplan_band $section p] 0 1] {{no strip} nothing} "PMOS strings"
}

# Inputs

setup "pick the inputs of the error cases" {
    set inverter_gds [file join $floorplan_tree build gds cohard_inv_1.gds]
    set inverter [file join $root cells cohard_inv_1 cohard_inv_1.tcl]
}

test "floorplan: a missing GDS stops the checker naming it" {
    set gds [file join $floorplan_scratch no_such.gds]
    floorplan_refuses [floorplan_check $gds $inverter] [list $gds "GDS is missing"]
}

test "floorplan: a GDS that holds only a Metal1 box stops the checker naming Activ" {
    set gds [file join $floorplan_scratch metal1_only.gds]
    exec $floorplan_python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("cohard_inv_1")
cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 2400, 5460))
layout.write(sys.argv[1])
} $gds
    floorplan_refuses [floorplan_check $gds $inverter] [list $gds "no Activ shapes on layer 1/0"]
}

test "floorplan: a missing description stops the checker naming it" {
    set description [file join $floorplan_scratch no_such.tcl]
    floorplan_refuses [floorplan_check $inverter_gds $description] [list $description "description is missing"]
}

test "floorplan: a strip line without braces stops the checker at its line" {
    set description [file join $floorplan_cases bad_strip bad_strip.tcl]
    floorplan_refuses [floorplan_check $inverter_gds $description] \
        [list "$description:[line_of $description {strip n}]:" "expected 'strip n|p {TOKENS}'"]
}

test "floorplan: a description without strips, for a GDS with gates, stops the checker" {
    set description [file join $root cells cohard_fill_1 cohard_fill_1.tcl]
    floorplan_refuses [floorplan_check $inverter_gds $description] \
        [list $description "no parseable strip for the n band"]
}

test "floorplan: a garbled limits line stops the checker at its line" {
    set limits [file join $floorplan_cases limits_garbled.txt]
    floorplan_refuses [floorplan_check $inverter_gds $inverter $limits] \
        [list "$limits:2:" "expected 'name value' in integer nm"]
}

test "floorplan: a limits file without drain_space_min stops the checker naming it" {
    set limits [file join $floorplan_cases limits_no_drain_space.txt]
    floorplan_refuses [floorplan_check $inverter_gds $inverter $limits] \
        [list $limits "limit drain_space_min is missing"]
}

# Patched generator

test "floorplan: with every ptap cut moved onto the rail, cohard_inv_1 fails invariants 1 and 4" {
    set layout_folder [floorplan_patched [file join $floorplan_cases ptap_cuts_on_rail.patch]]
    set description [file join $root cells cohard_inv_1 cohard_inv_1.tcl]
    set section [floorplan_expect [floorplan_check [floorplan_build $description $layout_folder] $description] \
        cohard_inv_1 1]
    check_equal [lindex [floorplan_band $section n] 1] "S:VSS G:A D:Y G:A S:VSS" "NMOS read back"
    check_equal [lindex [floorplan_band $section p] 1] "B:VDD S:VDD G:A D:Y G:A S:VDD B:VDD" "PMOS read back"
    check_equal [floorplan_verdicts $section] {fail pass pass fail pass} verdicts
}

# Return the findings of one invariant, empty when it passes
proc floorplan_findings {section number} {
    if {![regexp -line "^\\| $number \[^|\]* \\| (?:pass|fail) \\| (.*) \\|$" $section -> findings]} {
        error "the report has no findings for invariant $number"
    }
    return $findings
}

# Reduce a read-back string to its token kinds
proc floorplan_kinds {text} {
    regsub { \(.*\)$} $text {} text
    regsub -all {:[^ ]+} $text {} text
    return $text
}

# Build cohard_inv_1 from a copy of layout/ with one case patch; returns the cell's section
proc floorplan_inverter {patch status} {
    global root floorplan_cases
    set layout_folder [floorplan_patched [file join $floorplan_cases $patch]]
    set description [file join $root cells cohard_inv_1 cohard_inv_1.tcl]
    return [floorplan_expect [floorplan_check [floorplan_build $description $layout_folder] $description] \
        cohard_inv_1 $status]
}

# BS limit

# The unpatched cell puts every source exactly 210 nm from its tap, and each
# patch moves the left tap of one band 5 nm away from its source
foreach {band other title} {n p {an NMOS} p n {a PMOS}} {
    test "floorplan: $title source exactly 210 nm from its tap passes invariant 1" [list apply {{band} {
        set section [floorplan_section $::library_text cohard_inv_1]
        check_equal [lrange [floorplan_band $section $band] 2 3] {{210 nm (S 1 to B 0)} {210 nm (S 1 to B 0)}} \
            "least and greatest BS"
        check_equal [lindex [floorplan_verdicts $section] 0] pass "invariant 1"
    }} $band]

    test "floorplan: $title source 215 nm from its tap fails invariant 1 with BS 215 nm" \
        [list apply {{band other} {
            set section [floorplan_inverter bs_215_$band.patch 1]
            check_equal [lrange [floorplan_band $section $band] 2 3] {{210 nm (S 5 to B 6)} {215 nm (S 1 to B 0)}} \
                "least and greatest BS in the patched band"
            check_equal [lrange [floorplan_band $section $other] 2 3] {{210 nm (S 1 to B 0)} {210 nm (S 1 to B 0)}} \
                "least and greatest BS in the other band"
            check_equal [floorplan_findings $section 1] \
                "$band band: S 1 lies 215 nm from B 0, over bs_max_$band 210 nm" findings
            check_equal [floorplan_verdicts $section] {fail pass pass pass pass} verdicts
        }} $band $other]
}

# Least BS per band

# A tap 5 nm closer to its source gives 205 nm, under Act.b, so the kit's DRC
# would refuse the cell, but the checker must still measure it. The report
# gives the least BS of each band and none over the cell, so both rows are
# checked with the smaller figure in either band.
foreach {band other title} {n p NMOS p n PMOS} {
    test "floorplan: with the $title tap 5 nm closer, its row gives least BS 205 nm and the other row 210 nm" \
        [list apply {{band other} {
            set section [floorplan_inverter bs_205_$band.patch 0]
            check_equal [lrange [floorplan_band $section $band] 2 3] {{205 nm (S 1 to B 0)} {210 nm (S 5 to B 6)}} \
                "least and greatest BS in the patched band"
            check_equal [lrange [floorplan_band $section $other] 2 3] {{210 nm (S 1 to B 0)} {210 nm (S 1 to B 0)}} \
                "least and greatest BS in the other band"
            check_equal [floorplan_verdicts $section] {pass pass pass pass pass} verdicts
        }} $band $other]
}

# Ring width and closure

# The patches raise the lower edge of the 360 nm inner ptap band by 60 and 65 nm
foreach {width status verdict verb} {300 0 pass passes 295 1 fail fails} {
    test "floorplan: an inner ptap band $width nm wide $verb invariant 3" [list apply {{width status verdict} {
        set section [floorplan_inverter ring_$width.patch $status]
        check_equal [floorplan_ring $section ptap] [list $width yes] "ptap ring"
        check_equal [floorplan_ring $section ntap] {420 yes} "ntap ring"
        check_equal [floorplan_verdicts $section] [list pass pass $verdict pass pass] verdicts
        set findings [floorplan_findings $section 3]
        if {$verdict eq "pass"} {
            check_equal $findings "" findings
        } elseif {![string match "ptap ring is $width nm wide at x *, y *, under ring_width_min 300 nm" $findings]} {
            error "findings '$findings' do not give the $width nm width"
        }
    }} $width $status $verdict]
}

# Each patch leaves a 160 nm gap from x 400 to 560 nm in one band of one ring
foreach {ring band width place patch} {
    ptap NMOS 360 bottom ring_gap_ptap
    ntap PMOS 420 inner ring_gap_ntap
} {
    test "floorplan: a gap in the $place $ring band fails invariant 3 as an open ring" \
        [list apply {{ring band width patch} {
            set section [floorplan_inverter $patch.patch 1]
            check_equal [floorplan_ring $section $ring] [list $width no] "$ring ring"
            check_equal [lindex [floorplan_ring $section [dict get {ptap ntap ntap ptap} $ring]] 1] yes \
                "the other ring closed"
            check_equal [floorplan_findings $section 3] "$ring ring is open around the $band band" findings
            check_equal [floorplan_verdicts $section] {pass pass fail pass pass} verdicts
        }} $ring $band $width $patch]
}

# Read-back strings

test "floorplan: a PMOS gate left off the A bar fails invariant 4 and the report shows both strings" {
    set section [floorplan_inverter gate_off_bar.patch 1]
    check_equal [lrange [floorplan_band $section p] 0 1] [list \
        "B:VDD S:VDD G:A D:Y G:A S:VDD B:VDD" "B:VDD S:VDD G:A D:Y G:#1 S:VDD B:VDD (#1 unlabelled)"] \
        "PMOS declared and read back"
    check_equal [floorplan_findings $section 4] "p band G 4: declared A, read an unlabelled net" findings
    check_equal [floorplan_verdicts $section] {pass pass pass fail pass} verdicts
}

# The short merges the labels VDD and Y on one net, so the PMOS sources no
# longer read as S
test "floorplan: a PMOS Y drain joined to the VDD rail fails invariant 4 and the report shows both strings" {
    set section [floorplan_inverter drain_on_rail.patch 1]
    set row [floorplan_band $section p]
    check_equal [lindex $row 0] "B:VDD S:VDD G:A D:Y G:A S:VDD B:VDD" "PMOS declared"
    check_equal [floorplan_kinds [lindex $row 1]] "B D G D G D B" "PMOS kinds read back"
    set findings [floorplan_findings $section 4]
    if {[string first "p band: declared 'B S G D G S B', read 'B D G D G D B'" $findings] < 0} {
        error "findings '$findings' do not give both PMOS strings"
    }
    check_equal [lindex [floorplan_verdicts $section] 3] fail "invariant 4"
}

# Planted faults

# Copy the whole project without build/ and plant one fault in the copy; returns the copy
proc floorplan_project {patch} {
    global root floorplan_scratch
    set copy [file join $floorplan_scratch project [file rootname [file tail $patch]]]
    file delete -force $copy
    file mkdir $copy
    foreach entry [glob -nocomplain -directory $root -tails * .*] {
        if {$entry ni {. .. build}} {
            file copy [file join $root $entry] $copy
        }
    }
    if {[catch {exec patch -p1 --batch --forward --no-backup-if-mismatch -d $copy -i $patch 2>@1} output]} {
        error "[file tail $patch] does not apply to a copy of the project: $output"
    }
    return $copy
}

# make views needs every cell's description and schematic, so the fault is
# planted in a whole copy of the project
test "floorplan: source_past_bs builds every view in a copy of the project" {
    puts "floorplan: copying the project and planting source_past_bs"
    set fault_copy [floorplan_project [file join $root tests faults source_past_bs.patch]]
    puts "floorplan: make views in the copy"
    lassign [run_in $fault_copy make views] status output
    if {$status != 0} {
        error "make views exited $status: [join [lrange [split [string trim $output] \n] end-4 end] { / }]"
    }
}

test "floorplan: source_past_bs leaves signoff drc and lvs passing, SIGNOFF PARTIAL" {
    puts "floorplan: signoff drc and lvs in the copy"
    lassign [run_in $fault_copy signoff run signoff/cohard.toml --only drc,lvs] status output
    set last [lindex [split [string trim $output] \n] end]
    if {![string match "SIGNOFF PARTIAL*" $last]} {
        error "last line '$last' (exit status $status); output: $output"
    }
    foreach check {drc lvs} {
        if {![regexp -line "^PASS +$check " $output]} {
            error "no passing $check group; output: $output"
        }
    }
}

test "floorplan: source_past_bs fails invariant 1 in the copy with BS 215 nm for cohard_inv_1" {
    lassign [run_script [file join $fault_copy layout rules.tcl]] status output
    if {$status != 0} {
        error "layout/rules.tcl in the copy failed: $output"
    }
    set limits [file join $floorplan_scratch source_past_bs.limits]
    set channel [open $limits w]
    puts $channel $output
    close $channel
    set report [file join $floorplan_scratch source_past_bs.md]
    lassign [run_in $fault_copy $floorplan_python check/floorplan.py --limits $limits --report $report \
        cohard_inv_1] status output
    check_equal $status 1 "exit status ($output)"
    if {![regexp -line {^floorplan: cohard_inv_1 FAIL \(invariant 1\)$} $output]} {
        error "no line 'floorplan: cohard_inv_1 FAIL (invariant 1)' in '$output'"
    }
    set section [floorplan_section [read_text $report] cohard_inv_1]
    check_equal [lindex [floorplan_band $section n] 3] "215 nm (S 1 to B 0)" "NMOS greatest BS"
    check_equal [floorplan_findings $section 1] "n band: S 1 lies 215 nm from B 0, over bs_max_n 210 nm" findings
    check_equal [floorplan_verdicts $section] {fail pass pass pass pass} verdicts
}

# drop_tap touches only layout/, so a copy of layout/ and rules/ is enough.
# Hand values: S 5 (1520..1860 nm) lies 1190 nm from B 0 (to 330 nm), and the
# source after the missing tap (2580..2920 nm) 1190 nm from the tap after the
# t run (from 4110 nm)
test "floorplan: drop_tap fails invariants 1 and 4 for cohard_xor2_1" {
    set layout_folder [floorplan_patched [file join $root tests faults drop_tap.patch]]
    set description [file join $root cells cohard_xor2_1 cohard_xor2_1.tcl]
    set section [floorplan_expect [floorplan_check [floorplan_build $description $layout_folder] $description] \
        cohard_xor2_1 1]
    check_equal [floorplan_kinds [lindex [floorplan_band $section n] 1]] "B S G D G S S G D G S B S G D G D G D G S B" \
        "NMOS kinds read back"
    check_equal [floorplan_findings $section 1] [join {
        "n band: S 5 lies 1190 nm from B 0, over bs_max_n 210 nm"
        "n band: S 6 lies 1190 nm from B 11, over bs_max_n 210 nm"} "; "] "invariant 1 findings"
    check_equal [floorplan_findings $section 4] \
        "n band: declared 'B S G D G S B S G D G S B S G D G D G D G S B', read 'B S G D G S S G D G S B S G D G D G D G S B'" \
        "invariant 4 findings"
    check_equal [floorplan_verdicts $section] {fail pass pass fail pass} verdicts
}

# The n jumper is the only link between the AOI output and the inverter input
test "floorplan: cohard_ao21_1 without the Via1 of its n jumper fails invariant 4 on n" {
    set layout_folder [floorplan_patched [file join $cases floorplan jumper_without_via.patch]]
    set description [file join $root cells cohard_ao21_1 cohard_ao21_1.tcl]
    set section [floorplan_expect [floorplan_check [floorplan_build $description $layout_folder] $description] \
        cohard_ao21_1 1]
    check_equal [floorplan_verdicts $section] {pass pass pass fail pass} verdicts
    if {[string first "n is read on more than one net" [floorplan_findings $section 4]] < 0} {
        error "invariant 4 does not name n: [floorplan_findings $section 4]"
    }
}

