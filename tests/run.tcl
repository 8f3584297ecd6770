# cohard tests

package require Tcl 8.6
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
foreach file {rules template describe geometry lef} {
    source [file join $root layout $file.tcl]
}
set tclsh [info nameofexecutable]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    cohard-tests-[pid]]
file mkdir $scratch

set test_passes 0
set test_failures 0

# Run one test body at global level; an error is a failure
proc test {title body} {
    global test_passes test_failures
    if {[catch {uplevel #0 $body} message]} {
        incr test_failures
        puts "FAIL $title"
        foreach line [split $message \n] {
            puts "     $line"
        }
    } else {
        incr test_passes
        puts "pass $title"
    }
    flush stdout
}

# Run set-up that the tests need; if it fails, stop with one failure
proc setup {what script} {
    global test_passes test_failures scratch
    if {[catch {uplevel #0 $script} message]} {
        incr test_failures
        puts "FAIL setup: $what"
        puts "     $message"
        file delete -force $scratch
        puts "$test_passes passed, $test_failures failed"
        exit 1
    }
}

proc check_equal {actual expected what} {
    if {$actual ne $expected} {
        error "$what: got '$actual', expected '$expected'"
    }
}

# Run a script that must fail, and check its message holds every substring
proc check_error {script substrings} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error; it returned '[string range $message 0 200]'"
    }
    foreach substring $substrings {
        if {[string first $substring $message] < 0} {
            error "message '$message' lacks '$substring'"
        }
    }
    return $message
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Number of the first line of a file that holds a marker
proc line_of {path marker} {
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string first $marker $line] >= 0} {
            return $number
        }
    }
    error "test input $path has no line with '$marker'"
}

# Run a Tcl script in a child tclsh; returns {exit_status output}
proc run_script {args} {
    global tclsh
    if {[catch {exec $tclsh {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "could not run $args: $output"
        }
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# Run a command in a folder; returns {exit_status output}
proc run_in {folder args} {
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}$args 2>@1} output options]
    cd $here
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "could not run [lindex $args 0]: $output"
        }
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# Stop a test that needs a tool the PATH does not hold
proc need_tool {name} {
    unset -nocomplain ::auto_execs($name)
    if {[auto_execok $name] eq ""} {
        error "$name is not on the PATH, so this test cannot run"
    }
}

# um string to integer nm
proc nm {um} {
    return [expr {round($um * 1000.0)}]
}

# Rules

setup "read the kit rule file" {
    set kit_path [cohard::rules::kit_json_path]
    set raw [dict get [json::json2dict [read_text $kit_path]] drc_rules]
    set kit [cohard::rules::read_kit $kit_path]
    set rules_path [file join $root rules cohard.rules]
}

test "rules: the kit file holds the raw values the hand calculation uses" {
    foreach {name value} {Act_b 0.21 pSD_c1 0.03 pSD_d 0.18 pSD_c 0.18 pSD_d1 0.03
            Cnt_a 0.16 Cnt_c 0.07 grid 0.005} {
        if {![dict exists $raw $name]} {
            error "kit file has no $name"
        }
        if {[dict get $raw $name] != $value} {
            error "kit $name is [dict get $raw $name] um, the hand calculation uses $value um"
        }
    }
}

test "rules: read_kit gives the kit values in integer nm" {
    foreach {name value} {Act_b 210 pSD_c1 30 pSD_d 180 Cnt_a 160 Cnt_c 70 grid 5} {
        check_equal [dict get $kit $name] $value $name
    }
}

# Hand values from the raw um values, each term written out
setup "work the limits out from the raw kit values" {
    set hand [dict create \
        bs_max_n [expr {max([nm [dict get $raw Act_b]], \
            [nm [dict get $raw pSD_c1]] + [nm [dict get $raw pSD_d]])}] \
        bs_max_p [expr {max([nm [dict get $raw Act_b]], \
            [nm [dict get $raw pSD_c]] + [nm [dict get $raw pSD_d1]])}] \
        drain_space_min [expr {2 * [nm [dict get $raw Act_b]] + [nm [dict get $raw Cnt_a]] \
            + 2 * [nm [dict get $raw Cnt_c]]}] \
        ring_width_min [expr {[nm [dict get $raw Cnt_a]] + 2 * [nm [dict get $raw Cnt_c]]}]]
}
if {[catch {cohard::rules::resolve $rules_path $kit} limits]} {
    set resolve_error $limits
    set limits {}
}
foreach {name plan} {bs_max_n 210 bs_max_p 210 drain_space_min 720 ring_width_min 300} {
    test "rules: $name resolves to $plan nm" [list apply {{name plan hand limits} {
        check_equal [dict get $hand $name] $plan "hand value of $name"
        if {[info exists ::resolve_error]} {
            error "the resolver failed: $::resolve_error"
        }
        if {![dict exists $limits $name]} {
            error "the resolver gave no $name"
        }
        check_equal [dict get $limits $name] $plan "resolved $name"
    }} $name $plan $hand $limits]
}

# In the kit pSD_c1 equals pSD_d1 and pSD_c equals pSD_d, so a swap of those
# terms resolves to the same value; this kit gives every rule its own value
test "rules: with distinct kit values each limit takes its own terms" {
    set distinct [cohard::rules::read_kit [file join $cases kit_distinct.json]]
    set limits [cohard::rules::resolve $rules_path $distinct]
    # bs_max_n = max(210, 35 + 190), bs_max_p = max(210, 195 + 25)
    # drain_space_min = 2 x 210 + 160 + 2 x 75, ring_width_min = 160 + 2 x 75
    check_equal $limits {bs_max_n 225 bs_max_p 220 drain_space_min 730 ring_width_min 310} \
        "limits"
}

test "rules: the resolver script prints the four limits" {
    lassign [run_script [file join $root layout rules.tcl]] status output
    check_equal $status 0 "exit status"
    check_equal $output "bs_max_n 210\nbs_max_p 210\ndrain_space_min 720\nring_width_min 300" output
}

# Supply benches

# Run a supply deck on a stand-in cell, returning its printed figures
proc run_supply {deck cell stand_in} {
    global scratch
    set lines [split [read_text $deck] \n]
    set body [join [lrange $lines 1 end] \n]
    set text [string map [list CELL $cell] [read_text $stand_in]]
    set path [file join $scratch [file rootname [file tail $stand_in]]_$cell.sp]
    set channel [open $path w]
    puts $channel "[lindex $lines 0] on [file tail $stand_in]"
    puts $channel ".param vdd=1.2"
    puts $channel $text
    puts $channel $body
    close $channel
    need_tool ngspice
    set failed [catch {exec ngspice -b $path 2>@1} output]
    if {[regexp -nocase -line {^.*(error|could not find).*$} $output line]} {
        error "ngspice reported an error on [file tail $stand_in]: [string trim $line]"
    }
    if {$failed} {
        error "ngspice failed on [file tail $stand_in]: [string range $output end-300 end]"
    }
    set figures {}
    foreach name {idd cap} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
            error "the deck printed no $name"
        }
        dict set figures $name $value
    }
    return $figures
}

