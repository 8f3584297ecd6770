# adder4 block report

package require Tcl 8.6

namespace eval cohard::block {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable corners {typ_1p20V_25C slow_1p08V_125C}
    variable power_corner typ_1p20V_25C
    variable activity 0.5
    variable duty 0.5
    variable number {-?[0-9]+\.[0-9]+}
    variable quantity {-?[0-9]+(?:\.[0-9]+)?}
    variable power_number {-?[0-9]+\.[0-9]+e[-+][0-9]+}

    # Cells other than logic, by block
    variable taps {cohard {cohard_tap_1} kit {}}
    variable fillers {cohard {cohard_fill_1} kit {sg13g2_fill_* sg13g2_decap_*}}
}

source [file join $cohard::block::project block check.tcl]

proc cohard::block::fail {message} {
    return -code error -errorcode {BLOCK_REPORT} $message
}

proc cohard::block::read_file {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a file under a temporary name, then rename it
proc cohard::block::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

# Give a path under the project relative to it, and one under FLOW_HOME or PDK_ROOT by that name
proc cohard::block::shown {path {options {}}} {
    variable project
    set full [file normalize $path]
    set roots [list $project/ ""]
    foreach {option name} {-flow-home {$FLOW_HOME} -pdk-root {$PDK_ROOT}} {
        if {[dict exists $options $option]} {
            lappend roots [file normalize [dict get $options $option]]/ $name/
        }
    }
    foreach {root name} $roots {
        if {[string first $root $full] == 0} {
            return $name[string range $full [string length $root] end]
        }
    }
    return $path
}

# Split the output of block/figures.tcl into its sections; each is {first_line lines}
proc cohard::block::sections {text path needed} {
    set found [dict create]
    set lines [dict create]
    set name ""
    set number 0
    set ended 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^figures: section (\S+)$} $line -> next]} {
            if {[dict exists $found $next]} {
                fail "$path:$number: section '$next' appears twice"
            }
            set name $next
            dict set found $name [expr {$number + 1}]
            dict set lines $name {}
            continue
        }
        if {$line eq "figures: end"} {
            set ended 1
            set name ""
            continue
        }
        if {[regexp {^\[ERROR|^\[WARNING|^Error:} $line]} {
            fail "$path:$number: OpenROAD reported '$line'"
        }
        if {$name ne ""} {
            dict lappend lines $name $line
        }
    }
    if {!$ended} {
        fail "$path ends before 'figures: end', so the OpenROAD run did not finish"
    }
    foreach name $needed {
        if {![dict exists $found $name]} {
            fail "$path has no section '$name'"
        }
    }
    dict for {name start} $found {
        dict set found $name [list $start [dict get $lines $name]]
    }
    return $found
}

# Area of a rectangle given in database units, in um2
proc cohard::block::area_um2 {box dbu} {
    lassign $box x1 y1 x2 y2
    return [expr {double($x2 - $x1) * ($y2 - $y1) / ($dbu * $dbu)}]
}

# Read the floorplan and the cells placed
proc cohard::block::parse_design {section path} {
    lassign $section start lines
    set design [dict create rows {} masters {}]
    set integer {-?[0-9]+}
    set index -1
    foreach line $lines {
        incr index
        set where "$path:[expr {$start + $index}]"
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            dbu - core - die {
                set key [lindex $words 0]
                set count [expr {$key eq "dbu" ? 2 : 5}]
                if {[llength $words] != $count || [lsearch -not -regexp [lrange $words 1 end] ^$integer\$] >= 0} {
                    fail "$where: cannot read the $key line '$line'"
                }
                if {[dict exists $design $key]} {
                    fail "$where: a second $key line"
                }
                dict set design $key [lrange $words 1 end]
            }
            row {
                if {[llength $words] != 8 || [lsearch -not -regexp [lrange $words 3 end] ^$integer\$] >= 0} {
                    fail "$where: cannot read the row line '$line'"
                }
                lassign $words - name site x y count step height
                dict lappend design rows [dict create name $name site $site count $count step $step height $height]
            }
            master {
                if {[llength $words] != 7 || ![regexp ^$integer\$ [lindex $words 3]]
                        || ![regexp ^$integer\$ [lindex $words 4]] || ![regexp {^[0-9]+$} [lindex $words 5]]
                        || [lindex $words 6] ni {yes no}} {
                    fail "$where: cannot read the master line '$line'"
                }
                lassign $words - name type width height count liberty
                dict lappend design masters [dict create name $name type $type width $width \
                    height $height count $count liberty $liberty]
            }
            "" {}
            default {
                fail "$where: cannot read the design line '$line'"
            }
        }
    }
    foreach key {dbu core die} {
        if {![dict exists $design $key]} {
            fail "$path: the design section has no $key line"
        }
    }
    foreach key {rows masters} {
        if {[llength [dict get $design $key]] == 0} {
            fail "$path: the design section lists no $key"
        }
    }
    set dbu [dict get $design dbu]
    if {$dbu <= 0} {
        fail "$path: database units of $dbu per um"
    }
    foreach key {core die} {
        lassign [dict get $design $key] x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            fail "$path: the $key area [dict get $design $key] is empty"
        }
        dict set design ${key}_area_um2 [area_um2 [dict get $design $key] $dbu]
    }
    return $design
}

