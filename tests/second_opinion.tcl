# Second-opinion strike check tests

source [file join $root char second_opinion.tcl]
set opinion_cases [file join $cases second_opinion]
set opinion_script [file join $root char second_opinion.tcl]

# Run the check script with a stand-in ngspice first on the PATH
proc opinion_run {fake run_folder} {
    global env opinion_cases opinion_script scratch
    set saved $env(PATH)
    set env(PATH) "[file join $opinion_cases $fake]:$saved"
    try {
        return [run_script $opinion_script [file join $opinion_cases $run_folder] \
            [file join $scratch second_opinion_$fake]]
    } finally {
        set env(PATH) $saved
    }
}

proc opinion_ok {check} {
    return [lindex $check 0]
}

# Bench table

test "second opinion: the bench table gives 25.5 fC for nmos at A=0 and 31.5 fC for pmos at A=1" {
    check_equal [cohard::second_opinion::bench_results [file join $opinion_cases qcrit_good.tsv]] \
        {nmos 25.5 pmos 31.5} "bench results"
}

test "second opinion: a missing bench table fails naming the file" {
    set path [file join $opinion_cases run_no_table qcrit.tsv]
    check_error {cohard::second_opinion::bench_results $path} [list "result table $path is missing"]
}

test "second opinion: a bench table without the pmos row at A=1 fails naming the row" {
    set path [file join $opinion_cases qcrit_no_row.tsv]
    check_error {cohard::second_opinion::bench_results $path} \
        [list $path "no row for node Y, vector A=1, strike pmos"]
}

# The table reader is the report's, whose own tests hold the other garbled
# tables; this one checks that the second opinion goes through it
test "second opinion: a garbled bench table fails with its line" {
    set path [file join $opinion_cases qcrit_garbled.tsv]
    check_error {cohard::second_opinion::bench_results $path} \
        [list "$path:3: result '3l.5' is neither a number nor above_128 nor no_upset"]
}

# Deck figures

test "second opinion: the deck figures of deck_good.txt all pass against qcrit_good.tsv" {
    set figures [cohard::second_opinion::figures [read_text [file join $opinion_cases deck_good.txt]]]
    check_equal [dict get $figures pmos_charge_fc] 31.9999 "pmos integrated charge"
    set bench [cohard::second_opinion::bench_results [file join $opinion_cases qcrit_good.tsv]]
    set checks [cohard::second_opinion::judge $figures $bench]
    check_equal [lmap check $checks {opinion_ok $check}] {1 1 1 1 1 1} verdicts
}

test "second opinion: a garbled deck figure fails naming it" {
    set text [read_text [file join $opinion_cases deck_garbled.txt]]
    check_error {cohard::second_opinion::figures $text} {"nmos_charge_fc = '26.0.1'" "not a number"}
}

test "second opinion: a missing deck figure fails naming it" {
    set text [string map {"pmos_moved = 1\n" ""} [read_text [file join $opinion_cases deck_good.txt]]]
    check_error {cohard::second_opinion::figures $text} {"the deck printed no pmos_moved"}
}

test "second opinion: a figure printed twice fails" {
    set text "[read_text [file join $opinion_cases deck_good.txt]]nmos_fc = 25.5\n"
    check_error {cohard::second_opinion::figures $text} {"the deck printed nmos_fc 2 times"}
}

test "second opinion: a flag other than 0 or 1 fails" {
    set text [string map {"nmos_flipped = 1" "nmos_flipped = 0.5"} \
        [read_text [file join $opinion_cases deck_good.txt]]]
    check_error {cohard::second_opinion::figures $text} {"nmos_flipped = '0.5'" "expected 0 or 1"}
}

test "second opinion: a strike that did not move fails its moved and charge checks" {
    set figures [cohard::second_opinion::figures [read_text [file join $opinion_cases deck_not_moved.txt]]]
    set checks [cohard::second_opinion::judge $figures {nmos 25.5 pmos 31.5}]
    check_equal [lmap check $checks {opinion_ok $check}] {1 1 1 0 0 1} verdicts
    set lines [join [lmap check $checks {lindex $check 1}] \n]
    foreach expected {
        "pmos strike moves Y towards the opposite rail: rest 5.62455E-08 V, extreme 5.62455E-08 V, FAIL"
        "pmos largest charge that held within 0.5 fC of the bench: deck above_128 fC, bench 31.5 fC, FAIL"
    } {
        if {[string first $expected $lines] < 0} {
            error "no line '$expected' in:\n$lines"
        }
    }
}

# Limits

