# Schematic sizing runs of the critical-charge bench

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh char/sizing.tcl CELL TAG ?DEVICE=WIDTH ...?"
    exit 2
}
lassign $argv cell tag
set changes [lrange $argv 2 end]
set short [string range $cell [string length cohard_] end]
set folder [file join build sizing $cell $tag]
file delete -force [file join $root $folder]
file mkdir [file join $root $folder]

# Copy the schematic with the widths given, one device at a time
set channel [open [file join $root cells $cell $cell.cdl] r]
set text [read $channel]
close $channel
foreach change $changes {
    if {![regexp {^(\w+)=([0-9.]+u)$} $change -> device width]} {
        puts stderr "sizing: '$change' is not DEVICE=WIDTH, such as MP1=1.00u"
        exit 2
    }
    if {![regsub -line "^($device \[^\n\]*\\sw=)\\S+" $text "\\1$width" text]} {
        puts stderr "sizing: $cell has no device $device"
        exit 2
    }
}
set channel [open [file join $root $folder $cell.cdl] w]
puts -nonewline $channel $text
close $channel
file copy [file join $root cells $cell $cell.tcl] [file join $root $folder $cell.tcl]

# Configuration of one bench on the copy
set channel [open [file join $root $folder ${cell}_$tag.toml] w]
puts $channel "include = \"signoff/cohard.limits.toml\"
\[library\]
cells = \[\"$cell\"\]
layout = \"build/gds/{cell}.gds\"
schematic = \"$folder/{cell}.cdl\"
lef = \[\"lef/cohard.lef\"\]
verilog = \"verilog/cohard.v\"

\[\[bench\]\]
name = \"qcrit_$short\"
command = \"tclsh char/qcrit.tcl $cell $folder/$cell.tcl\"
cell = \"$cell\""
close $channel

# Run both corners and print every struck state; a missed row makes
# signoff sim exit 1, so the bench's own tables decide
cd $root
puts "sizing: $cell $tag [join $changes]"
catch {exec signoff sim $folder/${cell}_$tag.toml qcrit_$short --schematic 2>@1} output
set runs [file join build signoff ${cell}_$tag.sim.qcrit_$short spec qcrit_$short]
foreach corner {typ_1p20V_25C slow_1p08V_125C} {
    set path [file join $runs $corner qcrit.tsv]
    if {![file readable $path]} {
        puts $output
        puts stderr "sizing: no results at $corner"
        exit 1
    }
    set channel [open $path r]
    foreach line [lrange [split [string trim [read $channel]] \n] 1 end] {
        lassign [split $line \t] node vector volts strike result
        if {$strike ne "-"} {
            puts [format "%-10s %-16s %-6s %-16s %-5s %s" $tag $corner $node $vector $strike $result]
        }
    }
    close $channel
}
