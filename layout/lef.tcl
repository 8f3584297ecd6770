# LEF abstracts

package require Tcl 8.6

namespace eval cohard::lef {}

proc cohard::lef::um {value} {
    return [format %.3f [expr {$value / 1000.0}]]
}

# One MACRO from a cell's geometry: Metal1 only, pins by net, the rest as OBS
proc cohard::lef::macro {cell directions lef_class} {
    set name [dict get $cell name]
    set lines {}
    lappend lines "MACRO $name"
    lappend lines "  CLASS $lef_class ;"
    lappend lines "  ORIGIN 0 0 ;"
    lappend lines "  FOREIGN $name 0 0 ;"
    lappend lines "  SIZE [um [dict get $cell width]] BY [um [dict get $cell height]] ;"
    if {[dict get $cell ringed]} {
        lappend lines "  SYMMETRY X Y ;"
        lappend lines "  SITE cohard_site ;"
    }
    set ports {}
    foreach label [lsort -integer -index 6 [dict get $cell labels]] {
        lappend ports [lindex $label 0] [lindex $label 7]
    }
    foreach {net use} $ports {
        set direction [dict get $directions $net]
        lappend lines "  PIN $net"
        lappend lines "    DIRECTION [string toupper $direction] ;"
        lappend lines "    USE [string toupper $use] ;"
        if {$use ne "signal"} {
            lappend lines "    SHAPE ABUTMENT ;"
        }
        lappend lines "    PORT"
        lappend lines "      LAYER Metal1 ;"
        set rects 0
        foreach shape [dict get $cell shapes] {
            lassign $shape type x1 y1 x2 y2 shape_net
            if {$type eq "m1" && $shape_net eq $net} {
                lappend lines "        RECT [um $x1] [um $y1] [um $x2] [um $y2] ;"
                incr rects
            }
        }
        if {$rects == 0} {
            error "lef: pin $net of $name has no Metal1 shape"
        }
        lappend lines "    END"
        lappend lines "  END $net"
    }
    # Internal Metal1 and every Metal2 jumper are obstructions
    set obstructions {}
    foreach {type layer} {m1 Metal1 m2 Metal2} {
        set rects {}
        foreach shape [dict get $cell shapes] {
            lassign $shape shape_type x1 y1 x2 y2 shape_net
            if {$shape_type eq $type && ($type eq "m2" || ![dict exists $ports $shape_net])} {
                lappend rects "      RECT [um $x1] [um $y1] [um $x2] [um $y2] ;"
            }
        }
        if {[llength $rects] > 0} {
            lappend obstructions "    LAYER $layer ;" {*}$rects
        }
    }
    if {[llength $obstructions] > 0} {
        lappend lines "  OBS"
        lappend lines {*}$obstructions
        lappend lines "  END"
    }
    lappend lines "END $name"
    return [join $lines \n]
}

# The header of the library file, with the site where one is given
proc cohard::lef::header {site height} {
    set lines [list "VERSION 5.7 ;" "BUSBITCHARS \"\[\]\" ;" "DIVIDERCHAR \"/\" ;"]
    if {$site ne ""} {
        lappend lines "" "SITE cohard_site" "  CLASS CORE ;" "  SYMMETRY Y ;" \
            "  SIZE [um $site] BY [um $height] ;" "END cohard_site"
    }
    return [join $lines \n]
}
