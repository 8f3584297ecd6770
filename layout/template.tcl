# Cell template

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] rules.tcl]

namespace eval cohard::template {
    variable track 420
    variable site 480
    variable tracks_planned 13
    variable nmos_finger_max 740
    variable pmos_finger_max 1120
    # Horizontal Metal1 wires in the channel between the gate-contact rows
    variable channel_wire 240
}

# Round up to the next track line
proc cohard::template::snap {value} {
    variable track
    return [expr {(($value + $track - 1) / $track) * $track}]
}

proc cohard::template::max_of {args} {
    return [tcl::mathfunc::max {*}$args]
}

# Work out the ringed stack from kit values, all in nm from the VSS rail centre
proc cohard::template::ringed {kit} {
    variable track
    variable site
    variable tracks_planned
    variable nmos_finger_max
    variable pmos_finger_max
    dict with kit {}
    set half [expr {$track / 2}]
    set edges [dict create track $track site $site ringed 1 \
        nmos_finger_max $nmos_finger_max pmos_finger_max $pmos_finger_max]

    # Bottom ptap band under VSS
    dict set edges rail_half $half
    dict set edges ptap_psd_hi $half
    dict set edges ptap_diff_hi [expr {$half - $pSD_c1}]
    set ptap_diff_hi [expr {$half - $pSD_c1}]

    # NMOS band
    set nmos_lo [max_of [expr {$half + $pSD_i}] [expr {$half + $pSD_d}] \
        [expr {$ptap_diff_hi + $Gat_d + $Gat_c}] [expr {$half + $M1_b + $Cnt_c}]]
    set nmos_hi [expr {$nmos_lo + $nmos_finger_max}]
    dict set edges nmos_lo $nmos_lo
    dict set edges nmos_hi $nmos_hi

    # NMOS gate contacts
    set cut_lo [max_of [expr {$nmos_hi + $Cnt_e}] [expr {$nmos_hi + $Gat_d + $Cnt_d}]]
    dict set edges ngate_cut_lo $cut_lo
    dict set edges ngate_cut_hi [expr {$cut_lo + $Cnt_a}]
    dict set edges ngate_poly_lo [expr {$cut_lo - $Cnt_d}]
    set ngate_poly_hi [expr {$cut_lo + $Cnt_a + $Cnt_d}]
    dict set edges ngate_poly_hi $ngate_poly_hi

    # Inner ptap band, pSD on track lines
    set iptap_lo [snap [max_of [expr {$ngate_poly_hi + $Gat_d - $pSD_c1}] \
        [expr {$nmos_hi + $pSD_i}] [expr {$nmos_hi + $pSD_d}]]]
    dict set edges iptap_psd_lo $iptap_lo
    dict set edges iptap_psd_hi [expr {$iptap_lo + $track}]
    dict set edges iptap_diff_lo [expr {$iptap_lo + $pSD_c1}]
    set iptap_diff_hi [expr {$iptap_lo + $track - $pSD_c1}]
    dict set edges iptap_diff_hi $iptap_diff_hi

    # NWell edge
    set nwell_lo [snap [expr {$iptap_diff_hi + $NW_f}]]
    dict set edges nwell_lo $nwell_lo

    # Inner ntap band
    set intap_lo [snap [max_of [expr {$nwell_lo + $NW_e}] \
        [expr {$iptap_lo + $track + $pSD_d1}]]]
    set intap_hi [expr {$intap_lo + $track}]
    dict set edges intap_lo $intap_lo
    dict set edges intap_hi $intap_hi

    # PMOS gate contacts
    set poly_lo [expr {$intap_hi + $Gat_d}]
    set cut_lo [expr {$poly_lo + $Cnt_d}]
    set cut_hi [expr {$cut_lo + $Cnt_a}]
    dict set edges pgate_poly_lo $poly_lo
    dict set edges pgate_cut_lo $cut_lo
    dict set edges pgate_cut_hi $cut_hi
    dict set edges pgate_poly_hi [expr {$cut_hi + $Cnt_d}]

    # PMOS band
    set pmos_lo [max_of [expr {$cut_hi + $Cnt_e}] [expr {$cut_hi + $Cnt_d + $Gat_d}] \
        [expr {$intap_hi + $pSD_d1 + max($pSD_c, $pSD_j)}] [expr {$nwell_lo + $NW_c}]]
    set pmos_hi [expr {$pmos_lo + $pmos_finger_max}]
    dict set edges pmos_lo $pmos_lo
    dict set edges pmos_hi $pmos_hi

    # Top ntap band under VDD
    set ntap_lo [max_of [expr {$pmos_hi + max($pSD_c, $pSD_j) + $pSD_d1}] \
        [expr {$pmos_hi + $Gat_c + $Gat_d}] [expr {$pmos_hi + $Act_b}] \
        [expr {$pmos_hi - $Cnt_c + $M1_b}]]
    set needed [expr {$ntap_lo + $half}]
    set edges [finish $edges $needed $tracks_planned]

    # Channel tracks are the track lines whose wires clear both pad rows
    variable channel_wire
    set channel {}
    for {set line 0} {$line <= $tracks_planned} {incr line} {
        set y [expr {$line * $track}]
        if {$y - $channel_wire / 2 >= [dict get $edges ngate_cut_hi] + $M1_b
                && $y + $channel_wire / 2 <= [dict get $edges pgate_cut_lo] - $M1_b} {
            lappend channel $y
        }
    }
    dict set edges channel $channel
    return $edges
}