# Count the cells by kind; a master that is neither logic nor a named tap or filler fails
proc cohard::block::count_cells {masters dbu taps fillers path} {
    set counts [dict create logic_cells 0 logic_area_um2 0.0 tap_cells 0 filler_cells 0]
    foreach master $masters {
        set name [dict get $master name]
        set type [dict get $master type]
        set count [dict get $master count]
        set kind logic
        foreach {patterns other} [list $taps tap $fillers filler] {
            foreach pattern $patterns {
                if {[string match $pattern $name]} {
                    set kind $other
                }
            }
        }
        if {$kind eq "logic"} {
            if {$type ne "CORE"} {
                fail "$path: master $name of type $type is neither a logic cell nor a known tap or filler"
            }
            if {[dict get $master liberty] ne "yes"} {
                fail "$path: logic cell $name has no Liberty cell"
            }
            dict incr counts logic_cells $count
            dict set counts logic_area_um2 [expr {[dict get $counts logic_area_um2]
                + $count * double([dict get $master width]) * [dict get $master height] / ($dbu * $dbu)}]
        } else {
            dict incr counts ${kind}_cells $count
        }
    }
    if {[dict get $counts logic_cells] == 0} {
        fail "$path: the block holds no logic cell"
    }
    return $counts
}

# Read the one clock and its period in ns
proc cohard::block::parse_clock {section path} {
    variable number
    lassign $section start lines
    set clocks {}
    set index -1
    foreach line $lines {
        incr index
        if {$line eq ""} {
            continue
        }
        if {![regexp "^clock (\\S+) ($number)\$" $line -> name period] || $period <= 0} {
            fail "$path:[expr {$start + $index}]: cannot read the clock line '$line'"
        }
        lappend clocks $name $period
    }
    if {[llength $clocks] != 2} {
        fail "$path: the block has [expr {[llength $clocks] / 2}] clocks, expected one"
    }
    return $clocks
}

# Check that STA works in ns and pF
proc cohard::block::check_units {section path} {
    lassign $section start lines
    foreach {kind unit} {time 1ns capacitance 1pF} {
        set found [lsearch -all -inline -regexp $lines "^\\s*$kind \\S+\$"]
        if {[llength $found] != 1} {
            fail "$path: the units section holds [llength $found] $kind lines, expected one"
        }
        set given [lindex [string trim [lindex $found 0]] 1]
        if {$given ne $unit} {
            fail "$path: the STA $kind unit is $given, expected $unit"
        }
    }
}

# Check that the SPEF gave every driver its parasitics
proc cohard::block::check_annotation {section path} {
    lassign $section start lines
    foreach kind {unannotated {partially unannotated}} {
        set found [lsearch -all -inline -regexp $lines "^Found \[0-9\]+ $kind drivers\\.\$"]
        if {[llength $found] != 1} {
            fail "$path: the annotation section holds [llength $found] lines of $kind drivers, expected one"
        }
        set count [lindex $found 0 1]
        if {$count != 0} {
            fail "$path: $count drivers are $kind by the SPEF"
        }
    }
}

