# Kit rules and library limits

package require Tcl 8.6
package require json

namespace eval cohard::rules {
    variable kit_json_relative libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
}

# Return the kit's rule file under PDK_ROOT
proc cohard::rules::kit_json_path {} {
    variable kit_json_relative
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "rules: PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 $kit_json_relative]
}

# Read the kit's rule values as integer nanometres
proc cohard::rules::read_kit {path} {
    if {![file readable $path]} {
        error "rules: kit rule file $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} document]} {
        error "rules: kit rule file $path is not valid JSON ($document)"
    }
    if {[catch {dict get $document drc_rules} table]} {
        error "rules: kit rule file $path has no drc_rules object"
    }
    set values {}
    dict for {name value} $table {
        if {![string is double -strict $value]} {
            continue
        }
        dict set values $name [expr {round($value * 1000.0)}]
    }
    if {![dict exists $values grid] || [dict get $values grid] != 5} {
        error "rules: kit rule file $path does not give the 5 nm grid"
    }
    return $values
}

# Split an expression into tokens
proc cohard::rules::tokenize {text} {
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set rest [string range $text $position end]
        if {[regexp {^\s+} $rest match]} {
        } elseif {[regexp {^[A-Za-z][A-Za-z0-9_]*} $rest match]} {
            lappend tokens [list name $match]
        } elseif {[regexp {^[0-9]+} $rest match]} {
            lappend tokens [list number $match]
        } elseif {[regexp {^[-+*(),]} $rest match]} {
            lappend tokens [list symbol $match]
        } else {
            error "unexpected character '[string index $rest 0]'"
        }
        incr position [string length $match]
    }
    return $tokens
}

# Evaluate an expression over kit values (recursive descent)
proc cohard::rules::evaluate {text values} {
    variable tokens [tokenize $text]
    variable cursor 0
    variable kit $values
    set result [parse_sum]
    if {$cursor < [llength $tokens]} {
        error "unexpected '[lindex $tokens $cursor 1]'"
    }
    return $result
}

proc cohard::rules::peek {} {
    variable tokens
    variable cursor
    return [lindex $tokens $cursor]
}

proc cohard::rules::expect {symbol} {
    variable cursor
    set token [peek]
    if {$token ne [list symbol $symbol]} {
        set seen [expr {$token eq "" ? "end of expression" : "'[lindex $token 1]'"}]
        error "expected '$symbol' but found $seen"
    }
    incr cursor
}

proc cohard::rules::parse_sum {} {
    variable cursor
    set value [parse_product]
    while {[peek] in {{symbol +} {symbol -}}} {
        set operator [lindex [peek] 1]
        incr cursor
        set right [parse_product]
        set value [expr "$value $operator $right"]
    }
    return $value
}

proc cohard::rules::parse_product {} {
    variable cursor
    set value [parse_factor]
    while {[peek] eq {symbol *}} {
        incr cursor
        set value [expr {$value * [parse_factor]}]
    }
    return $value
}

proc cohard::rules::parse_factor {} {
    variable cursor
    variable kit
    lassign [peek] kind text
    switch -- $kind {
        number {
            # Bare numbers are factors, never lengths
            incr cursor
            return $text
        }
        name {
            incr cursor
            if {$text in {max min}} {
                expect (
                set arguments [list [parse_sum]]
                while {[peek] eq {symbol ,}} {
                    incr cursor
                    lappend arguments [parse_sum]
                }
                expect )
                return [tcl::mathfunc::$text {*}$arguments]
            }
            if {![dict exists $kit $text]} {
                error "kit has no rule $text"
            }
            return [dict get $kit $text]
        }
        symbol {
            if {$text eq "("} {
                incr cursor
                set value [parse_sum]
                expect )
                return $value
            }
            error "unexpected '$text'"
        }
        default {
            error "expression ends too early"
        }
    }
}

# Resolve every limit of a rules file against kit values
proc cohard::rules::resolve {rules_path kit} {
    if {![file readable $rules_path]} {
        error "rules: $rules_path is missing or unreadable"
    }
    set channel [open $rules_path r]
    set lines [split [read $channel] \n]
    close $channel
    set limits {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([a-z][a-z0-9_]*)\s*=\s*(.+)$} $line -> name expression]} {
            error "$rules_path:$number: expected 'name = expression'"
        }
        if {[catch {evaluate $expression $kit} value]} {
            error "$rules_path:$number: $name: $value"
        }
        if {$value % 5 != 0 || $value <= 0} {
            error "$rules_path:$number: $name resolves to $value nm, off the 5 nm grid or not positive"
        }
        dict set limits $name $value
    }
    foreach name {bs_max_n bs_max_p drain_space_min ring_width_min} {
        if {![dict exists $limits $name]} {
            error "$rules_path: limit $name is not defined"
        }
    }
    return $limits
}

# Print the resolved limits when run as a script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set json_path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [cohard::rules::kit_json_path]}]
    set rules_path [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root rules cohard.rules]}]
    if {[catch {
        set limits [cohard::rules::resolve $rules_path [cohard::rules::read_kit $json_path]]
    } message]} {
        puts stderr $message
        exit 1
    }
    dict for {name value} $limits {
        puts "$name $value"
    }
}