# Work out the unringed stack, which keeps the strips and drops the bands; a
# cell that routes on channel tracks gets just enough channel for them, and
# one with Metal2 along a contact row keeps its tracks a Metal2 pitch away
proc cohard::template::unringed {kit {channel_tracks 0} {row_pitch 0}} {
    variable track
    variable site
    variable nmos_finger_max
    variable pmos_finger_max
    variable channel_wire
    dict with kit {}
    set half [expr {$track / 2}]
    set edges [dict create track $track site $site ringed 0 \
        nmos_finger_max $nmos_finger_max pmos_finger_max $pmos_finger_max]
    dict set edges rail_half $half

    # NMOS band
    set nmos_lo [max_of [expr {$Gat_c + $Gat_b / 2}] [expr {$half + $M1_b + $Cnt_c}]]
    set nmos_hi [expr {$nmos_lo + $nmos_finger_max}]
    dict set edges nmos_lo $nmos_lo
    dict set edges nmos_hi $nmos_hi

    # NMOS gate contacts
    set cut_lo [max_of [expr {$nmos_hi + $Cnt_e}] [expr {$nmos_hi + $Gat_d + $Cnt_d}]]
    dict set edges ngate_cut_lo $cut_lo
    dict set edges ngate_cut_hi [expr {$cut_lo + $Cnt_a}]
    dict set edges ngate_poly_lo [expr {$cut_lo - $Cnt_d}]
    set ngate_poly_hi [expr {$cut_lo + $Cnt_a + $Cnt_d}]
    dict set edges ngate_poly_hi $ngate_poly_hi

    # NWell edge
    set nwell_lo [snap [expr {$nmos_hi + $NW_d}]]
    dict set edges nwell_lo $nwell_lo

    # Channel tracks, each a wire and a Metal1 space above the NMOS pad row
    set channel {}
    set pitch [expr {$channel_wire + $M1_b}]
    set first [max_of [expr {[dict get $edges ngate_cut_hi] + $M1_b + $channel_wire / 2}] \
        [expr {[dict get $edges ngate_cut_lo] + $Cnt_a / 2 + $row_pitch}]]
    for {set index 0} {$index < $channel_tracks} {incr index} {
        lappend channel [expr {$first + $index * $pitch}]
    }
    dict set edges channel $channel
    set channel_top [expr {$channel_tracks > 0 ? [max_of [expr {[lindex $channel end] + $channel_wire / 2 + $M1_b}] \
        [expr {[lindex $channel end] + $row_pitch - $Cnt_a / 2}]] : 0}]

    # PMOS gate contacts
    set poly_lo [max_of [expr {$ngate_poly_hi + $Gat_b}] \
        [expr {$ngate_poly_hi - $Cnt_d + $M1_b + $Cnt_d}] [expr {$channel_top - $Cnt_d}]]
    set cut_lo [expr {$poly_lo + $Cnt_d}]
    set cut_hi [expr {$cut_lo + $Cnt_a}]
    dict set edges pgate_poly_lo $poly_lo
    dict set edges pgate_cut_lo $cut_lo
    dict set edges pgate_cut_hi $cut_hi
    dict set edges pgate_poly_hi [expr {$cut_hi + $Cnt_d}]

    # PMOS band
    set pmos_lo [max_of [expr {$cut_hi + $Cnt_e}] [expr {$cut_hi + $Cnt_d + $Gat_d}] \
        [expr {$nwell_lo + $NW_c}] [expr {$nmos_hi + $pSD_i + $pSD_j}] \
        [expr {$nmos_hi + $pSD_d + $pSD_c}]]
    set pmos_hi [expr {$pmos_lo + $pmos_finger_max}]
    dict set edges pmos_lo $pmos_lo
    dict set edges pmos_hi $pmos_hi

    # Height from the poly end cap and the VDD rail
    set needed [max_of [expr {$pmos_hi + $Gat_c + $Gat_b / 2}] \
        [expr {$pmos_hi - $Cnt_c + $M1_b + $half}]]
    return [finish $edges $needed 0]
}