proc check_near {actual expected tolerance what} {
    if {abs($actual - $expected) > $tolerance * abs($expected)} {
        error "$what: got $actual, expected $expected within [expr {$tolerance * 100}] %"
    }
}

foreach {deck cell} {char/supply_tap.sp cohard_tap_1 char/supply_fill.sp cohard_fill_1} {
    test "supply: $cell deck reads 1 Mohm as 1198.8 nA into VSS" [list apply {{deck cell} {
        set figures [run_supply [file join $::root $deck] $cell [file join $::cases supply resistor.cir]]
        check_near [dict get $figures idd] 1198.80 0.001 idd
    }} $deck $cell]

    test "supply: $cell deck reads 100 fF as 100 fF and no current" [list apply {{deck cell} {
        set figures [run_supply [file join $::root $deck] $cell [file join $::cases supply capacitor.cir]]
        check_near [dict get $figures cap] 100.0 0.001 cap
        if {abs([dict get $figures idd]) > 0.001} {
            error "idd [dict get $figures idd] nA through a capacitor"
        }
    }} $deck $cell]

    test "supply: $cell deck reads a short far past the 10 nA row" [list apply {{deck cell} {
        set figures [run_supply [file join $::root $deck] $cell [file join $::cases supply short.cir]]
        check_near [dict get $figures idd] 1.2e6 0.001 idd
    }} $deck $cell]

    test "supply: $cell deck fails without the cell, as ngspice finds no subcircuit" [list apply {{deck cell} {
        check_error {run_supply [file join $::root $deck] $cell [file join $::cases supply missing.cir]} \
            [list "ngspice reported an error" "unknown subckt"]
    }} $deck $cell]
}

# Hide ngspice by running with a PATH of one empty folder
test "supply: a deck run fails when ngspice is not on the PATH" {
    set saved $env(PATH)
    set empty [file join $scratch empty_path]
    file mkdir $empty
    set env(PATH) $empty
    set refused [catch {run_supply [file join $root char supply_tap.sp] cohard_tap_1 \
        [file join $cases supply capacitor.cir]} message]
    set env(PATH) $saved
    unset -nocomplain ::auto_execs(ngspice)
    if {!$refused} {
        error "the run passed without ngspice"
    }
    if {[string first "ngspice is not on the PATH" $message] < 0} {
        error "message '$message' does not name the missing tool"
    }
}

# Resolver failures

test "resolver: a missing kit file fails naming it" {
    set path [file join $cases no_such_kit.json]
    check_error {cohard::rules::read_kit $path} [list $path "missing or unreadable"]
}

