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
    # Horizontal channel wires are narrower, so neighbouring tracks keep M1.b
    variable track_width $::cohard::template::channel_wire
    # First tap cut 100 nm from the cell side keeps Metal1 clear of a neighbour
    # and puts the drain of cohard_inv_1 on a site centre
    variable first_cut 100
    # Magic draws Via1 as a 200 nm square and cuts a 190 nm via 5 nm inside it
    variable via_box 200
    # Magic's GDS output closes pSD gaps under 370 nm (grow 185, shrink 185)
    # before it cuts the ntap out, which leaves pSD slivers around a short
    # middle ntap island
    variable psd_closing 370
}

# Add a rectangle, with its net where it is metal
proc cohard::geometry::rect {type x1 y1 x2 y2 {net ""}} {
    variable shapes
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "geometry: empty $type rectangle $x1 $y1 $x2 $y2"
    }
    if {$type in {m1 m2} && $net eq ""} {
        error "geometry: $type rectangle $x1 $y1 $x2 $y2 has no net"
    }
    lappend shapes [list $type $x1 $y1 $x2 $y2 $net]
}

# Kit rule and template dimension by name
proc cohard::geometry::rule {name} {
    variable kit
    return [dict get $kit $name]
}

proc cohard::geometry::dimension {name} {
    variable stack
    return [dict get $stack $name]
}

# Cut positions along a contact column, first cut on the rail side; a window
# keeps the column clear of Metal1 that passes above or below it
proc cohard::geometry::cut_rows {band low high {window_low ""} {window_high ""}} {
    set cut [rule Cnt_a]
    set space [rule Cnt_b]
    set inner_low [expr {$low + [rule Cnt_c]}]
    set inner_high [expr {$high - [rule Cnt_c]}]
    if {$window_low ne ""} {
        set inner_low [expr {max($inner_low, $window_low)}]
    }
    if {$window_high ne ""} {
        set inner_high [expr {min($inner_high, $window_high)}]
    }

    # Keep the Metal1 end cap clear of the gate contact row
    set room [expr {$inner_high - $inner_low - [rule M1_c1]}]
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
    set cut [rule Cnt_a]
    set enclosure [rule Cnt_c]
    set to_gate [rule Cnt_f]
    set gap [rule Act_b]
    set length [rule Gat_a]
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

                # Keep the pSD of the sources on both sides of a middle ntap apart
                if {[dict get $strip band] eq "p" && $before eq "S" && $after eq "S"} {
                    variable psd_closing
                    set least [expr {$psd_closing + 5 - 2 * ($gap - [rule pSD_c])}]
                    set high [expr {max($high, $low + $least)}]
                }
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
                } else {
                    set high [expr {$cut_low + $cut + $enclosure}]
                }
            }
            G {
                set low $x
                set cut_low ""
                set high [expr {$x + $length}]
            }
        }

        # A longer token keeps its cut beside its gate, the left one between two
        if {$kind ne "G" && [dict exists $token length]} {
            set extra [expr {[dict get $token length] - ($high - $low)}]
            if {$extra < 0} {
                error "[dict get $strip line]: token $index is [dict get $token length] nm long,\
                    under its least length of [expr {$high - $low}] nm"
            }
            if {$after eq "G" && $before ne "G"} {
                incr cut_low $extra
            }
            incr high $extra
        }
        set x [expr {$kind eq "G" || $after eq "G" ? $high : $high + $gap}]
        lappend placed [dict merge $token [dict create low $low high $high cut_low $cut_low index $index]]
    }
    return $placed
}

# Diffusion heights of placed tokens, after the strip ends are known
proc cohard::geometry::size_strip {strip placed} {
    set count [llength $placed]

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
            set grow [expr {2 * [rule pSD_c1]}]
            set length [expr {[dict get $token high] - [dict get $token low] + $grow}]
            set area [expr {[rule pSD_k] * 1000}]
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
            error "[dict get $strip line]: gates of one diffusion run must share a width"
        }
        set run_height [dict get $token height]
    }
    return $result
}

# Vertical extent of a token's diffusion
proc cohard::geometry::token_span {band height} {
    if {$band eq "n"} {
        set low [dimension nmos_lo]
        return [list $low [expr {$low + $height}]]
    }
    set high [dimension pmos_hi]
    return [list [expr {$high - $height}] $high]
}

# Rail-side band between a strip and its rail, where joins run; M1.e sets
# the space because a join runs parallel to the rail for a micron or more
proc cohard::geometry::join_span {band} {
    set wire [rule M1_a]
    if {$band eq "n"} {
        set low [expr {[dimension rail_half] + [rule M1_e]}]
        return [list $low [expr {$low + $wire}]]
    }
    set high [expr {[dimension height] - [dimension rail_half] - [rule M1_e]}]
    return [list [expr {$high - $wire}] $high]
}

