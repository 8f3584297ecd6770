# Cell geometry from a description and the template

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] template.tcl]
source [file join [file dirname [file normalize [info script]]] describe.tcl]

namespace eval cohard::geometry {
    variable shapes {}
    variable labels {}
    variable kit {}
    variable stack {}
    # Width of signal wires and gate pads: a cut with Metal1 end caps on both sides
    variable wire_width 260
    # First tap cut 100 nm from the cell side keeps Metal1 clear of a neighbour
    # and puts the drain of cohard_inv_1 on a site centre
    variable first_cut 100
}

# Add a rectangle, with its net where it is metal
proc cohard::geometry::rect {type x1 y1 x2 y2 {net ""}} {
    variable shapes
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "geometry: empty $type rectangle $x1 $y1 $x2 $y2"
    }
    if {$type eq "m1" && $net eq ""} {
        error "geometry: Metal1 rectangle $x1 $y1 $x2 $y2 has no net"
    }
    lappend shapes [list $type $x1 $y1 $x2 $y2 $net]
}

proc cohard::geometry::k {name} {
    variable kit
    return [dict get $kit $name]
}

proc cohard::geometry::s {name} {
    variable stack
    return [dict get $stack $name]
}

# Cut positions along a contact column, first cut on the rail side
proc cohard::geometry::cut_rows {band low high} {
    set cut [k Cnt_a]
    set space [k Cnt_b]
    set inner_low [expr {$low + [k Cnt_c]}]
    set inner_high [expr {$high - [k Cnt_c]}]

    # Keep the Metal1 end cap clear of the gate contact row
    set room [expr {$inner_high - $inner_low - [k M1_c1]}]
    set count [expr {($room + $space) / ($cut + $space)}]
    if {$count < 1} {
        error "geometry: diffusion $low..$high is too narrow for a contact"
    }
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set offset [expr {$index * ($cut + $space)}]
        if {$band eq "n"} {
            lappend rows [list [expr {$inner_low + $offset}] [expr {$inner_low + $offset + $cut}]]
        } else {
            lappend rows [list [expr {$inner_high - $offset - $cut}] [expr {$inner_high - $offset}]]
        }
    }
    return [lsort -integer -index 0 $rows]
}

# Lay one strip out along x, returning each token's placement
proc cohard::geometry::place_strip {strip origin} {
    set tokens [dict get $strip tokens]
    set count [llength $tokens]
    set cut [k Cnt_a]
    set enclosure [k Cnt_c]
    set to_gate [k Cnt_f]
    set gap [k Act_b]
    set length [k Gat_a]
    set x $origin
    set placed {}
    for {set index 0} {$index < $count} {incr index} {
        set token [lindex $tokens $index]
        set kind [dict get $token kind]
        set before [expr {$index > 0 ? [dict get [lindex $tokens $index-1] kind] : ""}]
        set after [expr {$index < $count - 1 ? [dict get [lindex $tokens $index+1] kind] : ""}]
        switch -- $kind {
            B {
                # Separate tap, Act.b from its source
                set low $x
                set cut_low [expr {$x + $enclosure}]
                set high [expr {$cut_low + $cut + $enclosure}]
                set x [expr {$high + $gap}]
            }
            S - D {
                set low $x
                if {$before eq "G"} {
                    set cut_low [expr {$x + $to_gate}]
                } else {
                    set cut_low [expr {$x + $enclosure}]
                }
                if {$after eq "G"} {
                    set high [expr {$cut_low + $cut + $to_gate}]
                    set x $high
                } else {
                    set high [expr {$cut_low + $cut + $enclosure}]
                    set x [expr {$high + $gap}]
                }
            }
            G {
                set low $x
                set cut_low ""
                set high [expr {$x + $length}]
                set x $high
            }
        }
        lappend placed [dict merge $token [dict create low $low high $high cut_low $cut_low]]
    }

    # Diffusion heights follow the gates beside each token
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set token [lindex $placed $index]
        set kind [dict get $token kind]
        if {$kind eq "G"} {
            set height [dict get $token width]
        } else {
            set height 0
            foreach side [list [expr {$index - 1}] [expr {$index + 1}]] {
                if {$side < 0 || $side >= $count} {
                    continue
                }
                set neighbour [lindex $placed $side]
                if {[dict get $neighbour kind] eq "G"} {
                    set height [expr {max($height, [dict get $neighbour width])}]
                }
            }
        }
        dict set token height $height
        lappend result $token
    }

    # Taps take the height of their source
    for {set index 0} {$index < $count} {incr index} {
        set token [lindex $result $index]
        if {[dict get $token kind] ne "B"} {
            continue
        }
        set height 0
        foreach side [list [expr {$index - 1}] [expr {$index + 1}]] {
            if {$side >= 0 && $side < $count} {
                set height [expr {max($height, [dict get [lindex $result $side] height])}]
            }
        }

        # Grow a lone ptap island until its pSD meets pSD.k, which the kit
        # file gives in um2, so the value read in thousandths is scaled by 1000
        if {[dict get $strip band] eq "n"} {
            set grow [expr {2 * [k pSD_c1]}]
            set length [expr {[dict get $token high] - [dict get $token low] + $grow}]
            set area [expr {[k pSD_k] * 1000}]
            set least [expr {($area + $length - 1) / $length - $grow}]
            set least [expr {(($least + 4) / 5) * 5}]
            set height [expr {max($height, $least)}]
        }
        lset result $index [dict set token height $height]
    }

    # One diffusion run takes one width
    set run_height ""
    foreach token $result {
        if {[dict get $token kind] eq "B"} {
            set run_height ""
            continue
        }
        if {$run_height ne "" && [dict get $token height] != $run_height} {
            error "geometry: gates of one diffusion run must share a width"
        }
        set run_height [dict get $token height]
    }
    return $result
}