test "resolver: the script stops on a missing kit file" {
    set path [file join $cases no_such_kit.json]
    lassign [run_script [file join $root layout rules.tcl] $path] status output
    if {$status == 0} {
        error "exit status 0"
    }
    if {[string first "missing or unreadable" $output] < 0} {
        error "output '$output' lacks the reason"
    }
}

test "resolver: a garbled kit file fails as not valid JSON" {
    set path [file join $cases kit_garbled.json]
    check_error {cohard::rules::read_kit $path} [list $path "is not valid JSON"]
}

test "resolver: a rule the kit lacks fails naming it" {
    set path [file join $cases rules_unknown_rule.rules]
    check_error {cohard::rules::resolve $path $kit} \
        [list "$path:2: bs_max_n" "kit has no rule pSD_zz"]
}

test "resolver: a garbled expression 'Act_b + * 2' fails" {
    set path [file join $cases rules_garbled_expression.rules]
    check_error {cohard::rules::resolve $path $kit} \
        [list "$path:4: drain_space_min" "unexpected '*'"]
}

test "resolver: an unclosed parenthesis fails" {
    set path [file join $cases rules_unbalanced_open.rules]
    check_error {cohard::rules::resolve $path $kit} \
        [list "$path:5: ring_width_min" "expected ')' but found end of expression"]
}

test "resolver: a surplus closing parenthesis fails" {
    set path [file join $cases rules_unbalanced_close.rules]
    check_error {cohard::rules::resolve $path $kit} \
        [list "$path:3: bs_max_p" "unexpected ')'"]
}

test "resolver: a rules file without ring_width_min fails naming it" {
    set path [file join $cases rules_missing_limit.rules]
    check_error {cohard::rules::resolve $path $kit} \
        [list $path "limit ring_width_min is not defined"]
}

test "resolver: a missing rules file fails naming it" {
    set path [file join $cases no_such.rules]
    check_error {cohard::rules::resolve $path $kit} [list $path "missing or unreadable"]
}

# Max and min

test "max: the greatest of Act_b 210 and Cnt_a 160 in both orders" {
    check_equal [cohard::rules::evaluate "max(Act_b, Cnt_a)" $kit] 210 "max(Act_b, Cnt_a)"
    check_equal [cohard::rules::evaluate "max(Cnt_a, Act_b)" $kit] 210 "max(Cnt_a, Act_b)"
}

test "max: the greatest of three sits in the middle" {
    check_equal [cohard::rules::evaluate "max(Cnt_a, Act_b, Cnt_c)" $kit] 210 \
        "max(Cnt_a, Act_b, Cnt_c)"
}

test "min: the least of Act_b 210 and Cnt_a 160 in both orders" {
    check_equal [cohard::rules::evaluate "min(Act_b, Cnt_a)" $kit] 160 "min(Act_b, Cnt_a)"
    check_equal [cohard::rules::evaluate "min(Cnt_a, Act_b)" $kit] 160 "min(Cnt_a, Act_b)"
}

# Template

set fits_path [file join $cases kit_template_fits.json]
set over_path [file join $cases kit_template_one_step_over.json]

test "template: the kit gives 13 tracks (5460 nm) ringed" {
    set ringed [cohard::template::ringed $kit]
    check_equal [dict get $ringed tracks] 13 tracks
    check_equal [dict get $ringed height] 5460 height
}

test "template: the unringed height is the one the script reports" {
    set doc [file join $scratch template.md]
    lassign [run_script [file join $root layout template.tcl] $kit_path $doc] status output
    check_equal $status 0 "exit status"
    if {![regexp {template: (\d+) tracks .* unringed (\d+) tracks} $output -> ringed_tracks tracks]} {
        error "script output '$output' gives no track counts"
    }
    set unringed [cohard::template::unringed $kit]
    check_equal $ringed_tracks 13 "ringed tracks the script reports"
    check_equal [dict get $unringed tracks] $tracks "unringed tracks"
    check_equal [dict get $unringed height] [expr {$tracks * 420}] "unringed height"
    set height [cohard::template::um [dict get $unringed height]]
    if {[string first "| Unringed height | $height um ($tracks tracks) |" [read_text $doc]] < 0} {
        error "the written template.md does not give the unringed height $height um"
    }
}

test "template: the small kit file holds the kit's own values" {
    set small [cohard::rules::read_kit $fits_path]
    dict for {name value} $small {
        check_equal $value [dict get $kit $name] $name
    }
}

test "template: the small kit file gives exactly 13 tracks, with no slack" {
    set ringed [cohard::template::ringed [cohard::rules::read_kit $fits_path]]
    check_equal [dict get $ringed tracks] 13 tracks
    check_equal [dict get $ringed needed] 5460 "stack needed"
}

