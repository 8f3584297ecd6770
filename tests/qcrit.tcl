# Critical-charge bench tests

source [file join $root char qcrit.tcl]

set qcrit_cases [file join $cases qcrit]
set qcrit_description [file join $qcrit_cases standin qcrit_standin.tcl]

# Run a command with some environment variables set, or unset where the
# value is empty, and put them back afterwards
proc with_environment {settings command} {
    global env
    set saved {}
    foreach {name value} $settings {
        dict set saved $name [expr {[info exists env($name)] ? [list $env($name)] : {}}]
        if {$value eq ""} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    try {
        return [uplevel 1 $command]
    } finally {
        dict for {name value} $saved {
            if {[llength $value] == 0} {
                unset -nocomplain env($name)
            } else {
                set env($name) [lindex $value 0]
            }
        }
    }
}

# Run the bench on the stand-in cell with one netlist; returns
# {exit_status output table}, the table empty when none was written
proc qcrit_bench {name netlist {path_folder ""}} {
    global env root scratch qcrit_cases qcrit_description
    set folder [file join $scratch qcrit $name]
    file delete -force $folder
    file mkdir $folder
    set settings [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $qcrit_cases header.spice] \
        SIGNOFF_NETLIST $netlist SPICE_USERINIT_DIR $folder]
    if {$path_folder ne ""} {
        lappend settings PATH $path_folder:$env(PATH)
    }
    lassign [with_environment $settings \
        [list run_script [file join $root char qcrit.tcl] qcrit_standin $qcrit_description]] status output
    set table [file join $folder qcrit.tsv]
    set rows [expr {[file exists $table] ? [lrange [split [string trim [read_text $table]] \n] 1 end] : {}}]
    return [list $status $output $rows]
}

proc qcrit_row {rows node vector} {
    foreach row $rows {
        lassign [split $row \t] row_node row_vector - strike result
        if {$row_node eq $node && $row_vector eq $vector} {
            return [list $strike $result]
        }
    }
    error "no row for node $node vector $vector in:\n[join $rows \n]"
}

# Search edges, through ngspice

setup "find ngspice for the bench tests" {
    need_tool ngspice
}

test "qcrit: a threshold of 0.3 fC, just past 0, holds nothing above 0 fC" {
    lassign [qcrit_bench near_zero [file join $qcrit_cases near_zero.spice]] status output rows
    check_equal $status 0 "exit status ($output)"
    check_equal [qcrit_row $rows s A=0] {nmos 0} "node s, A=0"
    if {![regexp {(?n)^min_fc = 0$} $output]} {
        error "no 'min_fc = 0' in:\n$output"
    }
}

test "qcrit: a threshold of 127.8 fC, just short of 128, holds 127.5 fC" {
    lassign [qcrit_bench near_128 [file join $qcrit_cases near_128.spice]] status output rows
    check_equal $status 0 "exit status ($output)"
    check_equal [qcrit_row $rows s A=1] {nmos 127.5} "node s, A=1"
}

test "qcrit: a node that moves but flips nothing at 128 fC is above 128 fC" {
    lassign [qcrit_bench above_128 [file join $qcrit_cases above_128.spice]] status output rows
    check_equal $status 0 "exit status ($output)"
    check_equal [qcrit_row $rows s A=0] {nmos above_128} "node s, A=0"
    if {![regexp {(?n)^min_fc = 128$} $output]} {
        error "no 'min_fc = 128' in:\n$output"
    }
}

test "qcrit: a PMOS-drain strike pushes a low output up, 12.6 fC on 21 fF" {
    lassign [qcrit_bench pmos_low [file join $qcrit_cases pmos_low.spice]] status output rows
    check_equal $status 0 "exit status ($output)"
    check_equal [qcrit_row $rows Y A=0] {pmos 12.5} "node Y, A=0"
    check_equal [qcrit_row $rows s A=1] {nmos above_128} "node s, A=1"
}

test "qcrit: a node with only PMOS drains, held high, is reported as no upset" {
    lassign [qcrit_bench no_upset [file join $qcrit_cases near_zero.spice]] status output rows
    check_equal [qcrit_row $rows Y A=0] {- no_upset} "node Y, A=0"
    check_equal [qcrit_row $rows Y A=1] {- no_upset} "node Y, A=1"
}

# Least over vectors, in both orders

test "qcrit: the least over vectors is taken when the first vector is lower" {
    lassign [qcrit_bench low_at_a0 [file join $qcrit_cases low_at_a0.spice]] status output rows
    check_equal $status 0 "exit status ($output)"
    check_equal [qcrit_row $rows s A=0] {nmos 12.5} "node s, A=0"
    check_equal [qcrit_row $rows s A=1] {nmos 25} "node s, A=1"
    if {![regexp {(?n)^node s: 12.5 fC, vector A=0, nmos strike$} $output]} {
        error "node s is not reported at 12.5 fC, vector A=0:\n$output"
    }
}

