# Build tests

setup "find make for the build tests" {
    need_tool make
    set build_scratch [file join $scratch build]
    file mkdir $build_scratch
}

# Copy the Makefile and what the views are built from into a scratch folder
proc build_copy {name} {
    global root build_scratch
    set copy [file join $build_scratch $name]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root Makefile] $copy
    foreach folder {layout rules cells} {
        file copy [file join $root $folder] $copy
    }
    return $copy
}

# Run the generator on one description as the Makefile does, with the
# environment given; returns {exit_status output}
proc build_generate {folder settings} {
    global magicrc
    file mkdir $folder
    return [run_in $folder env -u COHARD_DESCRIPTION -u COHARD_VARIANT -u COHARD_OUT {*}$settings \
        magic -dnull -noconsole -rcfile $magicrc [file join $::root layout generate.tcl] < /dev/null]
}

# Rules file

test "build: make views stops on a garbled rules file with its line and reason, before any layout" {
    set copy [build_copy garbled_rules]
    file copy -force [file join $cases rules_garbled_expression.rules] [file join $copy rules cohard.rules]
    lassign [run_in $copy make views] status output
    if {$status == 0} {
        error "make views passed"
    }
    foreach part [list "[file join $copy rules cohard.rules]:4: drain_space_min" "unexpected '*'"] {
        if {[string first $part $output] < 0} {
            error "output lacks '$part':\n$output"
        }
    }
    set written [glob -nocomplain [file join $copy build gds *.gds]]
    if {[llength $written] > 0} {
        error "layouts were written: $written"
    }
}

test "build: the limits file is rewritten only when the limits change" {
    set copy [build_copy limits]
    lassign [run_in $copy make build/limits.txt] status output
    check_equal $status 0 "first make status"
    set limits [file join $copy build limits.txt]
    set earlier [expr {[file mtime $limits] - 100}]
    file mtime $limits $earlier
    lassign [run_in $copy make build/limits.txt] status output
    check_equal $status 0 "second make status"
    check_equal [file mtime $limits] $earlier "modification time after an unchanged resolve"
}

# Generator exit status

# Case name, environment past COHARD_OUT and the reason the output must give
foreach {name settings reason} {
    no_out        {COHARD_DESCRIPTION=good_inv COHARD_VARIANT=ringed}
                  {generate: COHARD_OUT is not set}
    rnged         {COHARD_DESCRIPTION=good_inv COHARD_VARIANT=rnged COHARD_OUT=out}
                  {variant 'rnged' is neither ringed nor unringed}
    wire_on_drain {COHARD_DESCRIPTION=bad_wire_on_drain COHARD_VARIANT=ringed COHARD_OUT=out}
                  {point {n 3} is on net Y, not A}
} {
    test "build: the generator exits 1 and writes nothing on $name" [list apply {{name settings reason} {
        set folder [file join $::build_scratch $name]
        set environment {}
        foreach setting $settings {
            lassign [split $setting =] variable value
            switch $variable {
                COHARD_DESCRIPTION {set value [file join $::cases $value $value.tcl]}
                COHARD_OUT {set value [file join $folder $value]}
            }
            lappend environment $variable=$value
        }
        lassign [build_generate $folder $environment] status output
        check_equal $status 1 "exit status"
        if {[string first $reason $output] < 0} {
            error "output lacks '$reason':\n$output"
        }
        if {[file exists [file join $folder out]]} {
            error "the generator wrote into [file join $folder out]"
        }
    }} $name $settings $reason]
}

# Makefile

test "build: make fails when the generator fails, whatever it printed" {
    set copy [build_copy failing_magic]
    set path "[file join $cases fake_magic]:$env(PATH)"
    lassign [run_in $copy env PATH=$path make build/gds/cohard_inv_1.gds] status output
    if {$status == 0} {
        error "make passed with a generator that exits 1:\n$output"
    }
    if {[file exists [file join $copy build gds cohard_inv_1.gds]]} {
        error "a layout was written"
    }
}
