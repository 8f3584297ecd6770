# Stand-in for openroad in the block report tests

set here [file dirname [file normalize [info script]]]
if {[lindex $argv 0] eq "-version"} {
    puts "stand-in"
    exit 0
}
if {[info exists env(FAKE_OPENROAD_FAIL)]} {
    puts "Error: figures.tcl, 17 cannot read file $env(BLOCK_ODB)."
    exit 1
}

# Print the real output of the typical corner for the block the Liberty names
set block [expr {[string match cohard_* [file tail $env(BLOCK_LIBERTY)]] ? "cohard" : "kit"}]
set channel [open [file join $here .. .. fixtures block_report ${block}_typ.sta.txt] r]
puts -nonewline [read $channel]
close $channel
