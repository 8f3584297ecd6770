# Carry-lead bench tests

source [file join $root char carry_lead.tcl]

set carry_cases [file join $cases carry_lead]

# Run the bench on one stand-in netlist; returns {exit_status output figures}
proc carry_bench {name netlist {path_folder ""} {header header.spice}} {
    global env root scratch carry_cases
    set folder [file join $scratch carry_lead $name]
    file delete -force $folder
    file mkdir $folder
    set settings [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $carry_cases $header] \
        SIGNOFF_NETLIST [file join $carry_cases $netlist] SIGNOFF_VDD "" SPICE_USERINIT_DIR $folder]
    if {$path_folder ne ""} {
        lappend settings PATH [file join $carry_cases $path_folder]:$env(PATH)
    }
    lassign [with_environment $settings [list run_script [file join $root char carry_lead.tcl]]] status output
    return [list $status $output [carry_figures $output]]
}

# Figures printed as 'name = number'
proc carry_figures {output} {
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

proc carry_must_fail {name netlist fake header expected} {
    lassign [carry_bench $name $netlist $fake $header] status output
    check_equal $status 1 "exit status ($output)"
    if {[string first $expected $output] < 0} {
        error "output lacks '$expected':\n$output"
    }
}

# Lead formula

test "carry_lead: CI 30 ps against P 40 ps leads by 25 %" {
    check_equal [format %.3f [carry_lead::lead 40e-12 30e-12]] 25.000 "lead"
}

test "carry_lead: CI 40 ps against P 30 ps gives a negative lead of 33.3 %" {
    check_equal [format %.3f [carry_lead::lead 30e-12 40e-12]] -33.333 "lead"
}

test "carry_lead: a delay at zero or garbled stops the lead, one just above zero passes" {
    check_error {carry_lead::lead 0 30e-12} {"t_P is 0, so CO rose before the input reached half swing"}
    check_error {carry_lead::lead 40e-12 -1e-15} {"t_CI is -1e-15"}
    check_error {carry_lead::lead 40e-12 thirty} {"t_CI is 'thirty', not a number"}
    check_equal [format %.3f [carry_lead::lead 40e-12 4e-15]] 99.990 "lead at 4 fs"
}

# Deck pieces

test "carry_lead: an 18.6 ps transition from 20 % to 80 % is a 31 ps ramp" {
    check_equal [format %.3f [expr {[carry_lead::ramp] * 1e12}]] 31.000 "ramp"
}

test "carry_lead: the deck drives each case at half swing with one thread" {
    set text [carry_lead::deck cohard_ao21_1 {G P CI CO VDD VSS} 1.08 header.spice cells.spice]
    foreach pattern {
        {(?n)^Vcase_p_P case_p_P 0 PWL\(0 0 100e-12 0 1.31e-10 1.08\)$}
        {(?n)^Vcase_p_CI case_p_CI 0 1.08$}
        {(?n)^Vcase_ci_CI case_ci_CI 0 PWL\(0 0 100e-12 0 1.31e-10 1.08\)$}
        {(?n)^Vcase_ci_P case_ci_P 0 1.08$}
        {(?n)^Vcase_ci_G case_ci_G 0 0$}
        {(?n)^xcase_ci case_ci_G case_ci_P case_ci_CI case_ci_CO supply 0 cohard_ao21_1$}
        {(?n)^Cload_case_ci case_ci_CO 0 1e-15$}
        {(?n)^set num_threads=1$}
        {(?n)^meas tran cl_delay_case_ci trig v\(case_ci_CI\) val=0.54 rise=1 targ v\(case_ci_CO\) val=0.54 rise=1$}
    } {
        if {![regexp $pattern $text]} {
            error "the deck lacks a line like $pattern:\n$text"
        }
    }
}

test "carry_lead: the cell is wired by port name, whatever the port order" {
    set text [carry_lead::deck cohard_ao21_1 {VSS VDD CO CI P G} 1.2 header.spice cells.spice]
    if {![regexp {(?n)^xcase_p 0 supply case_p_CO case_p_CI case_p_P case_p_G cohard_ao21_1$} $text]} {
        error "case P is not wired by port name:\n$text"
    }
}

test "carry_lead: a port too many or one missing stops the deck" {
    check_error {carry_lead::deck cohard_ao21_1 {G P CI CO VDD VSS VPW} 1.2 h n} {"port VPW of cohard_ao21_1 is none of"}
    check_error {carry_lead::deck cohard_ao21_1 {G P CO VDD VSS} 1.2 h n} {"cohard_ao21_1 in the netlist has no port CI"}
}

test "carry_lead: the ports come from the subcircuit line, continuation lines too" {
    set text "* cells\n.subckt cohard_inv_1 A Y VDD VSS\n.ends\n.SUBCKT cohard_ao21_1 G P CI\n+ CO VDD VSS\n.ends\n"
    check_equal [carry_lead::ports $text cohard_ao21_1] {G P CI CO VDD VSS} "ports"
    check_error {carry_lead::ports $text cohard_fa_1} {"the netlist holds no subcircuit cohard_fa_1"}
}

test "carry_lead: the supply comes from the header, else from SIGNOFF_VDD" {
    check_equal [carry_lead::supply "* corner\n.param vddio=3.0 vdd=1.08\n" 1.2] 1.08 "header"
    check_equal [carry_lead::supply "* corner\n.temp 125\n" 1.2] 1.2 "SIGNOFF_VDD"
    check_error {carry_lead::supply "* corner\n" ""} {"the header has no .param vdd and SIGNOFF_VDD is not set"}
    check_error {carry_lead::supply ".param vdd={supply}\n" 1.2} {"the header's .param vdd is '{supply}'"}
    check_error {carry_lead::supply "* corner\n" 0} {"SIGNOFF_VDD is '0', not a positive number"}
}

# Log reader, at 1.2 V where 10 % of a rail is 0.12 V

test "carry_lead: the log reader takes both cases" {
    set log "carry_lead_case P 4E-11 0 1.2\ncarry_lead_case CI 3E-11 1e-8 1.19\ncarry_lead_done\n"
    check_equal [carry_lead::parse_log $log 1.2] {P {4E-11 0 1.2} CI {3E-11 1e-8 1.19}} "cases"
}

test "carry_lead: CO 10 % inside a rail passes, just past it fails" {
    set log "carry_lead_case P 4E-11 0.119 1.081\ncarry_lead_case CI 3E-11 0 1.2\ncarry_lead_done\n"
    check_equal [dict get [carry_lead::parse_log $log 1.2] P] {4E-11 0.119 1.081} "inside"
    check_error {carry_lead::parse_log "carry_lead_case P 4E-11 0.121 1.2\ncarry_lead_case CI 3E-11 0 1.2\ncarry_lead_done\n" 1.2} \
        {"case P: CO sits at 0.121 V before the edge, not within 10 % of VSS"}
    check_error {carry_lead::parse_log "carry_lead_case P 4E-11 0 1.2\ncarry_lead_case CI 3E-11 0 1.079\ncarry_lead_done\n" 1.2} \
        {"case CI: CO ends at 1.079 V, not within 10 % of VDD"}
}

test "carry_lead: the log reader refuses short, garbled and doubled logs and ngspice errors" {
    check_error {carry_lead::parse_log "carry_lead_case P 4E-11 0 1.2\ncarry_lead_case CI 3E-11 0 1.2\n" 1.2} \
        {"stopped before the end of its deck"}
    check_error {carry_lead::parse_log "carry_lead_case P 4E-11 0 1.2\ncarry_lead_done\n" 1.2} \
        {"the log has no delay for case CI"}
    check_error {carry_lead::parse_log "carry_lead_case P 0 1.2\ncarry_lead_done\n" 1.2} {"cannot read log line 1"}
    check_error {carry_lead::parse_log "carry_lead_case G 4E-11 0 1.2\ncarry_lead_done\n" 1.2} {"cannot read log line 1"}
    check_error {carry_lead::parse_log "carry_lead_case P 4E-11 0 1.2\ncarry_lead_case P 4E-11 0 1.2\n" 1.2} \
        {"case P appears twice"}
    check_error {carry_lead::parse_log "carry_lead_cases P 4E-11 0 1.2\n" 1.2} {"cannot read log line 1"}
    check_error {carry_lead::parse_log "Error: no such vector case_p_co\ncarry_lead_done\n" 1.2} {"ngspice says"}
    check_error {carry_lead::parse_log "Error: measure  cl_delay_case_ci  trig(TARG) : out of interval\n" 1.2} \
        {"case CI: CO never rose through 0.6 V within 1000 ps"}
}

# Whole bench, through ngspice

setup "find ngspice for the carry-lead tests" {
    need_tool ngspice
}

test "carry_lead: a stand-in with CI 30 ps and P 40 ps prints a lead of 25 %" {
    puts "carry_lead: stand-in runs through ngspice"
    lassign [carry_bench ci_first ci_first.spice] status output figures
    check_equal $status 0 "exit status ($output)"
    check_equal $figures {t_p_ps 40.000 t_ci_ps 30.000 lead_pct 25.000} "figures"
}

test "carry_lead: a stand-in with P 30 ps and CI 40 ps prints a negative lead" {
    lassign [carry_bench p_first p_first.spice] status output figures
    check_equal $status 0 "exit status ($output)"
    check_equal $figures {t_p_ps 30.000 t_ci_ps 40.000 lead_pct -33.333} "figures"
}

test "carry_lead: a header without vdd takes the supply from SIGNOFF_VDD" {
    set settings [list SIGNOFF_DIR [file join $scratch carry_lead vdd_from_environment] \
        SIGNOFF_HEADER [file join $carry_cases header_no_vdd.spice] \
        SIGNOFF_NETLIST [file join $carry_cases ci_first.spice] SIGNOFF_VDD 1.0]
    file mkdir [dict get $settings SIGNOFF_DIR]
    lappend settings SPICE_USERINIT_DIR [dict get $settings SIGNOFF_DIR]
    lassign [with_environment $settings [list run_script [file join $root char carry_lead.tcl]]] status output
    check_equal $status 0 "exit status ($output)"
    if {[string first "cohard_ao21_1 at 1 V" $output] < 0} {
        error "the bench did not run at 1 V:\n$output"
    }
    check_equal [carry_figures $output] {t_p_ps 40.000 t_ci_ps 30.000 lead_pct 25.000} "figures"
}

set carry_failing 0
foreach {title netlist fake header expected} {
    "a missing netlist" no_such_netlist.spice "" header.spice
        "no_such_netlist.spice is missing"
    "a missing header" ci_first.spice "" no_such_header.spice
        "no_such_header.spice is missing"
    "a netlist without cohard_ao21_1" other_cell.spice "" header.spice
        "the netlist holds no subcircuit cohard_ao21_1"
    "a header without vdd and no SIGNOFF_VDD" ci_first.spice "" header_no_vdd.spice
        "the header has no .param vdd and SIGNOFF_VDD is not set"
    "a deck that ngspice rejects" unknown_subckt.spice "" header.spice
        "unknown subckt: xcase_p.xmissing"
    "a CO that never rises" never_rises.spice "" header.spice
        "case P: CO never rose through 0.6 V within 1000 ps"
    "ngspice that exits with status 1, whatever it printed" ci_first.spice fake_ngspice_exit header.spice
        "ngspice failed"
    "a garbled delay in the ngspice output" ci_first.spice fake_ngspice_garbled header.spice
        "cannot read log line 1 'carry_lead_case P 4E-11ps 0 1.2'"
    "a missing case in the ngspice output" ci_first.spice fake_ngspice_missing header.spice
        "the log has no delay for case CI"
} {
    incr carry_failing
    test "carry_lead: $title fails the bench" \
        [list carry_must_fail failing_$carry_failing $netlist $fake $header $expected]
}

test "carry_lead: the bench without SIGNOFF_DIR stops" {
    set settings [list SIGNOFF_DIR "" SIGNOFF_HEADER [file join $carry_cases header.spice] \
        SIGNOFF_NETLIST [file join $carry_cases ci_first.spice]]
    lassign [with_environment $settings [list run_script [file join $root char carry_lead.tcl]]] status output
    check_equal $status 1 "exit status"
    if {[string first "SIGNOFF_DIR is not set" $output] < 0} {
        error "unexpected output:\n$output"
    }
}

# Planted fault swap_p_ci_sim, in a whole copy of the project as make views needs

test "carry_lead: swap_p_ci_sim builds every view in a copy of the project" {
    puts "carry_lead: copying the project and planting swap_p_ci_sim"
    set carry_copy [floorplan_project [file join $root tests faults swap_p_ci_sim.patch]]
    puts "carry_lead: make views in the copy"
    lassign [run_in $carry_copy make views] status output
    if {$status != 0} {
        error "make views exited $status: [join [lrange [split [string trim $output] \n] end-4 end] { / }]"
    }
}

test "carry_lead: swap_p_ci_sim leaves signoff drc and lvs passing for cohard_ao21_1, SIGNOFF PARTIAL" {
    puts "carry_lead: signoff drc and lvs in the copy"
    lassign [run_in $carry_copy signoff run -j 2 -v signoff/cohard.toml --only drc,lvs] status output
    set last [lindex [split [string trim $output] \n] end]
    if {![string match "SIGNOFF PARTIAL*" $last]} {
        error "last line '$last' (exit status $status); output: $output"
    }
    foreach check {drc lvs} {
        if {![regexp -line "^PASS +$check " $output]} {
            error "no passing $check group; output: $output"
        }
    }
    if {![regexp -line {^\s+pass cohard_ao21_1: \d+ devices and 6 ports match$} $output]} {
        error "no passing lvs item for cohard_ao21_1; output: $output"
    }
}

test "carry_lead: swap_p_ci_sim drops the lead below 5 % at both corners, so signoff sim misses the row" {
    puts "carry_lead: signoff sim carry_lead in the copy"
    lassign [run_in $carry_copy signoff sim -j 2 signoff/cohard.toml carry_lead] status output
    check_equal $status 1 "exit status ($output)"
    if {![regexp -line {^row carry_lead, missed: } $output]} {
        error "signoff sim does not report the carry_lead row as missed; output: $output"
    }
    set corners 0
    foreach {- corner lead} [regexp -all -inline -line {^carry_lead (\S+): .*lead_pct=(\S+)$} $output] {
        incr corners
        if {![string is double -strict $lead] || $lead >= 5} {
            error "lead_pct is $lead at $corner, expected below 5; output: $output"
        }
    }
    check_equal $corners 2 "corners with a lead ($output)"
}