# Pick the track count and place the pin tracks
proc cohard::template::finish {edges needed planned} {
    variable track
    set tracks [expr {($needed + $track - 1) / $track}]
    if {$planned > 0 && $tracks > $planned} {
        error "template: the stack needs $needed nm, which is $tracks tracks, more than the $planned tracks of the template"
    }
    set height [expr {$tracks * $track}]
    dict set edges needed $needed
    dict set edges tracks $tracks
    dict set edges height $height
    if {[dict get $edges ringed]} {
        dict set edges ntap_lo [expr {$height - $track / 2}]
        set low [dict get $edges iptap_psd_lo]
        set high [dict get $edges intap_hi]
    } else {
        set low [dict get $edges ngate_cut_hi]
        set high [dict get $edges pgate_cut_lo]
    }
    set pins {}
    for {set line 0} {$line <= $tracks} {incr line} {
        set y [expr {$line * $track}]
        if {$y >= $low && $y <= $high} {
            lappend pins $line
        }
    }
    dict set edges pin_tracks $pins
    return $edges
}

# Load kit values and both stacks
proc cohard::template::load {{json_path ""}} {
    if {$json_path eq ""} {
        set json_path [cohard::rules::kit_json_path]
    }
    set kit [cohard::rules::read_kit $json_path]
    foreach name {Act_b Cnt_a Cnt_c Cnt_d Cnt_e Gat_b Gat_c Gat_d M1_b
            NW_c NW_d NW_e NW_f pSD_c pSD_c1 pSD_d pSD_d1 pSD_i pSD_j} {
        if {![dict exists $kit $name]} {
            error "template: kit has no rule $name"
        }
    }
    return [dict create kit $kit ringed [ringed $kit] unringed [unringed $kit]]
}

# Format nm as um
proc cohard::template::um {value} {
    return [format %.3f [expr {$value / 1000.0}]]
}

proc cohard::template::in_tracks {value} {
    variable track
    set tracks [expr {$value / double($track)}]
    if {$value % $track == 0} {
        return [expr {$value / $track}]
    }
    return [format %.2f $tracks]
}