# Vertical extent of a token's diffusion
proc cohard::geometry::token_span {band height} {
    if {$band eq "n"} {
        set low [s nmos_lo]
        return [list $low [expr {$low + $height}]]
    }
    set high [s pmos_hi]
    return [list [expr {$high - $height}] $high]
}

# Draw one strip
proc cohard::geometry::draw_strip {band placed} {
    variable wire_width
    set diffusion [expr {$band eq "n" ? "ndiff" : "pdiff"}]
    set tap [expr {$band eq "n" ? "psd" : "nsd"}]
    set channel [expr {$band eq "n" ? "nfet" : "pfet"}]
    set diffusion_cut [expr {$band eq "n" ? "ndc" : "pdc"}]
    set tap_cut [expr {$band eq "n" ? "psc" : "nsc"}]
    set cut [k Cnt_a]
    set cap [k M1_c1]
    set columns {}
    foreach token $placed {
        set kind [dict get $token kind]
        lassign [token_span $band [dict get $token height]] low high
        set x1 [dict get $token low]
        set x2 [dict get $token high]
        if {$kind eq "G"} {
            rect $channel $x1 $low $x2 $high
            if {$band eq "n"} {
                rect poly $x1 [expr {$low - [k Gat_c]}] $x2 $low
                rect poly $x1 $high $x2 [s ngate_poly_hi]
            } else {
                rect poly $x1 [s pgate_poly_lo] $x2 $low
                rect poly $x1 $high $x2 [expr {$high + [k Gat_c]}]
            }
            lappend columns {}
            continue
        }
        rect [expr {$kind eq "B" ? $tap : $diffusion}] $x1 $low $x2 $high
        set cut_low [dict get $token cut_low]
        set rows [cut_rows $band $low $high]
        foreach row $rows {
            lassign $row y1 y2
            rect [expr {$kind eq "B" ? $tap_cut : $diffusion_cut}] $cut_low $y1 [expr {$cut_low + $cut}] $y2
        }
        set first [lindex $rows 0 0]
        set last [lindex $rows end 1]
        if {$kind in {B S}} {
            # Tie to the rail, end cap away from it
            set net [dict get $token net]
            if {$band eq "n"} {
                rect m1 $cut_low 0 [expr {$cut_low + $cut}] [expr {$last + $cap}] $net
            } else {
                rect m1 $cut_low [expr {$first - $cap}] [expr {$cut_low + $cut}] [s height] $net
            }
            lappend columns [list $cut_low $first [expr {$cut_low + $cut}] $last]
        } else {
            set margin [expr {($wire_width - $cut) / 2}]
            set box [list [expr {$cut_low - $margin}] $first [expr {$cut_low + $cut + $margin}] $last]
            rect m1 {*}$box [dict get $token net]
            lappend columns $box
        }
    }
    return $columns
}

