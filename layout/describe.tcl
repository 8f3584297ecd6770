# Cell description reader

package require Tcl 8.6

namespace eval cohard::describe {
    variable supply {n VSS p VDD}
}

# Raise an error that names the file and line
proc cohard::describe::fail {where reason} {
    return -code error -errorcode {COHARD DESCRIPTION} "$where: $reason"
}

# Read the port and net names of a CDL subcircuit
proc cohard::describe::read_cdl {path cell} {
    if {![file readable $path]} {
        error "$path: schematic is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Join continuation lines
    regsub -all {\n\+} $text " " text
    set ports {}
    set nets {}
    set directions {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        set words [regexp -all -inline {\S+} $line]
        set keyword [string toupper [lindex $words 0]]

        # Port directions from the PININFO comment
        if {$inside && $keyword eq "*.PININFO"} {
            foreach item [lrange $words 1 end] {
                lassign [split $item :] pin code
                if {$code ni {I O B}} {
                    error "$path: PININFO entry '$item' is not PIN:I, PIN:O or PIN:B"
                }
                dict set directions $pin [dict get {I input O output B inout} $code]
            }
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {$keyword eq ".SUBCKT" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
            foreach port $ports {
                dict set nets $port 1
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$keyword eq ".ENDS"} {
            foreach port $ports {
                if {![dict exists $directions $port]} {
                    error "$path: port $port of $cell has no direction on a *.PININFO line"
                }
            }
            return [dict create ports $ports nets [dict keys $nets] directions $directions]
        }
        if {[string toupper [string index $line 0]] eq "M"} {
            foreach net [lrange $words 1 4] {
                dict set nets $net 1
            }
        }
    }
    error "$path: no complete subcircuit $cell"
}

# Parse one strip token such as G:A:560
proc cohard::describe::parse_token {where band text finger_max} {
    variable supply
    set fields [split $text :]
    set kind [lindex $fields 0]
    set net [lindex $fields 1]
    if {$kind ni {B S D G}} {
        fail $where "unknown token '$text' (expected B, S, D or G)"
    }
    if {$net eq ""} {
        fail $where "token '$text' has no net"
    }
    if {$kind eq "G"} {
        if {[llength $fields] != 3 || [lindex $fields 2] eq ""} {
            fail $where "gate '$text' has no width"
        }
        set width [lindex $fields 2]
        if {![string is integer -strict $width] || $width <= 0 || $width % 5 != 0} {
            fail $where "gate '$text' needs a width in whole nm on the 5 nm grid"
        }
        if {$width > $finger_max} {
            fail $where "gate '$text' is wider than the $finger_max nm finger limit of the $band band"
        }
        return [dict create kind G net $net width $width]
    }
    if {[llength $fields] > 3} {
        fail $where "token '$text' takes a net and at most a length"
    }
    if {$kind in {B S} && $net ne [dict get $supply $band]} {
        fail $where "$kind token '$text' must be on [dict get $supply $band] in the $band band"
    }
    if {$kind eq "D" && $net in {VDD VSS}} {
        fail $where "D token '$text' is on a supply, use S"
    }
    set token [dict create kind $kind net $net]
    if {[llength $fields] == 3} {
        set length [lindex $fields 2]
        if {![string is integer -strict $length] || $length <= 0 || $length % 5 != 0} {
            fail $where "token '$text' needs a length in whole nm on the 5 nm grid"
        }
        dict set token length $length
    }
    return $token
}

# Check the strip grammar: taps beside sources, diffusion and gates alternating
proc cohard::describe::check_strip {where tokens} {
    set kinds [lmap token $tokens {dict get $token kind}]
    set count [llength $kinds]
    if {$count == 1 && $kinds eq "B"} {
        return
    }
    for {set index 0} {$index < $count} {incr index} {
        set kind [lindex $kinds $index]
        set before [expr {$index > 0 ? [lindex $kinds $index-1] : ""}]
        set after [expr {$index < $count - 1 ? [lindex $kinds $index+1] : ""}]
        switch -- $kind {
            B {
                if {$before ni {"" S} || $after ni {"" S} || $count == 1} {
                    fail $where "tap at position $index must sit beside a source"
                }
            }
            G {
                if {$before ni {S D} || $after ni {S D}} {
                    fail $where "gate at position $index needs diffusion on both sides"
                }
            }
            S - D {
                if {$before in {S D} || $after in {S D}} {
                    fail $where "diffusions at position $index touch without a gate between"
                }
            }
        }
    }
}

# Count the transistors that join each D net in one band
proc cohard::describe::check_degree {band strips} {
    set degree {}
    set first_line {}
    foreach strip $strips {
        set tokens [dict get $strip tokens]
        set count [llength $tokens]
        for {set index 0} {$index < $count} {incr index} {
            if {[dict get [lindex $tokens $index] kind] ne "G"} {
                continue
            }
            foreach side [list [expr {$index - 1}] [expr {$index + 1}]] {
                if {$side < 0 || $side >= $count} {
                    continue
                }
                set neighbour [lindex $tokens $side]
                if {[dict get $neighbour kind] eq "D"} {
                    set net [dict get $neighbour net]
                    dict incr degree $net
                    if {![dict exists $first_line $net]} {
                        dict set first_line $net [dict get $strip line]
                    }
                }
            }
        }
    }
    dict for {net joined} $degree {
        if {$joined % 2 != 0} {
            fail [dict get $first_line $net] \
                "D net $net is joined by $joined transistors in the $band band, an odd number"
        }
    }
}

# Read a description file into a dict
proc cohard::describe::load_file {path {finger_max {n 740 p 1120}}} {
    if {![file readable $path]} {
        error "$path: description is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set cell ""
    set sites 0
    set strips {}
    set contacts {}
    set wires {}
    set pins {}
    set jumpers {}
    set joins {}
    set lef_class CORE
    set used {}
    set number 0
    set last_line {}
    foreach line $lines {
        incr number
        set where "$path:$number"
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[catch {set words [list {*}$text]}]} {
            fail $where "line is not a well-formed list"
        }
        set command [lindex $words 0]
        set arguments [lrange $words 1 end]
        switch -- $command {
            cell {
                if {[llength $arguments] != 3 || [lindex $arguments 1] ne "-sites"} {
                    fail $where "expected 'cell NAME -sites N'"
                }
                lassign $arguments cell - sites
                if {![string is integer -strict $sites] || $sites < 1} {
                    fail $where "site count '$sites' is not a positive integer"
                }
            }
            strip {
                if {[llength $arguments] != 2 || [lindex $arguments 0] ni {n p}} {
                    fail $where "expected 'strip n|p {TOKENS}'"
                }
                lassign $arguments band body
                set tokens {}
                foreach item $body {
                    lappend tokens [parse_token $where $band $item [dict get $finger_max $band]]
                }
                if {[llength $tokens] == 0} {
                    fail $where "strip has no tokens"
                }
                check_strip $where $tokens
                foreach token $tokens {
                    dict set used [dict get $token net] $where
                }
                lappend strips [dict create band $band tokens $tokens line $where]
            }
            contact {
                set net [lindex $arguments 0]
                set band [lindex $arguments 1]
                set options [lrange $arguments 2 end]
                if {[llength $arguments] < 4 || $band ni {n p} || [llength $options] % 2 != 0} {
                    fail $where "expected 'contact NET n|p -site K|-x X ?-gates {INDEX ...}?'"
                }
                set contact [dict create net $net band $band line $where]
                foreach {option value} $options {
                    switch -- $option {
                        -site - -x {
                            if {![string is integer -strict $value]} {
                                fail $where "contact $option '$value' is not an integer"
                            }
                            if {[dict exists $contact place]} {
                                fail $where "contact takes one of -site and -x"
                            }
                            dict set contact place [list [string range $option 1 end] $value]
                        }
                        -gates {
                            foreach index $value {
                                if {![string is integer -strict $index]} {
                                    fail $where "gate index '$index' is not an integer"
                                }
                            }
                            dict set contact gates $value
                        }
                        default {
                            fail $where "unknown contact option '$option'"
                        }
                    }
                }
                if {![dict exists $contact place]} {
                    fail $where "contact needs -site K or -x X"
                }
                lappend contacts $contact
                dict set used $net $where
            }
            wire {
                if {[llength $arguments] < 3} {
                    fail $where "expected 'wire NET POINT POINT ...'"
                }
                set net [lindex $arguments 0]
                set points [lrange $arguments 1 end]
                foreach point $points {
                    check_point $where $point
                }
                lappend wires [dict create net $net points $points line $where]
                dict set used $net $where
            }
            jumper {
                if {[llength $arguments] ni {3 5} || ([llength $arguments] == 5 && [lindex $arguments 3] ne "-y")} {
                    fail $where "expected 'jumper NET POINT POINT ?-y Y?'"
                }
                lassign $arguments net first second - level
                foreach point [list $first $second] {
                    check_point $where $point
                }
                set kinds [lsort [lmap point [list $first $second] {jumper_kind $point}]]
                if {[lindex $kinds 0] ne [lindex $kinds 1]
                        && ([lindex $kinds 0 0] ne [lindex $kinds 1 0] || [lindex $kinds 1 1] ne "contact")} {
                    fail $where "jumper ends '$first' and '$second' must both lie on tracks, or both in one band as gate contacts, diffusion columns, or a column and a contact"
                }
                set jumper [dict create net $net points [list $first $second] line $where]
                if {$level ne ""} {
                    if {$kinds ne "{n band} {n band}" && $kinds ne "{p band} {p band}"} {
                        fail $where "only a jumper between two drain columns takes -y"
                    }
                    if {![string is integer -strict $level] || $level % 5 != 0} {
                        fail $where "jumper height '$level' is not an integer on the 5 nm grid"
                    }
                    dict set jumper y $level
                }
                lappend jumpers $jumper
                dict set used $net $where
            }
            join {
                if {[llength $arguments] != 3 || [lindex $arguments 1] ni {n p}} {
                    fail $where "expected 'join NET n|p {INDEX INDEX ...}'"
                }
                lassign $arguments net band indices
                if {[llength $indices] < 2} {
                    fail $where "a join needs two columns or more"
                }
                foreach index $indices {
                    if {![string is integer -strict $index]} {
                        fail $where "column index '$index' is not an integer"
                    }
                }
                lappend joins [dict create net $net band $band columns $indices line $where]
                dict set used $net $where
            }
            pin {
                if {[llength $arguments] != 2} {
                    fail $where "expected 'pin NET POINT'"
                }
                lassign $arguments net point
                check_point $where $point
                lappend pins [dict create net $net point $point line $where]
            }
            class {
                set lef_class [join $arguments " "]
                if {$lef_class ni {CORE {CORE WELLTAP} {CORE SPACER}}} {
                    fail $where "class '$lef_class' is not CORE, CORE WELLTAP or CORE SPACER"
                }
            }
            default {
                fail $where "unknown statement '$command'"
            }
        }
    }
    if {$cell eq ""} {
        fail $path "no 'cell' statement"
    }
    if {[file rootname [file tail $path]] ne $cell} {
        fail $path "describes $cell, but the file is named for [file rootname [file tail $path]]"
    }

    # Even-degree rule in each band, then strip ends
    foreach band {n p} {
        set band_strips {}
        foreach strip $strips {
            if {[dict get $strip band] eq $band} {
                lappend band_strips $strip
            }
        }
        check_degree $band $band_strips
    }
    foreach strip $strips {
        set tokens [dict get $strip tokens]
        if {[dict get [lindex $tokens 0] kind] eq "D" || [dict get [lindex $tokens end] kind] eq "D"} {
            fail [dict get $strip line] "strip starts or ends on D"
        }
    }

    # Nets against the schematic
    set schematic_path [file join [file dirname $path] $cell.cdl]
    set schematic [read_cdl $schematic_path $cell]
    dict for {net where} $used {
        if {$net ni [dict get $schematic nets]} {
            fail $where "net $net is not in the schematic $schematic_path"
        }
    }
    foreach pin $pins {
        if {[dict get $pin net] ni [dict get $schematic ports]} {
            fail [dict get $pin line] "pin [dict get $pin net] is not a port of the schematic"
        }
    }
    return [dict create cell $cell sites $sites strips $strips contacts $contacts \
        wires $wires pins $pins jumpers $jumpers joins $joins ports [dict get $schematic ports] \
        directions [dict get $schematic directions] path $path lef_class $lef_class]
}

# A jumper end is on a channel track, a gate contact row or a band, so both
# ends of one jumper must give the same kind
proc cohard::describe::jumper_kind {point} {
    if {[lindex $point end-1] eq "-track"} {
        return track
    }
    if {[llength $point] == 3} {
        return "[lindex $point 0] contact"
    }
    return "[lindex $point 0] band"
}

# A point names a diffusion column {n|p TOKEN}, a gate pad {n|p -site K} or
# {n|p -x X}, either of them moved onto a track {... -track T}, or a free
# channel point {-site K -track T} or {-x X -track T}
proc cohard::describe::check_point {where point} {
    set words $point
    if {[lindex $words end-1] eq "-track"} {
        if {![string is integer -strict [lindex $words end]]} {
            fail $where "point '$point' has a track that is not an integer"
        }
        set words [lrange $words 0 end-2]
        if {[llength $words] == 2 && [lindex $words 0] in {-site -x} \
                && [string is integer -strict [lindex $words 1]]} {
            return
        }
    }
    if {[llength $words] == 2 && [lindex $words 0] in {n p} \
            && [string is integer -strict [lindex $words 1]]} {
        return
    }
    if {[llength $words] == 3 && [lindex $words 0] in {n p} && [lindex $words 1] in {-site -x} \
            && [string is integer -strict [lindex $words 2]]} {
        return
    }
    fail $where "point '$point' is not {n|p TOKEN}, {n|p -site K}, {n|p -x X}, one of those with -track T, or {-site K|-x X -track T}"
}