test "template: the too-tall kit file raises one rule by one 5 nm grid step" {
    set fits [cohard::rules::read_kit $fits_path]
    set over [cohard::rules::read_kit $over_path]
    check_equal [lsort [dict keys $over]] [lsort [dict keys $fits]] "rule names"
    set changed {}
    dict for {name value} $over {
        if {$value != [dict get $fits $name]} {
            lappend changed $name [expr {$value - [dict get $fits $name]}]
        }
    }
    check_equal $changed {pSD_j 5} "raised rules"
}

test "template: a stack one grid step too tall for 13 tracks stops" {
    set over [cohard::rules::read_kit $over_path]
    check_error {cohard::template::ringed $over} \
        [list "template: the stack needs 5465 nm" "14 tracks" "13 tracks"]
}

test "template: the script stops on the too-tall kit and writes no document" {
    set doc [file join $scratch too_tall.md]
    lassign [run_script [file join $root layout template.tcl] $over_path $doc] status output
    if {$status == 0} {
        error "exit status 0"
    }
    if {[string first "template: the stack needs" $output] < 0} {
        error "output '$output' lacks the template error"
    }
    if {[file exists $doc] || [file exists $doc.tmp]} {
        error "a document was written"
    }
}

test "template: a kit file without NW_e stops naming NW_e" {
    set missing [cohard::rules::read_kit [file join $cases kit_template_no_nw_e.json]]
    check_error {cohard::template::ringed $missing} {NW_e}
}

# Descriptions

test "describe: good_inv parses" {
    set description [cohard::describe::load_file [file join $cases good_inv good_inv.tcl]]
    check_equal [dict get $description cell] good_inv cell
    check_equal [dict get $description sites] 5 sites
    check_equal [dict get $description ports] {A Y VDD VSS} ports
    set strips [dict get $description strips]
    check_equal [llength $strips] 2 strips
    check_equal [lmap token [dict get [lindex $strips 0] tokens] {dict get $token kind}] \
        {B S G D G S B} "n strip kinds"
    check_equal [lmap token [dict get [lindex $strips 1] tokens] {
        expr {[dict exists $token width] ? [dict get $token width] : "-"}
    }] {- - 840 - 840 - -} "p strip gate widths"
}

# Case folder, a line marker for the bad line, and substrings of the reason
foreach {folder marker reasons} {
    bad_unknown_token        X:VSS          {"unknown token 'X:VSS'"}
    bad_gate_no_width        {G:A S:VDD}    {"gate 'G:A' has no width"}
    bad_odd_degree           {strip n}      {"D net Y" "odd number"}
    bad_starts_on_d          {strip n}      {"strip starts or ends on D"}
    bad_ends_on_d            {strip n}      {"strip starts or ends on D"}
    bad_net_not_in_schematic D:Z            {"net Z is not in the schematic"}
    bad_wrong_supply_b       {B:VDD S:VSS}  {"B token 'B:VDD' must be on VSS in the n band"}
    bad_wrong_supply_s       {S:VSS B:VDD}  {"S token 'S:VSS' must be on VDD in the p band"}
    bad_jumper_kinds         {jumper CI}    {"jumper ends" "must both lie on tracks"}
    bad_jumper_height        {jumper CI}    {"only a jumper between two drain columns takes -y"}
} {
    set path [file join $cases $folder $folder.tcl]
    test "describe: $folder fails at its line with [join $reasons { ... }]" [list apply {{path marker reasons} {
        set line [line_of $path $marker]
        check_error {cohard::describe::load_file $path} [list "$path:$line: " {*}$reasons]
    }} $path $marker $reasons]
}

test "describe: bad_no_direction fails naming the port without PININFO direction" {
    set path [file join $cases bad_no_direction bad_no_direction.tcl]
    check_error {cohard::describe::load_file $path} \
        [list [file join $cases bad_no_direction bad_no_direction.cdl] "port Y of bad_no_direction has no direction"]
}

test "describe: good_inv reads its port directions" {
    set description [cohard::describe::load_file [file join $cases good_inv good_inv.tcl]]
    check_equal [dict get $description directions] {A input Y output VDD inout VSS inout} directions
}

test "describe: bad_missing_schematic fails naming the schematic" {
    set path [file join $cases bad_missing_schematic bad_missing_schematic.tcl]
    check_error {cohard::describe::load_file $path} \
        [list [file join $cases bad_missing_schematic bad_missing_schematic.cdl] "schematic is missing"]
}

# Geometry

setup "load the template for the geometry cases" {
    set templates [cohard::template::load]
}

test "geometry: good_inv builds at 2400 x 5460 nm ringed and 2400 x 3780 nm unringed" {
    set description [cohard::describe::load_file [file join $cases good_inv good_inv.tcl]]
    set ringed [cohard::geometry::build $description $templates ringed]
    set unringed [cohard::geometry::build $description $templates unringed]
    check_equal [list [dict get $ringed width] [dict get $ringed height]] {2400 5460} ringed
    check_equal [list [dict get $unringed width] [dict get $unringed height]] {2400 3780} unringed
    check_equal [dict get $unringed name] good_inv_nr "unringed name"
}

