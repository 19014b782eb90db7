# Folded current-source units, shared by trim_dac.tcl and range_bias.tcl
#
# A unit is two 0.42 um stripes of p-diffusion under one poly strip, joined at their far
# ends by a diffusion bridge, so it is two devices in series with their gates joined. A row
# of units shares one poly strip. Its near end carries one contact a stripe, and the caller
# wires those contacts.

set plan_path [file join [file dirname [info script]] trim_dac.plan]
set stripe_pitch 0.69
set unit_pitch [expr {2 * $stripe_pitch}]

# contact row and bridge, measured from the poly's edge
set contact_y 0.185
set diff_near 0.35
set bridge_gap 0.25
set bridge_height 0.3

# poly beyond the last stripe: endcap, or room for gate contacts
set poly_endcap 0.13
set poly_head 0.55

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Centred minimum via. Its metals are widened on one axis because the rules ask for more
# enclosure there than Magic's contact carries; via1t suits a metal1 riser landing on a
# metal2 track.
proc via {layer x y} {
    set sizes {
        mcon {0.17 li 0.17 0.33 metal1 0.23 0.29}
        via1 {0.26 metal1 0.32 0.26 metal2 0.32 0.26}
        via1t {0.26 metal1 0.26 0.32 metal2 0.32 0.26}
        via2 {0.28 metal2 0.37 0.28 metal3 0.37 0.33}
        via3 {0.32 metal3 0.38 0.32 metal4 0.33 0.33}
    }
    lassign [dict get $sizes $layer] size lower lower_x lower_y upper upper_x upper_y
    rect $lower [expr {$x - $lower_x / 2}] [expr {$y - $lower_y / 2}] [expr {$x + $lower_x / 2}] [expr {$y + $lower_y / 2}]
    rect $upper [expr {$x - $upper_x / 2}] [expr {$y - $upper_y / 2}] [expr {$x + $upper_x / 2}] [expr {$y + $upper_y / 2}]
    set layer [string trimright $layer t]
    rect $layer [expr {$x - $size / 2}] [expr {$y - $size / 2}] [expr {$x + $size / 2}] [expr {$y + $size / 2}]
}

# W and L of one device of the array's plan, which range_bias shares
proc plan_size {device} {
    global plan_path
    set plan [open $plan_path]
    foreach line [split [read $plan] \n] {
        if {[llength $line] == 3 && [lindex $line 0] eq $device} {
            close $plan
            return [lrange $line 1 2]
        }
    }
    close $plan
    error "$plan_path gives no size for $device"
}

# Kit device centred at x y
proc device {name type x y width length args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name w $width l $length nf 1 guard 0 {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2}] [expr {$y - ($y2 - $y1) / 2}]
    select clear
}

# Diffusion contact with its li pad, centred
proc diff_contact {x y} {
    rect pdc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# Tap strip, one contact row
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2}]
        set cut [list [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]]
        rect locali [expr {$x1 + 0.12}] [expr {$middle - 0.085}] [expr {$x2 - 0.12}] [expr {$middle + 0.085}]
    } else {
        set middle [expr {($x1 + $x2) / 2}]
        set cut [list [expr {$middle - 0.085}] [expr {$y1 + 0.2}] [expr {$middle + 0.085}] [expr {$y2 - 0.2}]]
        rect locali [expr {$middle - 0.085}] [expr {$y1 + 0.12}] [expr {$middle + 0.085}] [expr {$y2 - 0.12}]
    }
    rect ${kind}sc {*}$cut
    rect viali {*}$cut
}

proc label_port {name index layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# One row of units. x is the left edge of the first stripe and y the poly edge at the
# contact end; facing is 1 where the contacts lie below the poly and the row grows up, -1
# where it is mirrored. Gate contacts sit in a poly head at the right end. Returns the
# contact points of every unit as {left_x right_x y}, left to right, and the gate contact
# column as {x y1 y2}.
proc folded_row {x y facing units length} {
    global stripe_pitch unit_pitch contact_y diff_near bridge_gap bridge_height poly_endcap poly_head
    set far [expr {$y + $facing * $length}]
    set near_edge [expr {$y - $facing * $diff_near}]
    set bridge_in [expr {$far + $facing * $bridge_gap}]
    set bridge_out [expr {$bridge_in + $facing * $bridge_height}]
    set contacts {}
    for {set unit 0} {$unit < $units} {incr unit} {
        set left [expr {$x + $unit * $unit_pitch}]
        set right [expr {$left + $stripe_pitch}]
        foreach stripe [list $left $right] {
            rect pdiff $stripe [tcl::mathfunc::min $near_edge $bridge_out] [expr {$stripe + 0.42}] [tcl::mathfunc::max $near_edge $bridge_out]
        }
        rect pdiff $left [tcl::mathfunc::min $bridge_in $bridge_out] [expr {$right + 0.42}] [tcl::mathfunc::max $bridge_in $bridge_out]
        set contact [expr {$y - $facing * $contact_y}]
        diff_contact [expr {$left + 0.21}] $contact
        diff_contact [expr {$right + 0.21}] $contact
        lappend contacts [list [expr {$left + 0.21}] [expr {$right + 0.21}] $contact]
    }

    # poly strip with its head of gate contacts
    set last [expr {$x + ($units - 1) * $unit_pitch + $stripe_pitch + 0.42}]
    set head [expr {$last + $poly_head}]
    rect poly [expr {$x - $poly_endcap}] [tcl::mathfunc::min $y $far] $head [tcl::mathfunc::max $y $far]
    set gate_x [expr {$head - 0.165}]
    set low [expr {[tcl::mathfunc::min $y $far] + 0.3}]
    set high [expr {[tcl::mathfunc::max $y $far] - 0.3}]
    for {set cut $low} {$cut + 0.17 <= $high} {set cut [expr {$cut + 0.5}]} {
        rect pc [expr {$gate_x - 0.085}] $cut [expr {$gate_x + 0.085}] [expr {$cut + 0.17}]
    }
    rect li [expr {$gate_x - 0.085}] [expr {$low - 0.08}] [expr {$gate_x + 0.085}] [expr {$high + 0.08}]
    return [list $contacts [list $gate_x $low $high]]
}

# Outline printed, then the GDS and the LEF abstract into build/layout
proc write_cell {name} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%s outline: %.2f x %.2f um, %.0f um2" $name [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
    file mkdir build/layout
    gds write build/layout/$name.gds
    lef write build/layout/$name.lef
}