# Draw one strip; returns each token's Metal1 column as {box net}, empty for gates
proc cohard::geometry::draw_strip {band placed keepouts} {
    variable wire_width
    set diffusion [expr {$band eq "n" ? "ndiff" : "pdiff"}]
    set tap [expr {$band eq "n" ? "psd" : "nsd"}]
    set channel [expr {$band eq "n" ? "nfet" : "pfet"}]
    set diffusion_cut [expr {$band eq "n" ? "ndc" : "pdc"}]
    set tap_cut [expr {$band eq "n" ? "psc" : "nsc"}]
    set cut [rule Cnt_a]
    set cap [rule M1_c1]
    set columns {}
    foreach token $placed {
        set kind [dict get $token kind]
        set net [dict get $token net]
        lassign [token_span $band [dict get $token height]] low high
        set x1 [dict get $token low]
        set x2 [dict get $token high]
        if {$kind eq "G"} {
            rect $channel $x1 $low $x2 $high
            if {$band eq "n"} {
                rect poly $x1 [expr {$low - [rule Gat_c]}] $x2 $low
                rect poly $x1 $high $x2 [dimension ngate_poly_hi]
            } else {
                rect poly $x1 [dimension pgate_poly_lo] $x2 $low
                rect poly $x1 $high $x2 [expr {$high + [rule Gat_c]}]
            }
            lappend columns {}
            continue
        }
        rect [expr {$kind eq "B" ? $tap : $diffusion}] $x1 $low $x2 $high

        # Clear rail-side joins of other nets
        set cut_low [dict get $token cut_low]
        set window_low ""
        set window_high ""
        set margin [expr {($wire_width - $cut) / 2}]
        foreach keepout $keepouts {
            lassign $keepout kx1 ky1 kx2 ky2 knet
            if {$knet eq $net || $kx2 + [rule M1_b] <= $cut_low - $margin \
                    || $kx1 - [rule M1_b] >= $cut_low + $cut + $margin} {
                continue
            }
            if {$kind in {B S}} {
                error "geometry: the join of $knet crosses the $kind column of token [dict get $token index]"
            }
            if {$band eq "n"} {
                set window_low [expr {$ky2 + [rule M1_b]}]
            } else {
                set window_high [expr {$ky1 - [rule M1_b]}]
            }
        }
        set rows [cut_rows $band $low $high $window_low $window_high]
        foreach row $rows {
            lassign $row y1 y2
            rect [expr {$kind eq "B" ? $tap_cut : $diffusion_cut}] $cut_low $y1 [expr {$cut_low + $cut}] $y2
        }
        set first [lindex $rows 0 0]
        set last [lindex $rows end 1]
        if {$kind in {B S}} {
            # Tie to the rail, end cap away from it
            if {$band eq "n"} {
                rect m1 $cut_low 0 [expr {$cut_low + $cut}] [expr {$last + $cap}] $net
            } else {
                rect m1 $cut_low [expr {$first - $cap}] [expr {$cut_low + $cut}] [dimension height] $net
            }
            lappend columns [list [list $cut_low $first [expr {$cut_low + $cut}] $last] $net]
        } else {
            set box [list [expr {$cut_low - $margin}] $first [expr {$cut_low + $cut + $margin}] $last]
            rect m1 {*}$box $net
            lappend columns [list $box $net]
        }
    }
    return $columns
}

# Centre of a gate contact from its -site or -x placement
proc cohard::geometry::contact_centre {contact} {
    lassign [dict get $contact place] how value
    if {$how eq "site"} {
        return [expr {$value * [dimension site] + [dimension site] / 2}]
    }
    return $value
}

