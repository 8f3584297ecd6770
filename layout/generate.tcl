# Magic cell generator

source [file join [file dirname [file normalize [info script]]] geometry.tcl]
source [file join [file dirname [file normalize [info script]]] lef.tcl]

proc stop {message} {
    puts stderr "generate: $message"
    exit 1
}

# Give coordinates to Magic in um, after a grid check in nm
proc um {value} {
    if {$value % 5 != 0} {
        stop "coordinate $value nm is off the 5 nm grid"
    }
    return [format %.3fum [expr {$value / 1000.0}]]
}

proc place_box {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

# Magic ends with status 0 after an uncaught script error, so every step
# runs under one catch that stops with status 1
proc generate {} {
    # Arguments come from the environment, because Magic takes no script arguments
    foreach variable {COHARD_DESCRIPTION COHARD_VARIANT COHARD_OUT} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            stop "$variable is not set"
        }
    }
    set description_path [file normalize $::env(COHARD_DESCRIPTION)]
    set variant $::env(COHARD_VARIANT)
    set out [file normalize $::env(COHARD_OUT)]

    # Build the geometry before touching Magic
    set templates [cohard::template::load]
    set description [cohard::describe::load_file $description_path]
    set cell [cohard::geometry::build $description $templates $variant]
    set name [dict get $cell name]
    set directions [dict get $description directions]

    # Paint layer by layer
    drc off
    load $name -silent
    box values 0 0 0 0
    set order {nwell psd nsd ndiff pdiff nfet pfet poly psc nsc ndc pdc pc m1 m2 m2c}
    foreach type $order {
        foreach shape [dict get $cell shapes] {
            lassign $shape shape_type x1 y1 x2 y2
            if {$shape_type ne $type} {
                continue
            }
            place_box $x1 $y1 $x2 $y2
            paint $type
        }
    }
    foreach shape [dict get $cell shapes] {
        if {[lindex $shape 0] ni $order} {
            stop "unknown layer [lindex $shape 0]"
        }
    }

    # Ports
    foreach entry [dict get $cell labels] {
        lassign $entry net layer x1 y1 x2 y2 index use
        place_box $x1 $y1 $x2 $y2
        label $net c $layer
        port make $index
        port use $use
        if {$use eq "signal"} {
            port class [dict get $directions $net]
        } else {
            port class inout
        }
    }

    # Abutment box and LEF properties
    # This Magic reads FIXED_BBOX in the current units, which are um
    property FIXED_BBOX "0 0 [string map {um {}} [um [dict get $cell width]]] [string map {um {}} [um [dict get $cell height]]]"
    if {[dict get $cell ringed]} {
        property LEFsite cohard_site
        property LEFsymmetry "X Y"
        property LEFclass [dict get $description lef_class]
    } else {
        property LEFclass BLOCK
    }

    # Write into a scratch folder, then move the finished views
    set scratch $out/tmp/$name
    file delete -force $scratch
    file mkdir $out/mag $out/gds $out/lef $scratch
    cd $scratch
    save $name
    gds write $name.gds
    set channel [open $name.lef w]
    set lef_class [expr {[dict get $cell ringed] ? [dict get $description lef_class] : "BLOCK"}]
    puts $channel [cohard::lef::macro $cell $directions $lef_class]
    close $channel
    foreach {file folder} [list $name.mag mag $name.gds gds $name.lef lef] {
        if {![file exists $scratch/$file]} {
            stop "Magic did not write $file"
        }
        file rename -force $scratch/$file $out/$folder/$file
    }
    file delete -force $scratch
    puts "generate: $name [dict get $cell width] x [dict get $cell height] nm"
}

if {[catch generate message]} {
    stop $message
}
quit -noprompt
