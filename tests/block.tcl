# Block check tests

source [file join $root block check.tcl]

set block_fixture [file join $root tests fixtures block_check grt_pin_access.txt]

test "block_check: reads the pin-access counts of a global-route log" {
    check_equal [cohard::block_check::pin_access $block_fixture] {pins 35 no_access 0} "counts"
    check_equal [cohard::block_check::judge_pin_access {pins 35 no_access 0}] \
        "every one of 35 cell pins has an access point" "verdict"
}

test "block_check: one pin with no access point fails" {
    set counts [cohard::block_check::pin_access [file join $cases block_check one_pin_no_access.txt]]
    check_error {cohard::block_check::judge_pin_access $counts} {"1 of 35 cell pins have no access point"}
}

test "block_check: a log whose step analysed no pin fails" {
    set counts [cohard::block_check::pin_access [file join $cases block_check no_pins.txt]]
    check_error {cohard::block_check::judge_pin_access $counts} {"analysed no pin"}
}

foreach {name words} {
    no_access_line.txt {"0 lines of #stdCellPinNoAp"}
    garbled.txt {"#stdCellPinNoAp = 'O'" "no count"}
    twice.txt {"2 lines of #stdCellPinCnt"}
    missing.txt {"global-route log" "missing"}
} {
    test "block_check: a global-route log $name fails" [list apply {{path words} {
        check_error {cohard::block_check::pin_access $path} $words
    }} [file join $cases block_check $name] $words]
}

test "block_check: the structural adder4 adds all 512 input combinations" {
    need_tool iverilog
    check_equal [cohard::block_check::simulate [file join $scratch block_good] \
        [file join $root block adder4 adder4.v] [file join $root verilog cohard.v]] \
        "512 vectors add correctly" "result"
}

test "block_check: an adder4 with a miswired carry fails" {
    need_tool iverilog
    check_error {cohard::block_check::simulate [file join $scratch block_wrong] \
        [file join $cases block_check adder4_wrong_carry.v] [file join $root verilog cohard.v]} \
        {"the testbench did not pass" "adder4_tb: FAIL"}
}

test "block_check: a missing netlist fails" {
    check_error {cohard::block_check::simulate [file join $scratch block_missing] \
        [file join $cases block_check adder4_missing.v] [file join $root verilog cohard.v]} \
        {"Verilog file" "missing"}
}

test "block_check: a figures file with positive slack and no violation passes" {
    check_equal [cohard::block_check::judge_timing [file join $cases block_check timing_good.figures]] \
        "slow_1p08V_125C: slack 0.6425 ns, no slew or capacitance violation" "verdict"
    check_equal [cohard::block_check::judge_timing [file join $cases block_check timing_zero_slack.figures]] \
        "slow_1p08V_125C: slack 0.0000 ns, no slew or capacitance violation" "verdict at zero slack"
}

foreach {name words} {
    timing_negative_slack.figures {"misses the clock by 0.0001 ns"}
    timing_one_slew.figures {"counts 1 slew_violations"}
    timing_one_cap.figures {"counts 1 cap_violations"}
    timing_no_slack.figures {"gives no slack_ns"}
    timing_garbled_slack.figures {"slack_ns '0.6x25'" "no number"}
    timing_garbled_line.figures {"'cap_violations' is not a name and a value"}
    timing_missing.figures {"figures file" "missing"}
} {
    test "block_check: timing of $name fails" [list apply {{path words} {
        check_error {cohard::block_check::judge_timing $path} $words
    }} [file join $cases block_check $name] $words]
}

test "block_check: a figures file that gives slack_ns twice fails" {
    set path [file join $scratch twice.figures]
    set channel [open $path w]
    puts $channel "corner typ_1p20V_25C\nslack_ns 1.0\nslack_ns -1.0\nslew_violations 0\ncap_violations 0"
    close $channel
    check_error {cohard::block_check::judge_timing $path} [list "$path:3: slack_ns appears twice"]
}