# Draw a gate contact and its poly bar; returns the pad's {box net}
proc cohard::geometry::draw_contact {contact placed} {
    variable wire_width
    set band [dict get $contact band]
    set net [dict get $contact net]
    set where [dict get $contact line]
    set centre [contact_centre $contact]
    set cut [rule Cnt_a]
    set cut_x1 [expr {$centre - $cut / 2}]
    set cut_x2 [expr {$cut_x1 + $cut}]
    if {$cut_x1 % 5 != 0} {
        error "$where: contact centre $centre puts its cut off the 5 nm grid"
    }
    set prefix [expr {$band eq "n" ? "ngate" : "pgate"}]
    set cut_y1 [dimension ${prefix}_cut_lo]
    set cut_y2 [dimension ${prefix}_cut_hi]
    set poly_y1 [dimension ${prefix}_poly_lo]
    set poly_y2 [dimension ${prefix}_poly_hi]
    set pad_x1 [expr {$cut_x1 - [rule Cnt_d]}]
    set pad_x2 [expr {$cut_x2 + [rule Cnt_d]}]

    # Pick the gates that the bar joins, all gates of the net by default
    set joined {}
    foreach token $placed {
        if {[dict get $token kind] eq "G" && [dict get $token net] eq $net} {
            lappend joined [dict get $token index]
        }
    }
    if {[dict exists $contact gates]} {
        foreach index [dict get $contact gates] {
            if {$index ni $joined} {
                error "$where: token $index of the $band strip is not a gate of $net"
            }
        }
        set joined [dict get $contact gates]
    }
    if {[llength $joined] == 0} {
        error "$where: the $band strip has no gate of $net"
    }

    # Join the chosen gates to the pad
    set bar_x1 $pad_x1
    set bar_x2 $pad_x2
    foreach index $joined {
        set token [lindex $placed $index]
        set bar_x1 [expr {min($bar_x1, [dict get $token low])}]
        set bar_x2 [expr {max($bar_x2, [dict get $token high])}]
    }
    foreach token $placed {
        if {[dict get $token kind] eq "G" && [dict get $token index] ni $joined} {
            if {[dict get $token high] + [rule Gat_b] > $bar_x1 && [dict get $token low] - [rule Gat_b] < $bar_x2} {
                error "$where: the poly bar of $net would touch gate [dict get $token net] (token [dict get $token index])"
            }
        }
    }
    rect poly $bar_x1 $poly_y1 $bar_x2 $poly_y2
    rect pc $cut_x1 $cut_y1 $cut_x2 $cut_y2
    set margin [expr {($wire_width - $cut) / 2}]
    set box [list [expr {$cut_x1 - $margin}] $cut_y1 [expr {$cut_x2 + $margin}] $cut_y2]
    rect m1 {*}$box $net
    return [list $box $net]
}

# Metal1 box and net of a description point; free channel points have no net
proc cohard::geometry::point_box {where point columns pads} {
    variable wire_width
    variable track_width
    set track ""
    if {[lindex $point end-1] eq "-track"} {
        set track [lindex $point end]
        set point [lrange $point 0 end-2]
    }
    if {[lindex $point 0] in {-site -x}} {
        lassign $point how value
        set centre [expr {$how eq "-site" ? $value * [dimension site] + [dimension site] / 2 : $value}]
        set x1 [expr {$centre - $wire_width / 2}]
        set box [list $x1 0 [expr {$x1 + $wire_width}] 0]
        set net ""
    } elseif {[llength $point] == 3} {
        lassign $point band how value
        set key "$band $how $value"
        if {![dict exists $pads $key]} {
            error "$where: no gate contact at {$band $how $value}"
        }
        lassign [dict get $pads $key] box net
    } else {
        lassign $point band index
        if {![dict exists $columns $band] || $index >= [llength [dict get $columns $band]]} {
            error "$where: no token $index in the $band strip"
        }
        set column [lindex [dict get $columns $band] $index]
        if {$column eq ""} {
            error "$where: token $index of the $band strip is a gate, not a diffusion"
        }
        lassign $column box net
    }
    if {$track ne ""} {
        set channel [dimension channel]
        if {$track < 1 || $track > [llength $channel]} {
            error "$where: channel track $track is not one of the [llength $channel] tracks"
        }
        set y [lindex $channel $track-1]
        lset box 1 [expr {$y - $track_width / 2}]
        lset box 3 [expr {$y + $track_width / 2}]
    } elseif {$net eq ""} {
        error "$where: a free point needs -track"
    }
    return [list $box $net]
}

# Check that a point belongs to the net of the statement that names it
proc cohard::geometry::point_net {where point columns pads net} {
    lassign [point_box $where $point $columns $pads] box point_net
    if {$point_net ne "" && $point_net ne $net} {
        error "$where: point {$point} is on net $point_net, not $net"
    }
    return $box
}