test "second opinion: charges 0.5 fC apart agree, 0.51 fC apart do not, in both orders" {
    set verdicts {}
    foreach {deck bench} {26 26.5  26 26.51  26.5 26  26.51 26  26 26} {
        lappend verdicts [opinion_ok [cohard::second_opinion::check_charge nmos $deck $bench]]
    }
    check_equal $verdicts {1 0 1 0 1} verdicts
}

test "second opinion: above_128 agrees only with above_128" {
    set verdicts {}
    foreach {deck bench} {above_128 above_128  above_128 32  32 above_128  32 no_upset} {
        lappend verdicts [opinion_ok [cohard::second_opinion::check_charge pmos $deck $bench]]
    }
    check_equal $verdicts {1 0 0 0} verdicts
}

test "second opinion: integrated charge 0.99 % off passes, 1.01 % off fails, above and below" {
    set verdicts {}
    foreach integrated {26.2574 26.2626 25.7426 25.7374} {
        lappend verdicts [opinion_ok [cohard::second_opinion::check_integral nmos 26 $integrated]]
    }
    check_equal $verdicts {1 0 1 0} verdicts
}

test "second opinion: a check line holds both values and the verdict" {
    check_equal [lindex [cohard::second_opinion::check_integral pmos 32 31.9999] 1] \
        "pmos integrated charge within 1 % of the set charge: integrated 31.9999 fC, set 32 fC, pass" line
}

# Whole script with a stand-in ngspice

test "second opinion: the script passes and exits 0 when the figures agree" {
    lassign [opinion_run fake_good run_good] status output
    check_equal $status 0 "exit status of\n$output\n"
    check_equal [regexp -all -line {, pass$} $output] 6 "pass lines"
    if {[string first "every check passes" $output] < 0} {
        error "no closing line in:\n$output"
    }
    set spiceinit [read_text [file join $scratch second_opinion_fake_good .spiceinit]]
    if {![string match "set num_threads=1\nosdi *.osdi\n*" $spiceinit]} {
        error "unexpected .spiceinit:\n$spiceinit"
    }
}

# Stand-in ngspice, run folder and the message the script must stop with
foreach {title fake run_folder expected} {
    "on an ngspice error line" fake_error run_good "ngspice reported an error: Error: unknown subckt"
    "when ngspice exits 1" fake_status run_good "ngspice exited with status 1"
    "without qcrit.tsv" fake_good run_no_table "run_no_table/qcrit.tsv is missing"
    "on a missing run folder" fake_good no_such_run "no_such_run/qcrit.tsv is missing"
} {
    test "second opinion: the script exits 1 $title" [list apply {{fake run_folder expected} {
        lassign [opinion_run $fake $run_folder] status output
        check_equal $status 1 "exit status"
        if {[string first $expected $output] < 0} {
            error "output lacks '$expected':\n$output"
        }
    }} $fake $run_folder $expected]
}

test "second opinion: the script exits 1 with a usage line when given one folder" {
    lassign [run_script $opinion_script [file join $opinion_cases run_good]] status output
    check_equal $status 1 "exit status"
    if {[string first "usage:" $output] < 0} {
        error "no usage line in:\n$output"
    }
}

test "second opinion: a missing deck fails naming it" {
    set folder [file join $scratch second_opinion_no_deck]
    file mkdir $folder
    check_error {cohard::second_opinion::run_deck [file join $folder strike_none.sp] $folder} \
        {"strike_none.sp: the deck is missing"}
}

test "second opinion: a run folder without header.spice fails naming it" {
    set folder [file join $scratch second_opinion_no_header]
    file mkdir $folder
    file copy -force [file join $opinion_cases qcrit_good.tsv] [file join $folder qcrit.tsv]
    check_error {cohard::second_opinion::prepare $folder [file join $folder work]} \
        [list [file join $folder header.spice] "the bench input is missing"]
}

# Real simulator

test "second opinion: the deck on the kept inv_1 netlist agrees with 25.5 fC and 31.5 fC at tt" {
    need_tool ngspice
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $scratch second_opinion_real]
    file mkdir $folder
    file copy -force [file join $opinion_cases run_real qcrit.tsv] [file join $folder qcrit.tsv]
    file copy -force [file join $root tests fixtures second_opinion cohard_inv_1_extracted.spice] \
        [file join $folder cells.spice]

    # Write the typical header as signoff does for this corner
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set channel [open [file join $folder header.spice] w]
    puts $channel "* typ_1p20V_25C"
    puts $channel ".lib [file join $models cornerMOSlv.lib] mos_tt"
    puts $channel ".temp 25"
    puts $channel ".param vdd=1.2"
    close $channel

    lassign [run_script $opinion_script $folder [file join $folder work]] status output
    check_equal $status 0 "exit status of\n$output\n"
    check_equal [regexp -all -line {, pass$} $output] 6 "pass lines"
}