# Read the worst path of report_checks -format full; STA has picked it
proc cohard::block::parse_path {section path} {
    variable number
    lassign $section start lines
    if {[lsearch -regexp $lines {^No paths found}] >= 0} {
        fail "$path: STA found no constrained path"
    }
    foreach key {Startpoint Endpoint} {
        set found [lsearch -all -inline -regexp $lines "^$key: "]
        if {[llength $found] != 1} {
            fail "$path: the path section holds [llength $found] $key lines, expected one"
        }
        if {![regexp "^$key: (\\S+) \\(" [lindex $found 0] -> point($key)]} {
            fail "$path: cannot read the line '[lindex $found 0]'"
        }
    }

    # Read the launch half, from the first rule to the arrival time
    set rule [lsearch -regexp $lines {^-+$}]
    if {$rule < 0} {
        fail "$path: the path section has no table"
    }
    set pins {}
    set edges {}
    set arrivals {}
    set input_delay ""
    set arrival ""
    for {set index [expr {$rule + 1}]} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        set where "$path:[expr {$start + $index}]"
        if {[regexp "^\\s*($number)\\s+data arrival time\$" $line -> arrival]} {
            break
        }
        if {[regexp "^\\s*(?:\[0-9\]+\\s+)?(?:$number\\s+)*($number) (\\^|v) (\\S+) \\((\\S+)\\)\$" $line \
                -> time edge pin kind]} {
            lappend pins $pin
            lappend edges [expr {$edge eq "^" ? "rise" : "fall"}]
            lappend arrivals $time
        } elseif {[regexp "^\\s*$number\\s+($number) (\\^|v) input external delay\$" $line -> input_delay]} {
        } elseif {[regexp "^\\s*($number\\s+)+clock \\S+ \\((rise|fall) edge\\)\$" $line]
                || [regexp "^\\s*($number\\s+)+clock network delay \\((ideal|propagated)\\)\$" $line]} {
        } else {
            fail "$where: cannot read the path line '$line'"
        }
    }
    if {$arrival eq ""} {
        fail "$path: the path section has no data arrival time"
    }
    if {[llength $pins] < 2} {
        fail "$path: the path lists [llength $pins] pins, expected at least two"
    }

    # Delay equals arrival only when the input delay is 0
    if {$input_delay eq ""} {
        fail "$path: the path has no input external delay line"
    }
    if {$input_delay != 0} {
        fail "$path: the input external delay is $input_delay ns, so the arrival time is not the path delay"
    }
    if {[lindex $pins 0] ne $point(Startpoint) || [lindex $pins end] ne $point(Endpoint)} {
        fail "$path: the path runs from [lindex $pins 0] to [lindex $pins end],\
            but its Startpoint is $point(Startpoint) and its Endpoint $point(Endpoint)"
    }
    if {[lindex $arrivals end] != $arrival} {
        fail "$path: the last pin arrives at [lindex $arrivals end] ns, but the data arrival time is $arrival ns"
    }

    # Required time and slack, which must agree
    set found [lsearch -all -inline -regexp $lines "^\\s*$number\\s+data required time\$"]
    if {[llength $found] == 0} {
        fail "$path: the path section has no data required time"
    }
    set required [lindex $found 0 0]
    set found [lsearch -all -inline -regexp $lines "^\\s*$number\\s+slack \\((MET|VIOLATED)\\)\$"]
    if {[llength $found] != 1} {
        fail "$path: the path section holds [llength $found] slack lines, expected one"
    }
    set slack [lindex $found 0 0]
    if {abs($required - $arrival - $slack) > 0.00015} {
        fail "$path: slack $slack ns is not the required time $required ns less the arrival $arrival ns"
    }

    set words [lmap pin $pins edge $edges {string cat $pin : $edge}]
    return [dict create delay_ns $arrival slack_ns $slack required_ns $required \
        path_from [lindex $pins 0] from_edge [lindex $edges 0] \
        path_to [lindex $pins end] to_edge [lindex $edges end] \
        path_pins $words path_arrivals_ns $arrivals]
}