# Draw a gate contact and its poly bar
proc cohard::geometry::draw_contact {contact placed} {
    variable wire_width
    set band [dict get $contact band]
    set net [dict get $contact net]
    set site [s site]
    set centre [expr {[dict get $contact site] * $site + $site / 2}]
    set cut [k Cnt_a]
    set cut_x1 [expr {$centre - $cut / 2}]
    set cut_x2 [expr {$cut_x1 + $cut}]
    set prefix [expr {$band eq "n" ? "ngate" : "pgate"}]
    set cut_y1 [s ${prefix}_cut_lo]
    set cut_y2 [s ${prefix}_cut_hi]
    set poly_y1 [s ${prefix}_poly_lo]
    set poly_y2 [s ${prefix}_poly_hi]
    set pad_x1 [expr {$cut_x1 - [k Cnt_d]}]
    set pad_x2 [expr {$cut_x2 + [k Cnt_d]}]

    # Join every gate of this net to the pad
    set bar_x1 $pad_x1
    set bar_x2 $pad_x2
    foreach token $placed {
        if {[dict get $token kind] eq "G" && [dict get $token net] eq $net} {
            set bar_x1 [expr {min($bar_x1, [dict get $token low])}]
            set bar_x2 [expr {max($bar_x2, [dict get $token high])}]
        }
    }
    foreach token $placed {
        if {[dict get $token kind] eq "G" && [dict get $token net] ne $net} {
            if {[dict get $token high] + [k Gat_b] > $bar_x1 && [dict get $token low] - [k Gat_b] < $bar_x2} {
                error "[dict get $contact line]: the poly bar of $net would touch gate [dict get $token net]"
            }
        }
    }
    rect poly $bar_x1 $poly_y1 $bar_x2 $poly_y2
    rect pc $cut_x1 $cut_y1 $cut_x2 $cut_y2
    set margin [expr {($wire_width - $cut) / 2}]
    set box [list [expr {$cut_x1 - $margin}] $cut_y1 [expr {$cut_x2 + $margin}] $cut_y2]
    rect m1 {*}$box $net
    return $box
}

# Metal1 box of a description point
proc cohard::geometry::point_box {where point columns pads} {
    if {[llength $point] == 3} {
        set key "[lindex $point 0] [lindex $point 2]"
        if {![dict exists $pads $key]} {
            error "$where: no gate contact at $point"
        }
        return [dict get $pads $key]
    }
    lassign $point band index
    if {![dict exists $columns $band] || $index >= [llength [dict get $columns $band]]} {
        error "$where: no token $index in the $band strip"
    }
    set box [lindex [dict get $columns $band] $index]
    if {$box eq ""} {
        error "$where: token $index of the $band strip is a gate, not a diffusion"
    }
    return $box
}

