# Verilog models from the typical Liberty

package require Tcl 8.6

namespace eval cohard::verilog {
    # Table point of the specify delays: input transition and load
    variable transition 0.0966
    variable load 0.0234

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc cohard::verilog::fail {message} {
    return -code error -errorcode {VERILOG} "verilog: $message"
}

proc cohard::verilog::numbers {text where} {
    variable number
    set values [lmap word [split $text ,] {string trim $word}]
    foreach value $values {
        if {![regexp $number $value]} {
            fail "$where: '$value' is no number"
        }
    }
    return $values
}

# Cells, pins and timing groups of a Liberty file, as this project writes it
proc cohard::verilog::read_liberty {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "Liberty file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all {\\\n} $text " " text

    set cells {}
    set stack {}
    set cell ""
    set pin ""
    set group ""
    set table ""
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        set where "$path:$line_number"
        if {$line eq ""} {
            continue
        }
        if {[regexp {^([a-z_0-9]+)\s*\(([^)]*)\)\s*\{$} $line -> kind name]} {
            lappend stack $kind
            set name [string trim $name]
            switch -- $kind {
                cell {
                    set cell $name
                    dict set cells $cell pins {}
                    dict set cells $cell order {}
                }
                pin {
                    if {$cell eq ""} {
                        fail "$where: pin outside a cell"
                    }
                    set pin $name
                    dict set cells $cell pins $pin [dict create direction "" function "" timing {}]
                    dict set cells $cell order [concat [dict get $cells $cell order] [list $pin]]
                }
                timing {
                    if {$pin eq ""} {
                        fail "$where: timing outside a pin"
                    }
                    set group [dict create related "" when "" sdf_cond ""]
                }
                cell_rise - cell_fall {
                    if {$group eq ""} {
                        fail "$where: $kind outside a timing group"
                    }
                    set table [dict create kind $kind]
                }
            }
            continue
        }
        if {$line eq "\}"} {
            if {[llength $stack] == 0} {
                fail "$where: unbalanced closing brace"
            }
            set kind [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            switch -- $kind {
                cell {
                    set cell ""
                }
                pin {
                    set pin ""
                }
                timing {
                    foreach key {related cell_rise cell_fall} {
                        if {![dict exists $group $key] || [dict get $group $key] eq ""} {
                            fail "$where: a timing group of $cell pin $pin has no $key"
                        }
                    }
                    set timing [dict get $cells $cell pins $pin timing]
                    lappend timing $group
                    dict set cells $cell pins $pin timing $timing
                    set group ""
                }
                cell_rise - cell_fall {
                    foreach key {index_1 index_2 values} {
                        if {![dict exists $table $key]} {
                            fail "$where: $kind of $cell pin $pin has no $key"
                        }
                    }
                    dict set group [dict get $table kind] $table
                    set table ""
                }
            }
            continue
        }
        if {[regexp {^([a-z_0-9]+)\s*:\s*(.*);$} $line -> key value]} {
            set value [string trim $value]
            regexp {^"(.*)"$} $value -> value
            if {$table ne ""} {
                continue
            }
            if {$group ne ""} {
                switch -- $key {
                    related_pin {dict set group related $value}
                    when {dict set group when $value}
                    sdf_cond {dict set group sdf_cond $value}
                }
            } elseif {$pin ne "" && $key in {direction function}} {
                dict set cells $cell pins $pin $key $value
            }
            continue
        }
        if {[regexp {^(index_1|index_2)\s*\("(.*)"\);$} $line -> key list]} {
            if {$table ne ""} {
                dict set table $key [numbers $list $where]
            }
            continue
        }
        if {[regexp {^values\s*\((.*)\);$} $line -> rows]} {
            if {$table ne ""} {
                set grid {}
                foreach row [regexp -all -inline {"[^"]*"} $rows] {
                    lappend grid [numbers [string trim $row \"] $where]
                }
                dict set table values $grid
            }
            continue
        }
        if {[regexp {^[a-z_0-9]+\s*\(.*\);$} $line]} {
            continue
        }
        fail "$where: unreadable line '$line'"
    }
    if {[llength $stack] != 0} {
        fail "$path ends inside [lindex $stack end]"
    }
    if {[dict size $cells] == 0} {
        fail "$path holds no cell"
    }
    return $cells
}

# Value of a table at the stated point, which must be one of its indices
proc cohard::verilog::table_value {table cell} {
    variable transition
    variable load
    set row [lsearch -exact -real [dict get $table index_1] $transition]
    set column [lsearch -exact -real [dict get $table index_2] $load]
    if {$row < 0 || $column < 0} {
        fail "$cell: the [dict get $table kind] table has no point at $transition ns and $load pF"
    }
    set values [dict get $table values]
    if {[llength $values] != [llength [dict get $table index_1]]} {
        fail "$cell: the [dict get $table kind] table does not match its indices"
    }
    foreach values_row $values {
        if {[llength $values_row] != [llength [dict get $table index_2]]} {
            fail "$cell: the [dict get $table kind] table does not match its indices"
        }
    }
    return [lindex $values $row $column]
}

# The larger rise and the larger fall delay of two {rise fall} pairs
proc cohard::verilog::slower {first second} {
    if {$first eq ""} {
        return $second
    }
    return [list [expr {max([lindex $first 0], [lindex $second 0])}] \
        [expr {max([lindex $first 1], [lindex $second 1])}]]
}

proc cohard::verilog::expression {function} {
    return [string map {! ~} $function]
}

proc cohard::verilog::module_lines {cell data} {
    set inputs {}
    set outputs {}
    foreach pin [dict get $data order] {
        switch -- [dict get $data pins $pin direction] {
            input {lappend inputs $pin}
            output {lappend outputs $pin}
            default {fail "$cell pin $pin has direction '[dict get $data pins $pin direction]'"}
        }
    }
    set lines [list "`celldefine" "module $cell ([join [concat $outputs $inputs] {, }]);"]
    if {[llength $outputs] > 0} {
        lappend lines "\toutput [join $outputs {, }];"
    }
    if {[llength $inputs] > 0} {
        lappend lines "\tinput [join $inputs {, }];"
    }
    if {[llength $outputs] == 0} {
        lappend lines "endmodule" "`endcelldefine"
        return $lines
    }

    lappend lines ""
    foreach output $outputs {
        set function [dict get $data pins $output function]
        if {$function eq ""} {
            fail "$cell output $output has no function"
        }
        lappend lines "\tassign $output = [expression $function];"
    }

    lappend lines "" "\tspecify"
    foreach output $outputs {
        set slowest {}
        foreach group [dict get $data pins $output timing] {
            set related [dict get $group related]
            set rise [table_value [dict get $group cell_rise] $cell]
            set fall [table_value [dict get $group cell_fall] $cell]
            set path "($related => $output) = ($rise, $fall);"
            if {[dict get $group when] ne ""} {
                if {[dict get $group sdf_cond] eq ""} {
                    fail "$cell: a timing group with a when has no sdf_cond"
                }
                set path "if ([dict get $group sdf_cond]) $path"
                dict set slowest $related [slower [expr {[dict exists $slowest $related]
                    ? [dict get $slowest $related] : ""}] [list $rise $fall]]
            }
            lappend lines "\t\t$path"
        }

        # Give each conditional pair a default path, so that an input change
        # that meets no condition (two inputs at once) still takes time
        dict for {related delays} $slowest {
            lappend lines "\t\tifnone ($related => $output) = ([join $delays {, }]);"
        }
    }
    lappend lines "\tendspecify" "endmodule" "`endcelldefine"
    return $lines
}

proc cohard::verilog::write {liberty_path output_path} {
    variable transition
    variable load
    set cells [read_liberty $liberty_path]
    set lines [list "// cohard cell models, written by char/verilog.tcl from [file tail $liberty_path], do not edit" \
        "// Specify delays are the Liberty tables at $transition ns input transition and $load pF load" \
        "" "`timescale 1ns/1ps" ""]
    dict for {cell data} $cells {
        lappend lines {*}[module_lines $cell $data] ""
    }
    file mkdir [file dirname $output_path]
    set channel [open $output_path.tmp w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    file rename -force $output_path.tmp $output_path
    puts "verilog: wrote $output_path with [dict size $cells] modules"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/verilog.tcl LIBERTY OUTPUT"
        exit 2
    }
    if {[catch {cohard::verilog::write {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