# Read the limit checks; a check without a table had no limit to check against
proc cohard::block::parse_limits {section path} {
    variable quantity
    lassign $section start lines
    set found [lsearch -all -inline -regexp $lines {^violations }]
    if {[llength $found] != 1} {
        fail "$path: the limits section holds [llength $found] violations lines, expected one"
    }
    set line [lindex $found 0]
    if {![regexp {^violations slew ([0-9]+) capacitance ([0-9]+) fanout ([0-9]+)$} $line -> \
            counts(slew) counts(capacitance) counts(fanout)]} {
        fail "$path: cannot read the line '$line'"
    }

    set limits [dict create]
    foreach check {slew capacitance fanout} {
        set heading [lsearch -exact -all $lines "max $check"]
        if {[llength $heading] > 1} {
            fail "$path: the limits section holds [llength $heading] tables of max $check"
        }
        if {[llength $heading] == 0} {
            if {$counts($check) != 0} {
                fail "$path: $counts($check) max $check violations, but no table of max $check"
            }
            dict set limits $check [dict create limit none violations unchecked]
            continue
        }

        # The table's one row is the pin with least slack
        set index [expr {[lindex $heading 0] + 4}]
        set row [lindex $lines $index]
        if {![regexp "^(\\S+)\\s+($quantity)\\s+($quantity)\\s+($quantity) \\((MET|VIOLATED)\\)\$" \
                $row -> pin limit value slack verdict]} {
            fail "$path:[expr {$start + $index}]: cannot read the max $check row '$row'"
        }
        if {($verdict eq "VIOLATED") != ($counts($check) > 0)} {
            fail "$path: the max $check table says $verdict at $pin, but STA counts $counts($check) violations"
        }
        dict set limits $check [dict create limit $limit violations $counts($check) pin $pin \
            value $value slack $slack]
    }
    return $limits
}

# Read the power report and the input activity behind it
proc cohard::block::parse_power {section path density duty} {
    variable power_number
    lassign $section start lines
    set activities [lsearch -all -inline -regexp $lines {^activity }]
    if {[llength $activities] == 0} {
        fail "$path: the power section lists no input activity"
    }
    foreach line $activities {
        if {![regexp "^activity (\\S+) ($power_number) (\[0-9.\]+) (\\S+)\$" $line -> port given given_duty origin]} {
            fail "$path: cannot read the activity line '$line'"
        }
        if {$origin ne "input" || abs($given - $density) > 1e-6 * $density || abs($given_duty - $duty) > 1e-6} {
            fail "$path: input $port toggles $given per s with duty $given_duty ($origin),\
                expected $density per s with duty $duty (input)"
        }
    }

    set found [lsearch -all -inline -regexp $lines {^Total\s}]
    if {[llength $found] != 1} {
        fail "$path: the power section holds [llength $found] Total rows, expected one"
    }
    set line [lindex $found 0]
    set pattern [string repeat "\\s+($power_number)" 4]
    if {![regexp "^Total$pattern\\s+\[0-9.\]+%\$" $line -> internal switching leakage total]} {
        fail "$path: cannot read the power row '$line'"
    }
    if {abs($internal + $switching + $leakage - $total) > 1e-5 * abs($total)} {
        fail "$path: internal, switching and leakage power do not add up to the total $total W"
    }
    return [dict create power_internal_w $internal power_switching_w $switching \
        power_leakage_w $leakage power_total_w $total]
}

# Read the pin-access counts of a global-route log with the block check's reader; a pin without access fails
proc cohard::block::pin_access {path} {
    if {[catch {
        set counts [cohard::block_check::pin_access $path]
        cohard::block_check::judge_pin_access $counts
    } message]} {
        fail $message
    }
    return [dict create pin_no_access [dict get $counts no_access] pin_count [dict get $counts pins]]
}

# Find the inputs of one block and corner, failing on any that is missing
proc cohard::block::inputs {options block corner} {
    variable power_corner
    set results [file join [dict get $options -root] build block $block results ihp-sg13g2 adder4 base]
    set inputs [dict create]
    foreach {name file} {ODB 6_final.odb SPEF 6_final.spef SDC 6_final.sdc} {
        set path [file join $results $file]
        if {![file isfile $path]} {
            fail "flow result $path of the $block block is missing"
        }
        dict set inputs $name $path
    }
    set liberty [liberty_path $options $block $corner]
    if {![file isfile $liberty]} {
        fail "Liberty $liberty of the $block block is missing"
    }
    dict set inputs LIBERTY $liberty
    dict set inputs POWER [expr {$corner eq $power_corner}]
    return $inputs
}