# Draw the rings and their rail contacts
proc cohard::geometry::draw_rings {width} {
    set height [s height]
    set half_track [expr {[s track] / 2}]
    set half_site [expr {[s site] / 2}]
    set grow [k pSD_c1]
    set site [s site]

    # ptap ring: bottom band, inner band and side bands
    set ptap_low [expr {-$half_track + $grow}]
    set ptap_high [expr {$half_track - $grow}]
    rect psd 0 $ptap_low $width $ptap_high
    rect psd 0 [s iptap_diff_lo] $width [s iptap_diff_hi]
    foreach edge [list 0 $width] {
        rect psd [expr {$edge - $half_site + $grow}] $ptap_low \
            [expr {$edge + $half_site - $grow}] [s iptap_diff_hi]
    }

    # Close the gap between side bands that lie closer than Act.b
    if {$width - 2 * ($half_site - $grow) < [k Act_b]} {
        rect psd 0 $ptap_low $width [s iptap_diff_hi]
    }

    # ntap ring: inner band, top band and side bands
    rect nsd 0 [s intap_lo] $width [s intap_hi]
    rect nsd 0 [expr {$height - $half_track}] $width [expr {$height + $half_track}]
    foreach edge [list 0 $width] {
        rect nsd [expr {$edge - $half_site}] [s intap_lo] \
            [expr {$edge + $half_site}] [expr {$height + $half_track}]
    }
    if {$width - 2 * $half_site < [k Act_b]} {
        rect nsd 0 [s intap_lo] $width [expr {$height + $half_track}]
    }

    # Rail contacts at every site centre
    set cut [k Cnt_a]
    for {set x $half_site} {$x < $width} {incr x $site} {
        set x1 [expr {$x - $cut / 2}]
        rect psc $x1 [expr {-$cut / 2}] [expr {$x1 + $cut}] [expr {$cut / 2}]
        rect nsc $x1 [expr {$height - $cut / 2}] [expr {$x1 + $cut}] [expr {$height + $cut / 2}]
    }
}

# Fill a band with contacted tap diffusion
proc cohard::geometry::draw_tap_band {band width ringed} {
    set cut [k Cnt_a]
    set site [s site]
    set half_site [expr {$site / 2}]
    if {$band eq "n"} {
        set type psd
        set cut_type psc
        set low [expr {$ringed ? -[s track] / 2 + [k pSD_c1] : [s nmos_lo]}]
        set high [expr {$ringed ? [s iptap_diff_hi] : [s nmos_lo] + [s nmos_finger_max]}]
    } else {
        set type nsd
        set cut_type nsc
        set low [expr {$ringed ? [s intap_lo] : [s pmos_hi] - [s pmos_finger_max]}]
        set high [expr {$ringed ? [s height] + [s track] / 2 : [s pmos_hi]}]
    }
    set x_low [expr {$ringed ? 0 : [k Cnt_c]}]
    set x_high [expr {$ringed ? $width : $width - [k Cnt_c]}]
    rect $type $x_low $low $x_high $high

    # Contact column at each site centre, joined to the rail
    set column_low [expr {$band eq "n" ? [s nmos_lo] : [s pmos_hi] - [s pmos_finger_max]}]
    set column_high [expr {$band eq "n" ? [s nmos_lo] + [s nmos_finger_max] : [s pmos_hi]}]
    for {set x $half_site} {$x < $width} {incr x $site} {
        set x1 [expr {$x - $cut / 2}]
        set rows [cut_rows $band $column_low $column_high]
        foreach row $rows {
            rect $cut_type $x1 {*}[lindex $row 0] [expr {$x1 + $cut}] [lindex $row 1]
        }
        set first [lindex $rows 0 0]
        set last [lindex $rows end 1]
        if {$band eq "n"} {
            rect m1 $x1 0 [expr {$x1 + $cut}] [expr {$last + [k M1_c1]}] VSS
        } else {
            rect m1 $x1 [expr {$first - [k M1_c1]}] [expr {$x1 + $cut}] [s height] VDD
        }
    }
}