# Write doc/template.md
proc cohard::template::write_doc {path stacks} {
    variable channel_wire
    set ringed [dict get $stacks ringed]
    set unringed [dict get $stacks unringed]
    set rows {
        {ptap_psd_hi  "Bottom ptap band, pSD top edge (band centred on VSS)"}
        {ptap_diff_hi "Bottom ptap band, diffusion top edge"}
        {nmos_lo      "NMOS diffusion, lower edge (fingers sit on it)"}
        {nmos_hi      "NMOS band, upper edge for the widest finger"}
        {ngate_poly_lo "NMOS gate contact poly, lower edge"}
        {ngate_cut_lo "NMOS gate contact cut, lower edge"}
        {ngate_cut_hi "NMOS gate contact cut, upper edge"}
        {ngate_poly_hi "NMOS gate contact poly, upper edge"}
        {iptap_psd_lo "Inner ptap band, pSD lower edge"}
        {iptap_diff_lo "Inner ptap band, diffusion lower edge"}
        {iptap_diff_hi "Inner ptap band, diffusion upper edge"}
        {iptap_psd_hi "Inner ptap band, pSD upper edge"}
        {nwell_lo     "NWell lower edge"}
        {intap_lo     "Inner ntap band, diffusion lower edge"}
        {intap_hi     "Inner ntap band, diffusion upper edge"}
        {pgate_poly_lo "PMOS gate contact poly, lower edge"}
        {pgate_cut_lo "PMOS gate contact cut, lower edge"}
        {pgate_cut_hi "PMOS gate contact cut, upper edge"}
        {pgate_poly_hi "PMOS gate contact poly, upper edge"}
        {pmos_lo      "PMOS band, lower edge for the widest finger"}
        {pmos_hi      "PMOS diffusion, upper edge (fingers hang from it)"}
        {ntap_lo      "Top ntap band, diffusion lower edge (band centred on VDD)"}
        {height       "Cell height, VDD rail centre"}
    }
    set out [open $path.tmp w]
    puts $out "# Cell template"
    puts $out ""
    puts $out "This file is generated by layout/template.tcl from the kit's rule values. Do not edit it."
    puts $out ""
    puts $out "Every cohard cell is [um [dict get $ringed height]] um high ([dict get $ringed tracks] tracks of 0.42 um) and a whole number of 0.48 um sites wide, on the site `cohard_site`. The stack below needs [um [dict get $ringed needed]] um. Heights are measured from the centre of the VSS rail, which lies on the lower cell edge. NMOS fingers sit on the lower edge of the NMOS band and PMOS fingers hang from the upper edge of the PMOS band, so narrower fingers leave their gate poly longer."
    puts $out ""
    puts $out "| Edge | Ringed cell, um | Tracks | Unringed variant, um |"
    puts $out "|---|---|---|---|"
    foreach row $rows {
        lassign $row key text
        set left -
        set tracks -
        set right -
        if {[dict exists $ringed $key]} {
            set left [um [dict get $ringed $key]]
            set tracks [in_tracks [dict get $ringed $key]]
        }
        if {[dict exists $unringed $key]} {
            set right [um [dict get $unringed $key]]
        }
        puts $out "| $text | $left | $tracks | $right |"
    }
    puts $out ""
    puts $out "## Rails, rings and sites"
    puts $out ""
    puts $out "| Item | Value |"
    puts $out "|---|---|"
    puts $out "| Metal1 rails VDD and VSS | 0.42 um wide, centred on the upper and lower cell edges |"
    puts $out "| Ring bands along the rails | 0.42 um wide, under the rails, contacted to them at every site centre |"
    puts $out "| Inner ring bands | 0.42 um wide, no contacts |"
    puts $out "| Ring bands at the cell sides | 0.48 um wide, centred on the cell edge, so neighbours share them |"
    puts $out "| ptap band | its pSD, with diffusion 0.03 um inside on each side (Magic grows pSD by 0.03 um on GDS output) |"
    puts $out "| ntap band | its diffusion |"
    puts $out "| NWell | from the NWell edge up, 0.24 um beyond every ntap diffusion |"
    puts $out "| Largest finger | NMOS [um [dict get $ringed nmos_finger_max]] um, PMOS [um [dict get $ringed pmos_finger_max]] um |"
    puts $out "| Unringed height | [um [dict get $unringed height]] um ([dict get $unringed tracks] tracks) |"
    puts $out ""
    puts $out "## Pin tracks"
    puts $out ""
    puts $out "Signal pins are vertical Metal1 bars centred on site centres, (k + 0.5) x 0.48 um, which are the Metal2 pin tracks. In the ringed cell each bar crosses the horizontal Metal1 track lines [join [dict get $ringed pin_tracks] {, }] (counted from the VSS rail centre), between the inner ring bands and over them, where the bands carry no contacts."
    puts $out ""
    puts $out "## Channel tracks"
    puts $out ""
    puts $out "Horizontal Metal1 wires between the two gate contact rows are [um $channel_wire] um wide and lie on the channel tracks, the track lines whose wires clear both pad rows by M1.b. In the ringed cell these are the track lines [join [lmap y [dict get $ringed channel] {expr {$y / [dict get $ringed track]}}] {, }] ([join [lmap y [dict get $ringed channel] {um $y}] {, }] um), which a description names channel tracks 1 to [llength [dict get $ringed channel]]. An unringed variant that routes on channel tracks gets as many as it uses, [um $channel_wire] um wires at a [um [expr {$channel_wire + [dict get $stacks kit M1_b]}]] um pitch from M1.b above its NMOS pad row, so it is taller than the stack above."
    puts $out ""
    puts $out "## Tap policy"
    puts $out ""
    puts $out "Every cell, cohard_fill_1 included, carries both rings contacted to its rails, so no cell is tapless. cohard_tap_1 adds contacted ties over its whole width and is placed at each row end and wherever the flow asks for a tap."
    close $out
    file rename -force $path.tmp $path
}

# Write the template document when run as a script
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set json_path [expr {[llength $argv] > 0 ? [lindex $argv 0] : ""}]
    set doc_path [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root doc template.md]}]
    if {[catch {cohard::template::load $json_path} stacks]} {
        puts stderr $stacks
        exit 1
    }
    cohard::template::write_doc $doc_path $stacks
    puts "template: [dict get $stacks ringed tracks] tracks ([cohard::template::um [dict get $stacks ringed height]] um), stack [cohard::template::um [dict get $stacks ringed needed]] um, unringed [dict get $stacks unringed tracks] tracks"
}