# Run block/figures.tcl in OpenROAD on one block and corner; returns {text command}
proc cohard::block::run_sta {options inputs block corner} {
    variable project
    set script [file join $project block figures.tcl]
    set openroad [dict get $options -openroad]
    set saved [array get ::env]
    dict for {name value} $inputs {
        set ::env(BLOCK_$name) $value
    }
    try {
        set failed [catch {exec {*}$openroad -no_init -no_splash -exit $script 2>@1} text]
    } finally {
        dict for {name value} $inputs {
            unset ::env(BLOCK_$name)
        }
        array set ::env $saved
    }
    if {$failed} {
        set tail [join [lrange [split $text \n] end-5 end] \n]
        fail "OpenROAD failed on the $block block at $corner:\n$tail"
    }

    set words [lmap name {LIBERTY ODB SPEF SDC POWER} {
        string cat BLOCK_$name= [shown [dict get $inputs $name] $options]
    }]
    set command "[join $words] openroad -no_init -no_splash -exit block/figures.tcl"
    return [list $text $command]
}

proc cohard::block::liberty_path {options block corner} {
    if {$block eq "cohard"} {
        return [file join [dict get $options -root] lib cohard_$corner.lib]
    }
    return [file join [dict get $options -flow-home] platforms ihp-sg13g2 lib sg13g2_stdcell_$corner.lib]
}

# Turn one run's output into its figures
proc cohard::block::figures {text path block corner} {
    variable power_corner
    variable taps
    variable fillers
    variable activity
    variable duty
    set needed {design clock units annotation path limits}
    if {$corner eq $power_corner} {
        lappend needed power
    }
    set parts [sections $text $path $needed]

    set design [parse_design [dict get $parts design] $path]
    set figures [dict create block $block corner $corner]
    lassign [parse_clock [dict get $parts clock] $path] clock period
    dict set figures clock_period_ns $period
    check_units [dict get $parts units] $path
    check_annotation [dict get $parts annotation] $path
    set figures [dict merge $figures [parse_path [dict get $parts path] $path]]
    if {$corner eq $power_corner} {
        set density [expr {$activity / ($period * 1e-9)}]
        set figures [dict merge $figures [parse_power [dict get $parts power] $path $density $duty]]
    }
    foreach key {core_area_um2 die_area_um2} {
        dict set figures $key [format %.4f [dict get $design $key]]
    }
    set counts [count_cells [dict get $design masters] [dict get $design dbu] \
        [dict get $taps $block] [dict get $fillers $block] $path]
    dict set counts logic_area_um2 [format %.4f [dict get $counts logic_area_um2]]
    set figures [dict merge $figures $counts]
    dict set figures utilization_pct [format %.1f \
        [expr {100.0 * [dict get $counts logic_area_um2] / [dict get $design core_area_um2]}]]
    set limits [parse_limits [dict get $parts limits] $path]
    foreach {check name} {slew slew capacitance cap fanout fanout} {
        dict set figures ${name}_violations [dict get $limits $check violations]
        dict set figures ${name}_limit [dict get $limits $check limit]
    }
    return $figures
}

# Write a figures file. Each line holds a figure name, one space and its
# value, with times in ns, areas in um2 and power in W. path_pins is the
# worst path as space-separated pin:edge words (edge rise or fall), and
# path_arrivals_ns holds the arrival time at each of those pins. A
# *_violations value is a count, or unchecked when STA found no limit, and
# *_limit is the limit at the pin with least slack, or none. The power
# figures are written at typ_1p20V_25C only.
proc cohard::block::write_figures {path figures} {
    set text ""
    dict for {name value} $figures {
        if {[string trim $value] eq ""} {
            fail "figure $name of $path has no value"
        }
        append text "$name [join $value]\n"
    }
    write_file $path $text
}

# Read the revision line of a Liberty file
proc cohard::block::revision {path} {
    set text [read_file $path Liberty]
    if {![regexp {revision\s*:\s*"\$Revision:\s*(\S+)\s*\$"} $text -> revision]} {
        fail "Liberty $path has no revision line"
    }
    return $revision
}