test "qcrit: the least over vectors is taken when the second vector is lower" {
    lassign [qcrit_bench low_at_a1 [file join $qcrit_cases low_at_a1.spice]] status output rows
    check_equal $status 0 "exit status ($output)"
    if {![regexp {(?n)^node s: 12.5 fC, vector A=1, nmos strike$} $output]} {
        error "node s is not reported at 12.5 fC, vector A=1:\n$output"
    }
    if {![regexp {(?n)^min_fc = 12.5$} $output]} {
        error "no 'min_fc = 12.5' in:\n$output"
    }
}

test "qcrit: least picks the smaller charge in both row orders" {
    set low {0 1.2 nmos 12}
    set high {1 0 pmos 24}
    check_equal [lindex [qcrit::least [list $low $high]] 0] 12 "low first"
    check_equal [lindex [qcrit::least [list $high $low]] 0] 12 "low last"
    check_equal [lindex [qcrit::least [list {0 1.2 nmos above_128} {1 0 - no_upset}]] 0] above_128 \
        "above 128 fC over no upset"
    check_equal [lindex [qcrit::least [list {1 0 - no_upset} {0 1.2 nmos above_128}]] 0] above_128 \
        "no upset first"
    check_equal [lindex [qcrit::least [list {0 1.2 nmos above_128} $high]] 0] 24 "a charge over above 128 fC"
}

test "qcrit: the cell's least node is taken in both orders" {
    check_equal [qcrit::cell_least {21 13.5 no_upset}] 13.5 "low second"
    check_equal [qcrit::cell_least {13.5 21 above_128}] 13.5 "low first"
    check_equal [qcrit::cell_least {no_upset above_128}] above_128 "only a lower bound"
    check_error {qcrit::cell_least {no_upset no_upset}} {"no drain node can be upset"}
}

# Missing and garbled input, each of which must stop the bench

proc qcrit_must_fail {name netlist fake expected} {
    global qcrit_cases
    set path_folder [expr {$fake eq "" ? "" : [file join $qcrit_cases $fake]}]
    lassign [qcrit_bench $name [file join $qcrit_cases $netlist] $path_folder] status output rows
    check_equal $status 1 "exit status ($output)"
    if {[string first $expected $output] < 0} {
        error "output lacks '$expected':\n$output"
    }
}

set qcrit_failing 0
foreach {title netlist fake expected} {
    "a node that 128 fC does not move towards the other rail" still.spice ""
        "moved neither an output nor the node"
    "a missing netlist" no_such_netlist.spice ""
        "no_such_netlist.spice is missing"
    "a drain net that the netlist lacks" no_node.spice ""
        "node s of qcrit_standin is not a transistor terminal in the netlist"
    "a drain net that only a wiring capacitor touches" only_wiring.spice ""
        "node s of qcrit_standin is not a transistor terminal in the netlist"
    "an output between the rails" mid_output.spice ""
        "an output sits at 0.6 V in vector 0, between the rails"
    "an ngspice error" unknown_subckt.spice ""
        "unknown subckt: xdut.xmissing"
    "ngspice that exits with status 1, whatever it printed" near_zero.spice fake_ngspice_exit
        "ngspice failed"
    "a garbled ngspice row" near_zero.spice fake_ngspice_garbled
        "cannot read log line 1 'qcrit_row 0 1.2 nmos twelve'"
} {
    incr qcrit_failing
    test "qcrit: $title fails the bench" [list qcrit_must_fail failing_$qcrit_failing $netlist $fake $expected]
}

test "qcrit: the log reader refuses short logs, unknown rows and ngspice errors" {
    check_error {qcrit::parse_log "qcrit_row 0 1.2 nmos 12\n" s 1 1} {"stopped before its last vector"}
    check_error {qcrit::parse_log "qcrit_row 0 1.2 nmos 12\nqcrit_done\n" s 2 1} {"covers 1 of 2 vectors"}
    check_error {qcrit::parse_log "qcrit_row 0 1.2 nmos 12 fC\nqcrit_done\n" s 1 1} {"cannot read log line 1"}
    check_error {qcrit::parse_log "qcrit_row 0 1.2 none 12\nqcrit_done\n" s 1 1} {"cannot read log line 1"}
    check_error {qcrit::parse_log "qcrit_row 3 1.2 nmos 12\nqcrit_done\n" s 2 1} {"cannot read log line 1"}
    check_error {qcrit::parse_log "qcrit_row 0 1.2 nmos 128\nqcrit_done\n" s 1 1} {"cannot read log line 1"}
    check_error {qcrit::parse_log "qcrit_rows 0 1.2 nmos 12\nqcrit_done\n" s 1 1} {"cannot read log line 1"}
    check_error {qcrit::parse_log "Error: no such vector qc_low1\nqcrit_done\n" s 1 1} {"ngspice says"}
    check_error {qcrit::parse_log "Warning from checkvalid: vector out_y is not available\n" s 1 1} \
        {"ngspice says"}
    check_error {qcrit::parse_log "qcrit_outputs 0 1.2\nqcrit_done\n" s 1 1} {"cannot read log line 1"}
    check_error {qcrit::parse_log "qcrit_supply 1.2\nqcrit_outputs 0 1.2 0\nqcrit_done\n" s 1 1} \
        {"cannot read log line 2"}
    check_equal [qcrit::parse_log "qcrit_row 0 1.2 nmos 12\nqcrit_row 0 1.2 pmos above_128\nqcrit_done\n" s 1 1] \
        {{0 1.2 nmos 12} {0 1.2 pmos above_128}} "rows of a mid-rail node"
}