# Draw the rings and their rail contacts
proc cohard::geometry::draw_rings {width} {
    set height [dimension height]
    set half_track [expr {[dimension track] / 2}]
    set half_site [expr {[dimension site] / 2}]
    set grow [rule pSD_c1]
    set site [dimension site]

    # ptap ring: bottom band, inner band and side bands
    set ptap_low [expr {-$half_track + $grow}]
    set ptap_high [expr {$half_track - $grow}]
    rect psd 0 $ptap_low $width $ptap_high
    rect psd 0 [dimension iptap_diff_lo] $width [dimension iptap_diff_hi]
    foreach edge [list 0 $width] {
        rect psd [expr {$edge - $half_site + $grow}] $ptap_low \
            [expr {$edge + $half_site - $grow}] [dimension iptap_diff_hi]
    }

    # Close the gap between side bands that lie closer than Act.b
    if {$width - 2 * ($half_site - $grow) < [rule Act_b]} {
        rect psd 0 $ptap_low $width [dimension iptap_diff_hi]
    }

    # ntap ring: inner band, top band and side bands
    rect nsd 0 [dimension intap_lo] $width [dimension intap_hi]
    rect nsd 0 [expr {$height - $half_track}] $width [expr {$height + $half_track}]
    foreach edge [list 0 $width] {
        rect nsd [expr {$edge - $half_site}] [dimension intap_lo] \
            [expr {$edge + $half_site}] [expr {$height + $half_track}]
    }
    if {$width - 2 * $half_site < [rule Act_b]} {
        rect nsd 0 [dimension intap_lo] $width [expr {$height + $half_track}]
    }

    # Rail contacts at every site centre
    set cut [rule Cnt_a]
    for {set x $half_site} {$x < $width} {incr x $site} {
        set x1 [expr {$x - $cut / 2}]
        rect psc $x1 [expr {-$cut / 2}] [expr {$x1 + $cut}] [expr {$cut / 2}]
        rect nsc $x1 [expr {$height - $cut / 2}] [expr {$x1 + $cut}] [expr {$height + $cut / 2}]
    }
}

# Fill a band with contacted tap diffusion
proc cohard::geometry::draw_tap_band {band width ringed} {
    set cut [rule Cnt_a]
    set site [dimension site]
    set half_site [expr {$site / 2}]
    if {$band eq "n"} {
        set type psd
        set cut_type psc
        set low [expr {$ringed ? -[dimension track] / 2 + [rule pSD_c1] : [dimension nmos_lo]}]
        set high [expr {$ringed ? [dimension iptap_diff_hi] : [dimension nmos_lo] + [dimension nmos_finger_max]}]
    } else {
        set type nsd
        set cut_type nsc
        set low [expr {$ringed ? [dimension intap_lo] : [dimension pmos_hi] - [dimension pmos_finger_max]}]
        set high [expr {$ringed ? [dimension height] + [dimension track] / 2 : [dimension pmos_hi]}]
    }
    set x_low [expr {$ringed ? 0 : [rule Cnt_c]}]
    set x_high [expr {$ringed ? $width : $width - [rule Cnt_c]}]
    rect $type $x_low $low $x_high $high

    # Contact column at each site centre, joined to the rail
    set column_low [expr {$band eq "n" ? [dimension nmos_lo] : [dimension pmos_hi] - [dimension pmos_finger_max]}]
    set column_high [expr {$band eq "n" ? [dimension nmos_lo] + [dimension nmos_finger_max] : [dimension pmos_hi]}]
    for {set x $half_site} {$x < $width} {incr x $site} {
        set x1 [expr {$x - $cut / 2}]
        set rows [cut_rows $band $column_low $column_high]
        foreach row $rows {
            rect $cut_type $x1 {*}[lindex $row 0] [expr {$x1 + $cut}] [lindex $row 1]
        }
        set first [lindex $rows 0 0]
        set last [lindex $rows end 1]
        if {$band eq "n"} {
            rect m1 $x1 0 [expr {$x1 + $cut}] [expr {$last + [rule M1_c1]}] VSS
        } else {
            rect m1 $x1 [expr {$first - [rule M1_c1]}] [expr {$x1 + $cut}] [dimension height] VDD
        }
    }
}

# Least distance between two rectangles, zero where they touch or overlap
proc cohard::geometry::distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0, max($by1 - $ay2, $ay1 - $by2))}]
    return [expr {hypot($dx, $dy)}]
}

# True when Metal1 of the net covers the box, slab by slab along y
proc cohard::geometry::covered {box net} {
    variable shapes
    lassign $box x1 y1 x2 y2
    set edges [list $y1 $y2]
    set pieces {}
    foreach shape $shapes {
        lassign $shape type sx1 sy1 sx2 sy2 shape_net
        if {$type eq "m1" && $shape_net eq $net && $sx1 <= $x1 && $sx2 >= $x2 && $sy2 > $y1 && $sy1 < $y2} {
            lappend pieces [list $sy1 $sy2]
            lappend edges [expr {max($sy1, $y1)}] [expr {min($sy2, $y2)}]
        }
    }
    set edges [lsort -integer -unique $edges]
    for {set index 1} {$index < [llength $edges]} {incr index} {
        set middle [expr {([lindex $edges $index-1] + [lindex $edges $index]) / 2.0}]
        set found 0
        foreach piece $pieces {
            if {[lindex $piece 0] <= $middle && [lindex $piece 1] >= $middle} {
                set found 1
                break
            }
        }
        if {!$found} {
            return 0
        }
    }
    return 1
}