# Tell how the flow platform's kit Liberty compares with the kit's own copy
proc cohard::block::kit_liberty_text {options} {
    variable corners
    set notes {}
    foreach corner $corners {
        set used [liberty_path $options kit $corner]
        set own [file join [dict get $options -pdk-root] ihp-sg13g2 libs.ref sg13g2_stdcell lib \
            sg13g2_stdcell_$corner.lib]
        if {[read_file $used Liberty] eq [read_file $own Liberty]} {
            lappend notes "$corner is identical to the kit's own copy in [shown $own $options]"
        } else {
            lappend notes "$corner (revision [revision $used]) differs from the kit's own copy in\
                [shown $own $options] (revision [revision $own])"
        }
    }
    return $notes
}

# Read the commit and the folders of the design that have uncommitted changes
proc cohard::block::commit {} {
    variable project
    set folders {block lib lef cells layout}
    if {[catch {exec git -C $project rev-parse --short HEAD 2>@1} hash]} {
        fail "cannot read the commit of $project: $hash"
    }
    if {[catch {exec git -C $project status --porcelain -- {*}$folders 2>@1} changes]} {
        fail "cannot read the working tree state of $project: $changes"
    }
    set changed {}
    foreach line [split $changes \n] {
        if {$line ne ""} {
            lappend changed [lindex [file split [string range $line 3 end]] 0]/
        }
    }
    set changed [lsort -unique $changed]
    if {[llength $changed] == 0} {
        return "commit $hash, with no uncommitted changes in [join [lmap folder $folders {string cat $folder/}] {, }]"
    }
    return "commit $hash, with uncommitted changes in [join $changed {, }]"
}

proc cohard::block::ratio {cohard kit} {
    if {![string is double -strict $cohard] || ![string is double -strict $kit] || $kit == 0} {
        return "n/a"
    }
    return [format %.2f [expr {double($cohard) / $kit}]]
}

# Format a violation count, or say that there was no limit
proc cohard::block::violation_text {figures check} {
    set count [dict get $figures ${check}_violations]
    if {$count eq "unchecked"} {
        return "no limit"
    }
    return $count
}

proc cohard::block::micro {watts} {
    return [format %.3f [expr {$watts * 1e6}]]
}