test "geometry: a strip one site too long for its cell fails" {
    set path [file join $cases bad_too_narrow bad_too_narrow.tcl]
    set description [cohard::describe::load_file $path]
    check_error {cohard::geometry::build $description $templates ringed} \
        [list "$path:[line_of $path {strip n}]" "past the 1920 nm cell"]
}

test "geometry: a poly bar that would cross another gate fails" {
    set path [file join $cases bad_bar_crosses_gate bad_bar_crosses_gate.tcl]
    set description [cohard::describe::load_file $path]
    check_error {cohard::geometry::build $description $templates ringed} \
        [list "$path:[line_of $path {contact A n}]" "poly bar of A would touch gate B"]
}

test "geometry: the cut column of a 560 nm finger holds one cut, of a 1120 nm finger three" {
    check_equal [llength [cohard::geometry::cut_rows n 510 1070]] 1 "560 nm"
    check_equal [llength [cohard::geometry::cut_rows p 3800 4920]] 3 "1120 nm"
}

# Routing

# Metal1 rectangles of one net, or shapes of one type, in a built cell
proc shapes_of {cell type {net ""}} {
    set found {}
    foreach shape [dict get $cell shapes] {
        lassign $shape shape_type x1 y1 x2 y2 shape_net
        if {$shape_type eq $type && ($net eq "" || $shape_net eq $net)} {
            lappend found [list $x1 $y1 $x2 $y2]
        }
    }
    return $found
}

setup "build good_routed in both variants" {
    set routed_path [file join $cases good_routed good_routed.tcl]
    set routed [cohard::describe::load_file $routed_path]
    set routed_ringed [cohard::geometry::build $routed $templates ringed]
    set routed_unringed [cohard::geometry::build $routed $templates unringed]
}

test "routing: good_routed is 5760 x 5460 nm ringed" {
    check_equal [list [dict get $routed_ringed width] [dict get $routed_ringed height]] {5760 5460} size
}

# Two channel tracks of 240 nm wire and 180 nm space above the NMOS pad row
# (cut top 1500 nm) put the PMOS pad row at 2940 nm and the cell at 4620 nm
test "routing: the unringed good_routed grows by two channel tracks to 4620 nm" {
    check_equal [dict get $routed_unringed height] 4620 height
    set plain [cohard::geometry::build [cohard::describe::load_file [file join $cases good_inv good_inv.tcl]] \
        $templates unringed]
    check_equal [dict get $plain height] 3780 "a cell without channel tracks"
}

test "routing: the ringed channel tracks are the track lines 5, 6 and 7" {
    check_equal [dict get $templates ringed channel] {2100 2520 2940} channel
}

test "routing: the x join runs M1.e under the VDD rail and the n column stays clear of it" {
    set join [lsearch -all -inline -index 1 [shapes_of $routed_ringed m1 x] 4870]
    if {[llength $join] != 1 || [lindex $join 0 3] != 5030} {
        error "no x join at 4870..5030 nm: [shapes_of $routed_ringed m1 x]"
    }
    foreach cut [shapes_of $routed_ringed pdc] {
        lassign $cut x1 y1 x2 y2
        if {$x1 == 1700 && $y2 > 5030 - 180 - 160} {
            error "a cut of the n column reaches $y2 nm, within M1.b of the join"
        }
    }
}

test "routing: D:n:460 draws a 460 nm drain, so the two x drains are 720 nm apart" {
    set strip [lindex [dict get $routed strips] 1]
    set placed [cohard::geometry::place_strip $strip 30]
    check_equal [expr {[dict get [lindex $placed 5] high] - [dict get [lindex $placed 5] low]}] 460 "n drain"
    check_equal [expr {[dict get [lindex $placed 7] low] - [dict get [lindex $placed 3] high]}] 720 "x spacing"
}

test "routing: two Metal2 jumpers, each with a 200 nm via box at both ends" {
    check_equal [llength [shapes_of $routed_ringed m2]] 2 "Metal2 rectangles"
    set vias [shapes_of $routed_ringed m2c]
    check_equal [llength $vias] 4 "via boxes"
    foreach via $vias {
        lassign $via x1 y1 x2 y2
        check_equal [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] {200 200} "via box"
    }
}