# True when no Metal1 of another net comes within M1.b of the box
proc cohard::geometry::clear {box net} {
    variable shapes
    foreach shape $shapes {
        lassign $shape type x1 y1 x2 y2 shape_net
        if {$type eq "m1" && $shape_net ne $net && [distance $box [list $x1 $y1 $x2 $y2]] < [rule M1_b]} {
            return 0
        }
    }
    return 1
}

# Give a via its Metal1 end caps: none where the wire runs through it, else
# a landing along the wire, else one across it where that keeps M1.b
proc cohard::geometry::land_via {where net x y x1 x2} {
    variable via_box
    variable track_width
    set reach [expr {$via_box / 2 + [rule V1_c1] - ($via_box - [rule V1_a]) / 2}]
    set along [list $x1 [expr {$y - $reach}] $x2 [expr {$y + $reach}]]
    if {[covered $along $net]} {
        return
    }
    if {[clear $along $net]} {
        rect m1 {*}$along $net
        return
    }
    set across [list [expr {$x - $reach}] [expr {$y - $track_width / 2}] [expr {$x + $reach}] \
        [expr {$y + $track_width / 2}]]
    if {[clear $across $net]} {
        rect m1 {*}$across $net
        return
    }
    error "$where: no room for the Metal1 landing of the via at $x $y"
}

# A drain column that nothing else touches must still meet M1.d, so it is
# stretched along its diffusion, clear of the rail and the gate contact row
proc cohard::geometry::grow_stubs {columns} {
    variable shapes
    set count {}
    foreach shape $shapes {
        lassign $shape type x1 y1 x2 y2 net
        if {$type in {m1 m2}} {
            dict incr count $net
        }
    }
    set least [expr {[rule M1_d] * 1000}]
    dict for {band list} $columns {
        foreach column $list {
            if {$column eq ""} {
                continue
            }
            lassign $column box net
            lassign $box x1 y1 x2 y2
            if {[dict get $count $net] != 1 || ($x2 - $x1) * ($y2 - $y1) >= $least} {
                continue
            }
            set need [expr {($least + ($x2 - $x1) - 1) / ($x2 - $x1)}]
            set need [expr {(($need + 9) / 10) * 10}]
            if {$band eq "n"} {
                set floor [expr {[dimension rail_half] + [rule M1_b]}]
                set ceiling [expr {[dimension ngate_cut_lo] - [rule M1_b]}]
            } else {
                set floor [expr {[dimension pgate_cut_hi] + [rule M1_b]}]
                set ceiling [expr {[dimension height] - [dimension rail_half] - [rule M1_b]}]
            }
            set grow [expr {($need - ($y2 - $y1)) / 2}]
            set low [expr {max($floor, $y1 - $grow)}]
            set high [expr {min($ceiling, $low + $need)}]
            set low [expr {$high - $need}]
            if {$low < $floor} {
                error "geometry: the lone $net column at x $x1 has no room for the least Metal1 area"
            }
            set index [lsearch -exact $shapes [list m1 $x1 $y1 $x2 $y2 $net]]
            lset shapes $index [list m1 $x1 $low $x2 $high $net]
        }
    }
}

# Metal1 islands: the shapes of one net that touch, each as a list of shape indices
proc cohard::geometry::islands {} {
    variable shapes
    set parent {}
    set members {}
    for {set index 0} {$index < [llength $shapes]} {incr index} {
        if {[lindex $shapes $index 0] eq "m1"} {
            dict set parent $index $index
            lappend members $index
        }
    }
    set find {{parent index} {
        while {[dict get $parent $index] != $index} {
            set index [dict get $parent $index]
        }
        return $index
    }}
    foreach a $members {
        lassign [lindex $shapes $a] - ax1 ay1 ax2 ay2 anet
        foreach b $members {
            if {$b <= $a} {
                continue
            }
            lassign [lindex $shapes $b] - bx1 by1 bx2 by2 bnet
            if {$anet eq $bnet && $ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                set ra [apply $find $parent $a]
                set rb [apply $find $parent $b]
                if {$ra != $rb} {
                    dict set parent $ra $rb
                }
            }
        }
    }
    set groups {}
    foreach index $members {
        dict lappend groups [apply $find $parent $index] $index
    }
    return [dict values $groups]
}