# Compose the Markdown report from the figures of both blocks
proc cohard::block::report {all provenance_list} {
    variable corners
    variable power_corner
    variable activity
    variable duty
    array set provenance $provenance_list
    set typ [lindex $corners 0]
    set period [format %g [dict get $all cohard $typ clock_period_ns]]
    set per_ns [format %g [expr {$activity / $period}]]

    set text "# adder4 block\n\n"
    append text "The adder4 block is a 4-bit ripple-carry adder (inputs a, b and ci, outputs s and co)\
        that OpenROAD-flow-scripts places and routes twice on the IHP SG13G2 kit.\
        The cohard block is the structural netlist block/adder4/adder4.v in cohard cells,\
        on a copy of the kit's platform with the cohard views (build/block/platform), and is made with `make block`.\
        Buffer insertion and timing repair are left out of its flow, because the library has no buffer cell.\
        The kit block is block/adder4/adder4_behavioural.v, synthesized by the flow into the kit's\
        sg13g2_stdcell cells on the kit's own platform, and is made with `make block-kit`.\
        Both blocks use the constraints of block/adder4/adder4.sdc, a core utilization target of 45 %\
        and no port buffers.\n\n"

    # Figures table
    append text "## Figures\n\n"
    append text "| Figure | cohard | kit | cohard/kit |\n|---|---|---|---|\n"
    set rows {
        "Core area (um²)" core_area_um2 1
        "Core utilization by logic cells (%)" utilization_pct 0
        "Logic cells" logic_cells 1
        "Logic cell area (um²)" logic_area_um2 1
        "Tap and end cells" tap_cells 0
        "Filler and decap cells" filler_cells 0
    }
    foreach {title key shown_ratio} $rows {
        set values [lmap block {cohard kit} {dict get $all $block $typ $key}]
        append text "| $title | [join $values { | }] | [expr {$shown_ratio ? [ratio {*}$values] : "n/a"}] |\n"
    }
    foreach corner $corners {
        set values [lmap block {cohard kit} {dict get $all $block $corner delay_ns}]
        append text "| Worst path delay at $corner (ns) | [join $values { | }] | [ratio {*}$values] |\n"
        set values [lmap block {cohard kit} {
            set figures [dict get $all $block $corner]
            string cat "[dict get $figures path_from] [dict get $figures from_edge] to\
                [dict get $figures path_to] [dict get $figures to_edge]"
        }]
        append text "| Worst path at $corner | [join $values { | }] | n/a |\n"
        set values [lmap block {cohard kit} {dict get $all $block $corner slack_ns}]
        append text "| Slack at $corner against the $period ns clock (ns) | [join $values { | }] | n/a |\n"
    }
    foreach {title check} {"Max slew violations" slew "Max capacitance violations" cap \
            "Max fanout violations" fanout} {
        foreach corner $corners {
            set values [lmap block {cohard kit} {violation_text [dict get $all $block $corner] $check}]
            append text "| $title at $corner | [join $values { | }] | n/a |\n"
        }
    }
    foreach {title key} {Internal power_internal_w Switching power_switching_w Leakage power_leakage_w \
            Total power_total_w} {
        set values [lmap block {cohard kit} {dict get $all $block $power_corner $key}]
        set shown_values [lmap value $values {micro $value}]
        append text "| $title power at $power_corner (uW) | [join $shown_values { | }] | [ratio {*}$values] |\n"
    }
    set values [lmap block {cohard kit} {
        set figures [dict get $all $block $typ]
        string cat "[dict get $figures pin_no_access] of [dict get $figures pin_count]"
    }]
    append text "| Standard-cell pins without an access point (#stdCellPinNoAp of #stdCellPinCnt) |\
        [join $values { | }] | n/a |\n\n"

    # Conditions behind the figures
    append text "Areas come from the final ODB, and the logic cell area is the sum of the logic cells'\
        LEF footprints. The flow sizes the core from the synthesized cell area and the 45 % target, then\
        rounds it down to whole rows of each library's height, so the two cores end at different\
        utilizations. The logic cell area compares the libraries' density, and the\
        core area includes the rounding. The dies differ by their margins (2 um for cohard, the kit\
        platform's 17.5 um) and are not compared. Tap and end cells and fillers are counted apart from the logic cells,\
        and the kit's decap cells count as fillers.\
        Timing comes from OpenSTA inside OpenROAD on 6_final.odb with 6_final.sdc, each block's own\
        Liberty at the corner named, and the flow's 6_final.spef.\
        The flow extracts the parasitics once, so both corners use the same SPEF.\
        With input and output delays of 0, the data arrival time at the end of the worst path is\
        the path delay. No limit means that STA found no limit to check against in the Liberty or the SDC.\
        The kit block's Liberty is the flow platform's copy,\
        because its flow was run with it: [join $provenance(kit_liberty) {, and }].\n\n"
    append text "Power is given at 1.2 V and $power_corner only. Every input port toggles with an\
        activity of $activity per $period ns clock period, that is $per_ns transitions per ns,\
        with a duty of $duty, and OpenSTA propagates the activity through the cell functions.\
        The propagation takes the inputs as independent, so the transition density at an XOR output is\
        the sum of its inputs' densities. The figure is therefore the power of inputs that toggle one at\
        a time, and it overstates the power of inputs that change together on one clock edge. The second\
        simulation in ngspice (`make block-check`, committed as reports/block_spice.txt) measures the\
        cohard block both ways.\
        Switching power counts the nets that cell outputs drive, which include the output loads\
        of the SDC, but not the nets that the input ports drive, because OpenSTA books switching power\
        on the driving cell and an input port has none. Leakage includes every cell with a Liberty\
        leakage figure, fillers and decap cells too, and OpenSTA files the kit's decap cells under\
        its clock group because they have no output. The total here is the sum over all groups.\n\n"

    # Worst paths pin by pin
    append text "## Worst paths at $typ\n\n"
    foreach block {cohard kit} {
        set figures [dict get $all $block $typ]
        append text "The worst path of the $block block runs from [dict get $figures path_from]\
            to [dict get $figures path_to].\n\n"
        append text "| Pin | Edge | Arrival (ns) |\n|---|---|---|\n"
        foreach word [dict get $figures path_pins] arrival [dict get $figures path_arrivals_ns] {
            set colon [string last : $word]
            append text "| [string range $word 0 [expr {$colon - 1}]] |\
                [string range $word [expr {$colon + 1}] end] | $arrival |\n"
        }
        append text \n
    }

    append text "## Not compared\n\n"
    append text "The report compares setup timing only, and no hold or minimum-delay paths.\
        The slow corner uses the parasitics of the one extraction, and no fast corner is run.\
        Power is vectorless, at the typical corner only, and leaves out the input ports' nets.\
        The two netlists differ in structure (a hand-mapped ripple of full adders against the flow's\
        synthesis), so the ratios compare the two libraries together with their netlists.\
        The cohard block's DRC and LVS are checked by the routed check of `signoff run`,\
        the kit block's are not checked, and neither block's antennas or IR drop are checked here.\
        The report does not measure the guard rings' effect on single-event upsets.\n\n"

    append text "## How the figures were made\n\n"
    append text "This report is written by block/report.tcl (`make block-report`).\
        The figures come from $provenance(commit), with OpenROAD $provenance(version).\
        The blocks were made with `make block` and `make block-kit`, and the figures with these commands,\
        whose outputs and figures files are kept in [shown $provenance(folder)]:\n\n"
    foreach command $provenance(commands) {
        append text "    $command\n"
    }
    return $text
}