# Build every shape and label of a cell
proc cohard::geometry::build {description templates variant} {
    variable shapes {}
    variable labels {}
    variable kit [dict get $templates kit]
    variable stack [dict get $templates [expr {$variant eq "ringed" ? "ringed" : "unringed"}]]
    variable wire_width
    variable first_cut
    set ringed [expr {$variant eq "ringed"}]
    set width [expr {[dict get $description sites] * [s site]}]
    set height [s height]
    set half_track [expr {[s track] / 2}]
    set name [dict get $description cell]
    if {!$ringed} {
        append name _nr
    }

    # Wells
    if {$ringed} {
        rect nwell [expr {-[s site]}] [s nwell_lo] [expr {$width + [s site]}] \
            [expr {$height + $half_track + [k NW_e]}]
    } else {
        rect nwell [expr {-[s site] / 2}] [s nwell_lo] [expr {$width + [s site] / 2}] $height
    }

    # Rails
    rect m1 0 -$half_track $width $half_track VSS
    rect m1 0 [expr {$height - $half_track}] $width [expr {$height + $half_track}] VDD
    if {$ringed} {
        draw_rings $width
    }

    # Strips
    set columns {}
    set placements {}
    foreach strip [dict get $description strips] {
        set band [dict get $strip band]
        if {[dict exists $columns $band]} {
            error "[dict get $strip line]: one strip per band is supported"
        }
        set tokens [dict get $strip tokens]
        if {[llength $tokens] == 1} {
            draw_tap_band $band $width $ringed
            dict set columns $band {}
            continue
        }
        set placed [place_strip $strip [expr {$first_cut - [k Cnt_c]}]]
        set right [dict get [lindex $placed end] high]
        if {$right > $width - [k pSD_c1]} {
            error "[dict get $strip line]: strip ends at $right nm, past the $width nm cell"
        }

        # Strip ends either merge with the side bands or clear them by Act.b
        if {$ringed} {
            set band_edge [expr {[s site] / 2 - ($band eq "n" ? [k pSD_c1] : 0)}]
            set left_gap [expr {[dict get [lindex $placed 0] low] - $band_edge}]
            set right_gap [expr {$width - $band_edge - $right}]
            foreach gap [list $left_gap $right_gap] {
                if {$gap > 0 && $gap < [k Act_b]} {
                    error "[dict get $strip line]: strip end lies $gap nm from a side band, under Act.b"
                }
            }
        }
        dict set placements $band $placed
        dict set columns $band [draw_strip $band $placed]
    }

    # Gate contacts
    set pads {}
    foreach contact [dict get $description contacts] {
        set band [dict get $contact band]
        if {![dict exists $placements $band]} {
            error "[dict get $contact line]: no $band strip for this contact"
        }
        dict set pads "$band [dict get $contact site]" \
            [draw_contact $contact [dict get $placements $band]]
    }
    foreach band [dict keys $placements] {
        foreach token [dict get $placements $band] {
            if {[dict get $token kind] ne "G"} {
                continue
            }
            set found 0
            foreach contact [dict get $description contacts] {
                if {[dict get $contact band] eq $band && [dict get $contact net] eq [dict get $token net]} {
                    set found 1
                }
            }
            if {!$found} {
                error "[dict get $description path]: gate [dict get $token net] in the $band band has no contact"
            }
        }
    }

    # Wires
    foreach wire [dict get $description wires] {
        set where [dict get $wire line]
        set net [dict get $wire net]
        set boxes [lmap point [dict get $wire points] {point_box $where $point $columns $pads}]
        for {set index 1} {$index < [llength $boxes]} {incr index} {
            lassign [lindex $boxes $index-1] ax1 ay1 ax2 ay2
            lassign [lindex $boxes $index] bx1 by1 bx2 by2
            if {$ax1 == $bx1 && $ax2 == $bx2} {
                rect m1 $ax1 [expr {min($ay1, $by1)}] $ax2 [expr {max($ay2, $by2)}] $net
            } elseif {$ay1 == $by1 && $ay2 == $by2} {
                rect m1 [expr {min($ax1, $bx1)}] $ay1 [expr {max($ax2, $bx2)}] $ay2 $net
            } else {
                error "$where: wire points must line up in x or in y"
            }
        }
    }

    # Ports, in schematic order
    set ports [dict get $description ports]
    foreach pin [dict get $description pins] {
        set net [dict get $pin net]
        set box [point_box [dict get $pin line] [dict get $pin point] $columns $pads]
        lappend labels [list $net m1 {*}$box [expr {[lsearch $ports $net] + 1}] signal]
    }
    foreach supply {VSS VDD} y [list 0 $height] use {ground power} {
        if {$supply ni $ports} {
            error "[dict get $description path]: schematic has no port $supply"
        }
        lappend labels [list $supply m1 0 [expr {$y - $half_track}] $width [expr {$y + $half_track}] \
            [expr {[lsearch $ports $supply] + 1}] $use]
    }
    foreach port $ports {
        if {[lsearch -index 0 $labels $port] < 0} {
            error "[dict get $description path]: port $port has no pin"
        }
    }
    return [dict create name $name width $width height $height shapes $shapes labels $labels \
        ringed $ringed cell [dict get $description cell]]
}