# Area of the union of some shapes, on the grid their edges make
proc cohard::geometry::union_area {indices} {
    variable shapes
    set xs {}
    set ys {}
    foreach index $indices {
        lassign [lindex $shapes $index] - x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set area 0
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set cx [expr {([lindex $xs $i-1] + [lindex $xs $i]) / 2.0}]
        for {set j 1} {$j < [llength $ys]} {incr j} {
            set cy [expr {([lindex $ys $j-1] + [lindex $ys $j]) / 2.0}]
            foreach index $indices {
                lassign [lindex $shapes $index] - x1 y1 x2 y2
                if {$x1 <= $cx && $cx <= $x2 && $y1 <= $cy && $cy <= $y2} {
                    set area [expr {$area + ([lindex $xs $i] - [lindex $xs $i-1]) * ([lindex $ys $j] - [lindex $ys $j-1])}]
                    break
                }
            }
        }
    }
    return $area
}

# An island that a via alone joins to its net, a gate contact or a drain
# column with its landing, must still meet M1.d, so one of its boxes is
# stretched away from the rails where Metal1 of other nets leaves room
proc cohard::geometry::grow_islands {grows} {
    variable shapes
    set least [expr {[rule M1_d] * 1000}]
    foreach island [islands] {
        set area [union_area $island]
        if {$area >= $least} {
            continue
        }
        set grown 0
        foreach grow $grows {
            lassign $grow box direction limit
            set net [lindex $shapes [lindex $island 0] 5]
            set index [lsearch -exact $shapes [list m1 {*}$box $net]]
            if {$index < 0 || $index ni $island} {
                continue
            }

            # Lengthen the box in 10 nm steps until the island is large enough
            lassign $box x1 y1 x2 y2
            set edge [expr {$direction eq "up" ? $y2 : $y1}]
            while {!$grown} {
                set edge [expr {$direction eq "up" ? $edge + 10 : $edge - 10}]
                if {$direction eq "up" ? $edge > $limit : $edge < $limit} {
                    break
                }
                set piece [expr {$direction eq "up" ? [list $x1 $y2 $x2 $edge] : [list $x1 $edge $x2 $y1]}]
                if {![clear $piece $net]} {
                    break
                }
                lappend shapes [list m1 {*}$piece $net]
                if {[union_area [concat $island [expr {[llength $shapes] - 1}]]] >= $least} {
                    set grown 1
                } else {
                    set shapes [lrange $shapes 0 end-1]
                }
            }
            if {$grown} {
                break
            }
        }
        if {!$grown} {
            lassign [lindex $shapes [lindex $island 0]] - x1 y1
            error "geometry: the Metal1 island of [lindex $shapes [lindex $island 0] 5] at $x1 $y1 is [expr {$area / 1e6}] um2, under M1.d, and has no room to grow"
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
    variable track_width
    variable first_cut
    variable via_box
    foreach rule {Act_b Cnt_a Cnt_b Cnt_c Cnt_d Cnt_f Gat_a Gat_b Gat_c M1_a M1_b M1_c1 M1_d M1_e
            NW_e pSD_c1 pSD_k V1_a V1_c1 Mn_b} {
        if {![dict exists $kit $rule]} {
            error "geometry: kit has no rule $rule"
        }
    }

    # An unringed variant takes as many channel tracks as its description uses
    if {$variant eq "unringed"} {
        set used 0
        foreach statement [concat [dict get $description wires] [dict get $description jumpers] \
                [dict get $description pins]] {
            set points [expr {[dict exists $statement points] ? [dict get $statement points] \
                : [list [dict get $statement point]]}]
            foreach point $points {
                if {[lindex $point end-1] eq "-track"} {
                    set used [expr {max($used, [lindex $point end])}]
                }
            }
        }
        set row_pitch 0
        foreach jumper [dict get $description jumpers] {
            foreach point [dict get $jumper points] {
                if {[lindex [cohard::describe::jumper_kind $point] end] eq "contact"} {
                    set row_pitch [expr {$via_box + [dict get $kit Mn_b]}]
                }
            }
        }
        if {$used > 0} {
            set stack [cohard::template::unringed $kit $used $row_pitch]
        }
    }
    if {$variant ni {ringed unringed}} {
        error "geometry: variant '$variant' is neither ringed nor unringed"
    }
    set ringed [expr {$variant eq "ringed"}]
    set width [expr {[dict get $description sites] * [dimension site]}]
    set height [dimension height]
    set half_track [expr {[dimension track] / 2}]
    set name [dict get $description cell]
    if {!$ringed} {
        append name _nr
    }

    # Wells
    if {$ringed} {
        rect nwell [expr {-[dimension site]}] [dimension nwell_lo] [expr {$width + [dimension site]}] \
            [expr {$height + $half_track + [rule NW_e]}]
    } else {
        rect nwell [expr {-[dimension site] / 2}] [dimension nwell_lo] [expr {$width + [dimension site] / 2}] $height
    }

    # Rails
    rect m1 0 -$half_track $width $half_track VSS
    rect m1 0 [expr {$height - $half_track}] $width [expr {$height + $half_track}] VDD
    if {$ringed} {
        draw_rings $width
    }

    # Place strips, stretching an end tap to the cell's right margin
    set placements {}
    set tap_bands {}
    set margin [expr {$first_cut - [rule Cnt_c]}]
    foreach strip [dict get $description strips] {
        set band [dict get $strip band]
        if {[dict exists $placements $band] || $band in $tap_bands} {
            error "[dict get $strip line]: one strip per band is supported"
        }
        if {[llength [dict get $strip tokens]] == 1} {
            lappend tap_bands $band
            continue
        }
        set placed [place_strip $strip $margin]
        set last [lindex $placed end]
        if {[dict get $last kind] eq "B" && [dict get $last high] < $width - $margin} {
            lset placed end [dict set last high [expr {$width - $margin}]]
        }
        set placed [size_strip $strip $placed]
        set right [dict get [lindex $placed end] high]
        if {$right > $width - [rule pSD_c1]} {
            error "[dict get $strip line]: strip ends at $right nm, past the $width nm cell"
        }

        # Strip ends either merge with the side bands or clear them by Act.b
        if {$ringed} {
            set band_edge [expr {[dimension site] / 2 - ($band eq "n" ? [rule pSD_c1] : 0)}]
            set left_gap [expr {[dict get [lindex $placed 0] low] - $band_edge}]
            set right_gap [expr {$width - $band_edge - $right}]
            foreach gap [list $left_gap $right_gap] {
                if {$gap > 0 && $gap < [rule Act_b]} {
                    error "[dict get $strip line]: strip end lies $gap nm from a side band, under Act.b"
                }
            }
        }
        dict set placements $band [list $strip $placed]
    }

    # Rail-side joins, which the other columns must clear
    set keepouts {n {} p {}}
    set join_wires {}
    foreach join [dict get $description joins] {
        set where [dict get $join line]
        set band [dict get $join band]
        set net [dict get $join net]
        if {![dict exists $placements $band]} {
            error "$where: no $band strip for this join"
        }
        set placed [lindex [dict get $placements $band] 1]
        set x1 ""
        set x2 ""
        foreach index [dict get $join columns] {
            set token [lindex $placed $index]
            if {$token eq "" || [dict get $token kind] ne "D" || [dict get $token net] ne $net} {
                error "$where: token $index of the $band strip is not a D of $net"
            }
            set left [expr {[dict get $token cut_low] - ($wire_width - [rule Cnt_a]) / 2}]
            set right [expr {$left + $wire_width}]
            set x1 [expr {$x1 eq "" ? $left : min($x1, $left)}]
            set x2 [expr {$x2 eq "" ? $right : max($x2, $right)}]
        }
        lassign [join_span $band] y1 y2
        dict lappend keepouts $band [list $x1 $y1 $x2 $y2 $net]
        lappend join_wires [list $band $net $x1 $y1 $x2 $y2 [dict get $join columns]]
    }

    # Strips
    set columns {}
    foreach band $tap_bands {
        draw_tap_band $band $width $ringed
        dict set columns $band {}
    }
    dict for {band entry} $placements {
        lassign $entry strip placed
        dict set columns $band [draw_strip $band $placed [dict get $keepouts $band]]
    }

    # Join wires, and the joined columns extended to them
    foreach join_wire $join_wires {
        lassign $join_wire band net x1 y1 x2 y2 indices
        rect m1 $x1 $y1 $x2 $y2 $net
        foreach index $indices {
            lassign [lindex [dict get $columns $band] $index 0] cx1 cy1 cx2 cy2
            if {$band eq "n"} {
                rect m1 $cx1 $y1 $cx2 $cy2 $net
            } else {
                rect m1 $cx1 $cy1 $cx2 $y2 $net
            }
        }
    }

    # Gate contacts
    set pads {}
    foreach contact [dict get $description contacts] {
        set band [dict get $contact band]
        if {![dict exists $placements $band]} {
            error "[dict get $contact line]: no $band strip for this contact"
        }
        lassign [dict get $contact place] how value
        set key "$band -$how $value"
        if {[dict exists $pads $key]} {
            error "[dict get $contact line]: a second gate contact at {$key}"
        }
        dict set pads $key [draw_contact $contact [lindex [dict get $placements $band] 1]]
    }
    dict for {band entry} $placements {
        set contacted {}
        foreach contact [dict get $description contacts] {
            if {[dict get $contact band] ne $band} {
                continue
            }
            set placed [lindex $entry 1]
            foreach token $placed {
                if {[dict get $token kind] eq "G" && [dict get $token net] eq [dict get $contact net]} {
                    if {![dict exists $contact gates] || [dict get $token index] in [dict get $contact gates]} {
                        lappend contacted [dict get $token index]
                    }
                }
            }
        }
        foreach token [lindex $entry 1] {
            if {[dict get $token kind] eq "G" && [dict get $token index] ni $contacted} {
                error "[dict get $description path]: gate [dict get $token net] (token [dict get $token index]) in the $band band has no contact"
            }
        }
    }

    # Wires
    foreach wire [dict get $description wires] {
        set where [dict get $wire line]
        set net [dict get $wire net]
        set boxes [lmap point [dict get $wire points] {point_net $where $point $columns $pads $net}]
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

    # Metal2 jumpers, landed on Metal1 with end caps over each via
    foreach jumper [dict get $description jumpers] {
        set where [dict get $jumper line]
        set net [dict get $jumper net]
        set ends {}
        set low ""
        set high ""
        foreach point [dict get $jumper points] {
            lassign [point_net $where $point $columns $pads $net] x1 y1 x2 y2
            lappend ends [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] $x1 $x2]
            set low [expr {$low eq "" ? $y1 : max($low, $y1)}]
            set high [expr {$high eq "" ? $y2 : min($high, $y2)}]
        }
        lassign $ends first second

        # Run a band jumper where both drain columns overlap, a contact-row
        # jumper through the row's pads, else on the shared track
        set kinds [lmap point [dict get $jumper points] {lindex [cohard::describe::jumper_kind $point] end}]
        if {$kinds eq "band band"} {
            if {$high <= $low} {
                error "$where: the two drain columns do not overlap in y, so no jumper can join them"
            }
            set y [expr {(($low + $high) / 2) / 5 * 5}]

            # A join under a column can leave no room for the landing at
            # the overlap's centre, so the description may set the height,
            # as long as the via still meets both columns
            if {[dict exists $jumper y]} {
                set y [dict get $jumper y]
                if {$y - $via_box / 2 >= $high || $y + $via_box / 2 <= $low} {
                    error "$where: a via at $y nm misses the $low..$high nm that both drain columns share"
                }
            }
        } elseif {"contact" in $kinds} {
            set row [lindex $ends [lsearch $kinds contact] 1]
            foreach end $ends kind $kinds {
                if {$kind eq "band"} {
                    lassign $end x
                    if {![covered [list [expr {$x - $via_box / 2}] [expr {$row - $via_box / 2}] \
                            [expr {$x + $via_box / 2}] [expr {$row + $via_box / 2}]] $net]} {
                        error "$where: no wire of $net crosses the contact row at the drain column at $x"
                    }
                }
            }
            set ends [lmap end $ends {lreplace $end 1 1 $row}]
            lassign $ends first second
            set y $row
        } elseif {[lindex $first 1] != [lindex $second 1]} {
            error "$where: jumper ends are on different tracks"
        } else {
            set y [lindex $first 1]
        }
        set half [expr {$via_box / 2}]
        set cap [expr {[rule V1_c1] - ($via_box - [rule V1_a]) / 2}]
        set left [expr {min([lindex $first 0], [lindex $second 0])}]
        set right [expr {max([lindex $first 0], [lindex $second 0])}]
        rect m2 [expr {$left - $half - $cap}] [expr {$y - $half}] [expr {$right + $half + $cap}] \
            [expr {$y + $half}] $net
        foreach end $ends {
            lassign $end x - x1 x2
            rect m2c [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            land_via $where $net $x $y $x1 $x2
        }
    }

    # Grow lone drain columns, then any other small island, to the least Metal1 area
    grow_stubs $columns
    set grows {}
    foreach {key pad} $pads {
        lassign $pad box net
        if {[lindex $key 0] eq "n"} {
            lappend grows [list $box up [expr {[dimension pgate_cut_lo] - [rule M1_b]}]]
        } else {
            lappend grows [list $box down [expr {[dimension ngate_cut_hi] + [rule M1_b]}]]
        }
    }
    dict for {band list} $columns {
        foreach column $list {
            if {$column eq ""} {
                continue
            }
            lassign $column box
            if {$band eq "n"} {
                lappend grows [list $box up [expr {[dimension ngate_cut_lo] - [rule M1_b]}]]
            } else {
                lappend grows [list $box down [expr {[dimension pgate_cut_hi] + [rule M1_b]}]]
            }
        }
    }
    grow_islands $grows

    # Ports, in schematic order
    set ports [dict get $description ports]
    foreach pin [dict get $description pins] {
        set net [dict get $pin net]
        set box [point_net [dict get $pin line] [dict get $pin point] $columns $pads $net]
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