test "qcrit: a strike that integrates more than 1 % off 128 fC fails, one inside passes" {
    check_error {qcrit::parse_log "qcrit_charge 0 nmos -129.3\n" s 1 1} {"integrates to -129.3 fC"}
    check_error {qcrit::parse_log "qcrit_charge 0 pmos 126.7\n" s 1 1} {"integrates to 126.7 fC"}
    check_equal [qcrit::parse_log "qcrit_charge 0 pmos 129.2\nqcrit_charge 0 nmos -126.8\nqcrit_row 0 1.2 nmos 12\nqcrit_done\n" s 1 1] \
        {{0 1.2 nmos 12}} "rows within 1 %"
}

test "qcrit: an output level 10 % inside a rail passes, one just past it fails" {
    set log "qcrit_supply 1.0\nqcrit_outputs 0 0.09 0.91\nqcrit_row 0 1.0 nmos 12\nqcrit_done\n"
    check_equal [qcrit::parse_log $log s 1 2] {{0 1.0 nmos 12}} "outputs at 0.09 V and 0.91 V"
    check_error {qcrit::parse_log "qcrit_supply 1.0\nqcrit_outputs 0 0.11\n" s 1 1} {"sits at 0.11 V"}
    check_error {qcrit::parse_log "qcrit_supply 1.0\nqcrit_outputs 0 0.89\n" s 1 1} {"sits at 0.89 V"}
}

test "qcrit: the bench without SIGNOFF_DIR stops" {
    set settings [list SIGNOFF_DIR "" SIGNOFF_HEADER [file join $qcrit_cases header.spice] \
        SIGNOFF_NETLIST [file join $qcrit_cases near_zero.spice]]
    lassign [with_environment $settings \
        [list run_script [file join $root char qcrit.tcl] qcrit_standin $qcrit_description]] status output
    check_equal $status 1 "exit status"
    if {[string first "SIGNOFF_DIR is not set" $output] < 0} {
        error "unexpected output:\n$output"
    }
}

# Deck pieces

test "qcrit: an inner node becomes the last port of the struck copy, a port stays as it is" {
    set text ".subckt cell A Y VDD VSS\nM1 n A VSS VSS nch\nM2 Y n VSS VSS nch\nCw0 w VSS 1f\n.ends cell\n"
    set inner [qcrit::struck_subcircuit $text cell n]
    check_equal [dict get $inner ports] {A Y VDD VSS n} "ports with an inner node"
    set port [qcrit::struck_subcircuit $text cell Y]
    check_equal [dict get $port ports] {A Y VDD VSS} "ports with an output node"
    check_error {qcrit::struck_subcircuit $text other n} {"no complete subcircuit other"}
    check_error {qcrit::struck_subcircuit $text cell w} {"node w of cell is not a transistor terminal"}
}

test "qcrit: the vectors count up with the first input as the high bit" {
    check_equal [qcrit::vectors {A B}] {{0 0} {0 1} {1 0} {1 1}} "two inputs"
    check_equal [qcrit::vector_label {G P CI} {0 1 1}] G=0,P=1,CI=1 label
}

test "qcrit: the strike is pulled from an NMOS-drain node and pushed into a PMOS-drain node" {
    set nmos [join [qcrit::strike_lines 0 nmos Y] \n]
    set pmos [join [qcrit::strike_lines 0 pmos Y] \n]
    if {![regexp {let qc_amp = -1 \* 128 \* 1e-15 / 4.5e-11} $nmos]} {
        error "the NMOS-drain strike does not start at -128 fC over 45 ps:\n$nmos"
    }
    if {![regexp {let qc_amp = 1 \* 128 \* 1e-15 / 4.5e-11} $pmos]} {
        error "the PMOS-drain strike does not start at +128 fC over 45 ps:\n$pmos"
    }
}