test "routing: the lone m column meets the least Metal1 area of 0.09 um2" {
    set area 0
    foreach box [shapes_of $routed_ringed m1 m] {
        lassign $box x1 y1 x2 y2
        incr area [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    if {$area < 90000} {
        error "m has $area nm2 of Metal1"
    }
}

# Magic closes pSD gaps under 370 nm, and the gap beside a middle ntap is its
# length plus 2 x (210 - 180) nm, so the island must be 315 nm long
test "routing: a middle ntap between two PMOS sources is drawn 315 nm long" {
    set strip [dict create band p line here tokens [list \
        {kind S net VDD} {kind G net A width 840} {kind D net Y} {kind G net A width 840} \
        {kind S net VDD} {kind B net VDD} {kind S net VDD} {kind G net A width 840} {kind S net VDD}]]
    set placed [cohard::geometry::place_strip $strip 30]
    check_equal [expr {[dict get [lindex $placed 5] high] - [dict get [lindex $placed 5] low]}] 315 "ntap length"
    dict set strip band n
    set placed [cohard::geometry::place_strip $strip 30]
    check_equal [expr {[dict get [lindex $placed 5] high] - [dict get [lindex $placed 5] low]}] 300 "ptap length"
}

# Case folder, a line marker, and substrings of the reason
foreach {folder marker reasons} {
    bad_short_drain   {strip p}            {"token 5 is 300 nm long" "least length of 380 nm"}
    bad_wire_net      {wire G}             {"point {n 5} is on net n, not G"}
    bad_pin_net       {pin CO}             {"point {n 5} is on net n, not CO"}
    bad_wire_on_drain {wire A {n 3}}       {"point {n 3} is on net Y, not A"}
    bad_pin_on_drain  {pin A}              {"point {n 3} is on net Y, not A"}
    bad_jumper_tracks {jumper n}           {"jumper ends are on different tracks"}
    bad_track_range   {jumper n}           {"channel track 4 is not one of the 3 tracks"}
    bad_join_kind     {join x}             {"token 4 of the p strip is not a D of x"}
    bad_contact_gates {contact G p}        {"token 8 of the p strip is not a gate of G"}
} {
    set path [file join $cases $folder $folder.tcl]
    test "routing: $folder stops at its line with [join $reasons { ... }]" [list apply {{path marker reasons} {
        set line [line_of $path $marker]
        set description [cohard::describe::load_file $path]
        check_error {cohard::geometry::build $description $::templates ringed} [list "$path:$line" {*}$reasons]
    }} $path $marker $reasons]
}

test "routing: bad_row_column stops because no wire of n crosses the NMOS contact row at its drain" {
    set path [file join $cases bad_row_column bad_row_column.tcl]
    set description [cohard::describe::load_file $path]
    check_error {cohard::geometry::build $description $::templates ringed} \
        [list "$path:[line_of $path {jumper n}]" "no wire of n crosses the contact row at the drain column at 1780"]
}

# The n drain under the y join keeps its cuts below 4690 nm, where the short
# finger's single cut begins, so the two columns share no height
test "routing: bad_band_overlap stops because its two n columns do not overlap" {
    set path [file join $cases bad_band_overlap bad_band_overlap.tcl]
    set description [cohard::describe::load_file $path]
    check_error {cohard::geometry::build $description $::templates ringed} \
        [list "$path:[line_of $path {jumper n}]" "the two drain columns do not overlap in y"]
}

# The shared 4190..4690 nm lies above a via from 3600 to 3800 nm
test "routing: bad_band_height stops because its via at 3700 nm misses both n columns" {
    set path [file join $cases bad_band_height bad_band_height.tcl]
    set description [cohard::describe::load_file $path]
    check_error {cohard::geometry::build $description $::templates ringed} \
        [list "$path:[line_of $path {jumper n}]" "a via at 3700 nm misses the 4190..4690 nm that both drain columns share"]
}

test "routing: bad_join_source stops because the x join would cross a source" {
    set description [cohard::describe::load_file [file join $cases bad_join_source bad_join_source.tcl]]
    check_error {cohard::geometry::build $description $::templates ringed} {"the join of x crosses the S column"}
}

test "routing: bad_contact_place stops at its contact line" {
    set path [file join $cases bad_contact_place bad_contact_place.tcl]
    check_error {cohard::describe::load_file $path} \
        [list "$path:[line_of $path {contact G p}]" "contact needs -site K or -x X"]
}

test "routing: an unknown variant stops the build" {
    check_error {cohard::geometry::build $::routed $::templates rnged} {"variant 'rnged' is neither ringed nor unringed"}
}

# Via landings on synthetic shapes: a 260 nm wire at x 1000..1260 and a via
# at x 1130 on a track at y 2100
proc land_case {shapes} {
    set cohard::geometry::shapes $shapes
    cohard::geometry::land_via here A 1130 2100 1000 1260
    return [lrange $cohard::geometry::shapes [llength $shapes] end]
}

test "routing: a via on a wire that runs through it gets no landing" {
    check_equal [land_case {{m1 1000 1500 1260 2800 A}}] {} "added shapes"
}

test "routing: a via at a wire end gets a 290 nm landing along the wire" {
    check_equal [land_case {{m1 1000 1500 1260 2220 A}}] {{m1 1000 1955 1260 2245 A}} "added shapes"
}

# A wire of another net on the next track 155 nm above the landing forces it across
test "routing: a landing that would come within M1.b of another net turns across the wire" {
    check_equal [land_case {{m1 1000 1500 1260 2220 A} {m1 700 2400 1500 2640 B}}] \
        {{m1 985 1980 1275 2220 A}} "added shapes"
}

test "routing: a via with no room for a landing either way stops the build" {
    check_error {land_case {{m1 1000 1500 1260 2220 A} {m1 700 2400 1500 2640 B} {m1 1440 1500 1700 2800 C}}} \
        {"here: no room for the Metal1 landing of the via at 1130 2100"}
}

# Metal2 along contact rows and over bands, on cohard_fa_1

setup "build cohard_fa_1 in both variants" {
    set adder_path [file join $root cells cohard_fa_1 cohard_fa_1.tcl]
    set adder [cohard::describe::load_file $adder_path]
    set adder_ringed [cohard::geometry::build $adder $templates ringed]
    set adder_unringed [cohard::geometry::build $adder $templates unringed]
}

# Metal2 rectangles of one net whose centre lies at a height
proc metal2_at {cell net y} {
    lsearch -all -inline -not -exact [lmap box [shapes_of $cell m2 $net] {
        lassign $box x1 y1 x2 y2
        expr {($y1 + $y2) / 2 == $y ? $box : "-"}
    }] -
}

test "rows: A runs along the NMOS contact row at 1470 nm from the pad at 760 nm to the one at 8665 nm" {
    set boxes [lsearch -all -inline -not -exact [lmap box [shapes_of $adder_ringed m2 A] {
        lassign $box x1 y1 x2 y2
        expr {$y1 == 1370 && $y2 == 1570 ? $box : "-"}
    }] -]
    check_equal [lsort -integer -index 0 $boxes] {{615 1370 4745 1570} {4455 1370 8810 1570}} "A along the row"
    foreach x {760 4600 8665} {
        if {[lsearch -exact [shapes_of $adder_ringed m2c] [list [expr {$x - 100}] 1370 [expr {$x + 100}] 1570]] < 0} {
            error "no via at $x 1470"
        }
    }
}

test "rows: the cn band jumper runs at the 900 nm its description gives, over the g and e joins" {
    set boxes [lsearch -all -inline -not -exact [lmap box [shapes_of $adder_ringed m2 cn] {
        lassign $box x1 y1 x2 y2
        expr {$y1 == 800 && $y2 == 1000 ? $box : "-"}
    }] -]
    check_equal $boxes {{8075 800 13575 1000}} "cn over the NMOS band"
}

test "rows: cn runs along the NMOS contact row from its drain wire at 13430 nm to the inverter pad at 15655 nm" {
    check_equal [metal2_at $adder_ringed cn 1470] {{13285 1370 15800 1570}} "cn along the row"
}

# The y join pushes the cuts of the sn column at 20775 nm down to 4190..4690 nm,
# and the 0.70 um sn column at 23420 nm holds cuts from 4350 to 4850 nm
test "rows: the sn band jumper runs at the middle of the height both sn columns share" {
    check_equal [metal2_at $adder_ringed sn 4520] {{20630 4420 23565 4620}} "sn over the PMOS band"
}

# Both z columns of the CI branch share 4010..4850 nm with the new z column,
# so the jumper runs at 4430 nm
test "rows: z joins its second run over the PMOS band, and z and h are joined on the rail side" {
    check_equal [shapes_of $adder_ringed m2 z] {{8665 4330 11010 4530}} "z Metal2"
    check_equal [shapes_of $adder_ringed m2 h] {} "h Metal2"
    foreach net {z h} {
        if {[llength [lsearch -all -index 1 [shapes_of $adder_ringed m1 $net] 4870]] != 1} {
            error "$net has no join at 4870 nm"
        }
    }
}

# Metal2 rows 200 nm high and Metal2 space 210 nm apart: the unringed stack
# puts channel track 1 and the PMOS contact row 410 nm from the rows beside them
test "rows: the unringed stack keeps its channel tracks a Metal2 pitch from both contact rows" {
    set kit [dict get $templates kit]
    set plain [cohard::template::unringed $kit 3]
    set spaced [cohard::template::unringed $kit 3 410]
    check_equal [dict get $plain channel] {1800 2220 2640} "tracks without rows"
    check_equal [dict get $spaced channel] {1830 2250 2670} "tracks with rows"
    check_equal [expr {[dict get $spaced pgate_cut_lo] + 80}] 3080 "PMOS contact row centre"
    check_equal [dict get $adder_unringed height] 5040 "cohard_fa_1_nr height"
}

# Island growth on synthetic shapes: a pad and landing of net A, 260 nm wide
proc island_case {shapes grows} {
    set cohard::geometry::shapes $shapes
    cohard::geometry::grow_islands $grows
    return [lrange $cohard::geometry::shapes [llength $shapes] end]
}

test "rows: the union area of two overlapping boxes counts the overlap once" {
    set cohard::geometry::shapes {{m1 0 0 100 100 A} {m1 50 50 150 150 A} {m1 0 0 10 10 B}}
    check_equal [cohard::geometry::union_area {0 1}] 17500 "area"
    check_equal [lsort [lmap island [cohard::geometry::islands] {lsort -integer $island}]] {{0 1} 2} "islands"
}

test "rows: boxes of one net that only touch make one island, of two nets two" {
    set cohard::geometry::shapes {{m1 0 0 100 100 A} {m1 100 0 200 100 A} {m1 200 0 300 100 B}}
    check_equal [lsort [lmap island [cohard::geometry::islands] {lsort -integer $island}]] {{0 1} 2} "islands"
}

# 260 x 290 nm is 75400 nm2, so 14600 nm2 more is 56.2 nm of a 260 nm box, 60 nm in 10 nm steps
test "rows: a pad island under M1.d grows up by 60 nm, the first 10 nm step past 0.09 um2" {
    check_equal [island_case {{m1 0 1325 260 1615 A}} {{{0 1325 260 1615} up 2000}}] \
        {{m1 0 1615 260 1675 A}} "added shapes"
}

test "rows: a PMOS pad island grows down" {
    check_equal [island_case {{m1 0 3435 260 3725 A}} {{{0 3435 260 3725} down 3000}}] \
        {{m1 0 3375 260 3435 A}} "added shapes"
}

test "rows: an island of exactly 0.09 um2 and one 10 nm short" {
    check_equal [island_case {{m1 0 0 300 300 A}} {{{0 0 300 300} up 2000}}] {} "exactly"
    check_equal [island_case {{m1 0 0 300 290 A}} {{{0 0 300 290} up 2000}}] {{m1 0 290 300 300 A}} "one step short"
}

test "rows: an island that another net blocks grows through its second box" {
    check_equal [island_case {{m1 0 1325 260 1615 A} {m1 0 1700 500 1900 B}} \
        {{{0 1325 260 1615} up 2000} {{0 1325 260 1615} down 1000}}] {{m1 0 1265 260 1325 A}} "added shapes"
}

test "rows: an island with no room to grow stops the build" {
    check_error {island_case {{m1 0 1325 260 1615 A} {m1 0 1700 500 1900 B}} {{{0 1325 260 1615} up 2000}}} \
        {"the Metal1 island of A at 0 1325 is 0.0754 um2, under M1.d, and has no room to grow"}
    check_error {island_case {{m1 0 1325 260 1615 A}} {{{0 1325 260 1615} up 1650}}} {"has no room to grow"}
}

# LEF writer

# One 480 nm cell with a VSS rail and an input A; A's Metal1 comes from the test
proc lef_cell {a_shapes} {
    set shapes [list {m1 0 -120 480 120 VSS} {m1 0 5340 480 5580 VDD} {*}$a_shapes]
    set labels [list {A m1 100 1000 300 1200 1 signal} {VDD m1 0 5340 480 5580 2 power} \
        {VSS m1 0 -120 480 120 3 ground}]
    return [dict create name lef_case width 480 height 5460 ringed 1 shapes $shapes labels $labels]
}

test "lef: a pin with one Metal1 shape gets one RECT" {
    set text [cohard::lef::macro [lef_cell {{m1 100 1000 300 1200 A}}] \
        {A input VDD inout VSS inout} CORE]
    if {![regexp {PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n        RECT 0.100 1.000 0.300 1.200 ;\n    END\n  END A} $text]} {
        error "PIN A is not written as expected:\n$text"
    }
}

test "lef: the writer refuses a pin without Metal1" {
    check_error {cohard::lef::macro [lef_cell {}] {A input VDD inout VSS inout} CORE} \
        {"lef: pin A of lef_case has no Metal1 shape"}
}

source [file join $root tests floorplan.tcl]
source [file join $root tests build.tcl]
source [file join $root tests qcrit.tcl]
source [file join $root tests qcrit_report.tcl]
source [file join $root tests second_opinion.tcl]
source [file join $root tests carry_lead.tcl]
source [file join $root tests liberty.tcl]
source [file join $root tests power_check.tcl]
source [file join $root tests carry_check.tcl]
source [file join $root tests power_check_fa.tcl]
source [file join $root tests carry_ratio.tcl]
source [file join $root tests hazard.tcl]
source [file join $root tests block.tcl]
source [file join $root tests block_report.tcl]
source [file join $root tests block_spice.tcl]

# Clean up and report

file delete -force $scratch
puts "$test_passes passed, $test_failures failed"
exit [expr {$test_failures > 0}]