proc cohard::block::usage {} {
    fail "usage: tclsh block/report.tcl ?-root DIR? ?-figures DIR? ?-openroad COMMAND?\
        ?-flow-home DIR? ?-pdk-root DIR? OUT.md"
}

proc cohard::block::main {arguments} {
    variable project
    variable corners
    set options [dict create -root $project -openroad openroad]
    foreach {option name} {-flow-home FLOW_HOME -pdk-root PDK_ROOT} {
        if {[info exists ::env($name)]} {
            dict set options $option $::env($name)
        }
    }
    set words {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        if {$word in {-root -figures -openroad -flow-home -pdk-root}} {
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
    set out [lindex $words 0]
    foreach {option name} {-flow-home FLOW_HOME -pdk-root PDK_ROOT} {
        if {![dict exists $options $option]} {
            fail "$name is not set and no $option was given"
        }
    }
    if {![dict exists $options -figures]} {
        dict set options -figures [file join [dict get $options -root] build block figures]
    }
    set folder [dict get $options -figures]

    # Check the tool and the tree before the runs
    set openroad [dict get $options -openroad]
    if {[auto_execok [lindex $openroad 0]] eq ""} {
        fail "[lindex $openroad 0] is not on the PATH"
    }
    if {[catch {exec {*}$openroad -version 2>@1} version] || [string trim $version] eq ""} {
        fail "cannot read the OpenROAD version: $version"
    }
    set provenance(version) [string trim $version]
    set provenance(commit) [commit]
    set provenance(kit_liberty) [kit_liberty_text $options]
    set provenance(folder) $folder

    # Check every input before the first run
    set access [dict create]
    foreach block {cohard kit} {
        set log [file join [dict get $options -root] build block $block logs ihp-sg13g2 adder4 base 5_1_grt.log]
        dict set access $block [pin_access $log]
        foreach corner $corners {
            dict set inputs $block $corner [inputs $options $block $corner]
        }
    }

    # Run STA on each block and corner
    set all [dict create]
    set outputs [dict create]
    set commands {}
    foreach block {cohard kit} {
        foreach corner $corners {
            set path [file join $folder ${block}_$corner.sta.txt]
            lassign [run_sta $options [dict get $inputs $block $corner] $block $corner] text command
            lappend commands $command
            set figures [figures $text $path $block $corner]
            set figures [dict merge $figures [dict get $access $block]]
            dict set all $block $corner $figures
            dict set outputs $path $text
            puts "block_report: $block $corner, delay [dict get $figures delay_ns] ns\
                from [dict get $figures path_from] to [dict get $figures path_to],\
                slack [dict get $figures slack_ns] ns"
        }
    }
    lappend commands "tclsh block/report.tcl [join [lmap word $arguments {shown $word $options}]]"
    set provenance(commands) $commands
    set text [report $all [array get provenance]]

    # Write everything once all has been read
    dict for {path output} $outputs {
        write_file $path $output
    }
    foreach block {cohard kit} {
        foreach corner $corners {
            set path [file join $folder ${block}_$corner.figures]
            write_figures $path [dict get $all $block $corner]
            puts "block_report: wrote [shown $path $options]"
        }
    }
    write_file $out $text
    puts "block_report: wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cohard::block::main $argv} message]} {
        puts stderr "block_report: $message"
        exit 1
    }
    exit 0
}
