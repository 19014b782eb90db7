# out_stage: load and bias units in one NMOS row, the PMOS devices in one n-well above it

units microns
snap internal
drc off
load out_stage
source [file join [file dirname [info script]] folded_units.tcl]

# NMOS row: W = 1 stripes under one L = 4 VBN strip, sources below and drains above.
# The bias units sit at the centre and an end dummy closes each side.
set row_plan DLLLLLLLLBBLLLLLLLLD
set nmos_x0 1.0
set nmos_pitch 1.27
set nmos_l 4.0
set nmos_contact 0.3
set nmos_top [expr {$nmos_l + 2 * $nmos_contact}]
set source_y [expr {$nmos_contact / 2}]
set drain_y [expr {$nmos_top - $source_y}]

# PMOS band: diffusion 5 um high, 0.52 um above the NMOS drains (difftap.9 plus the well's
# enclosure)
set pmos_w 5.0
set well_y1 [expr {$nmos_top + 0.34}]
set pmos_y1 [expr {$well_y1 + 0.18}]
set pmos_y2 [expr {$pmos_y1 + $pmos_w}]
set head_y [expr {$pmos_y2 + 0.385}]
set end_sd 0.29
set inner_sd 0.28

# An end region beside a butted tap is wider: the tap keeps 0.3 um from the gate (poly.6)
# and its contact 0.17 um from the region's.
set tap_sd 0.4

# Contact column of one source or drain region, with its li strip
proc sd_column {type x1 x2 y1 y2} {
    set middle [expr {($x1 + $x2) / 2}]
    rect $type [expr {$middle - 0.085}] [expr {$y1 + 0.06}] [expr {$middle + 0.085}] [expr {$y2 - 0.06}]
    rect li [expr {$middle - 0.085}] [expr {$y1 - 0.02}] [expr {$middle + 0.085}] [expr {$y2 + 0.02}]
    return $middle
}

# Gate contact in a poly head above the diffusion, with its li pad
proc gate_contact {x1 x2} {
    global pmos_y2 head_y
    rect poly $x1 $pmos_y2 $x2 [expr {$head_y + 0.165}]
    set middle [expr {($x1 + $x2) / 2}]
    rect pc [expr {$middle - 0.085}] [expr {$head_y - 0.085}] [expr {$middle + 0.085}] [expr {$head_y + 0.085}]
    return $middle
}

# Bare cut, where a wider pad or bus already encloses it
proc cut {layer x y} {
    rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# A multi-finger row from x. Each entry of plan is a region width and its net, or a gate
# length and its net prefixed by "g". Returns the region and gate spans as {net x1 x2}.
proc pmos_row {x plan y1 y2 {device pfet}} {
    set regions {}
    set gates {}
    set x_start $x
    foreach {kind size net} $plan {
        set x2 [expr {$x + $size}]
        if {$kind eq "g"} {
            rect poly $x [expr {$y1 - 0.13}] $x2 $y2
            lappend gates [list $net $x $x2]
        } else {
            lappend regions [list $net $x $x2]
        }
        set x $x2
    }
    rect pdiff $x_start $y1 $x $y2
    foreach gate $gates {
        lassign $gate net x1 x2
        rect $device $x1 $y1 $x2 $y2
    }
    return [list $regions $gates $x]
}

# ---- NMOS row
set columns [string length $row_plan]
set nmos_x2 [expr {$nmos_x0 + ($columns - 1) * $nmos_pitch + 1.0}]
set nmos_head [expr {$nmos_x2 + 0.55}]
rect poly [expr {$nmos_x0 - 0.13}] $nmos_contact $nmos_head [expr {$nmos_contact + $nmos_l}]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$nmos_x0 + $column * $nmos_pitch}]
    rect ndiff $x 0 [expr {$x + 1.0}] $nmos_top
    set centre($column) [expr {$x + 0.5}]
    foreach y [list $source_y $drain_y] {
        rect ndc [expr {$x + 0.165}] [expr {$y - 0.085}] [expr {$x + 0.835}] [expr {$y + 0.085}]
        rect li [expr {$x + 0.085}] [expr {$y - 0.085}] [expr {$x + 0.915}] [expr {$y + 0.085}]
    }
    cut mcon [expr {$x + 0.5}] $source_y
    switch [string index $row_plan $column] {
        L {
            cut mcon [expr {$x + 0.5}] $drain_y
        }
        D {
            # dummy drain down to its source on li
            rect li [expr {$x + 0.415}] $source_y [expr {$x + 0.585}] $drain_y
        }
    }
}

# gate contacts in the strip's head
set vbn_x [expr {$nmos_head - 0.165}]
for {set y [expr {$nmos_contact + 0.3}]} {$y + 0.17 <= $nmos_contact + $nmos_l - 0.3} {set y [expr {$y + 0.5}]} {
    rect pc [expr {$vbn_x - 0.085}] $y [expr {$vbn_x + 0.085}] [expr {$y + 0.17}]
}
rect li [expr {$vbn_x - 0.085}] [expr {$nmos_contact + 0.22}] [expr {$vbn_x + 0.085}] [expr {$nmos_contact + $nmos_l - 0.22}]
set vbn_y [expr {$nmos_contact + $nmos_l / 2}]
via mcon $vbn_x $vbn_y
rect metal1 [expr {$vbn_x - 0.115}] [expr {$vbn_y - 1.0}] [expr {$vbn_x + 0.115}] [expr {$vbn_y + 1.0}]

# P-taps at both ends, so no unit lies more than 13 um from one
set ptap_left [list [expr {$nmos_x0 - 0.77}] [expr {$nmos_x0 - 0.27}]]
set ptap_right [list [expr {$nmos_head + 0.27}] [expr {$nmos_head + 0.77}]]
foreach span [list $ptap_left $ptap_right] {
    lassign $span x1 x2
    tap p $x1 0 $x2 $nmos_top
}

# VSS bus over the sources and the taps, OUT bus over the load drains
set vss_x1 [lindex $ptap_left 0]
set vss_x2 [lindex $ptap_right 1]
rect metal1 $vss_x1 [expr {$source_y - 0.175}] $vss_x2 [expr {$source_y + 0.175}]
set out_x1 [expr {$centre(1) - 0.2}]
set out_x2 [expr {$centre([expr {$columns - 2}]) + 0.2}]
rect metal1 $out_x1 [expr {$drain_y - 0.175}] $out_x2 [expr {$drain_y + 0.175}]

# ---- PMOS band: MC on the left, then M1, MCAP and the replica on one diffusion between
# butted well taps, and MG in a well of its own on TRIP
set mc_x1 [expr {$nmos_x0 - 0.77}]
lassign [pmos_row $mc_x1 [list s $end_sd VSS g 2.0 CLAMP_GATE s $inner_sd X g 2.0 CLAMP_GATE s $end_sd VSS] \
    $pmos_y1 $pmos_y2 pfetlvt] mc_regions mc_gates mc_x2

set tap_left [expr {$mc_x2 + 0.27}]
set main_x1 [expr {$tap_left + 0.3}]
set m1_l 2.3
set cap_l 3.2
set replica_l 0.8
set plan [list s $tap_sd VDD]
foreach net {OUT VDD OUT VDD} {
    lappend plan g $m1_l X s $inner_sd $net
}
lappend plan g $cap_l CLAMP_GATE s $inner_sd VDD
foreach net {TRIP VDD TRIP} {
    lappend plan g $replica_l TRIP s $inner_sd $net
}
lappend plan g $replica_l TRIP s $tap_sd VDD
lassign [pmos_row $main_x1 $plan $pmos_y1 $pmos_y2] main_regions main_gates main_x2
set tap_right [expr {$main_x2 + 0.3}]

# butted n-taps on the end regions, which are VDD
foreach {x1 x2} [list $tap_left $main_x1 $main_x2 $tap_right] {
    rect nsd $x1 $pmos_y1 $x2 $pmos_y2
    set middle [expr {($x1 + $x2) / 2}]
    rect nsc [expr {$middle - 0.085}] [expr {$pmos_y1 + 0.12}] [expr {$middle + 0.085}] [expr {$pmos_y2 - 0.12}]
    rect li [expr {$middle - 0.085}] [expr {$pmos_y1 - 0.02}] [expr {$middle + 0.085}] [expr {$pmos_y2 + 0.02}]
}
foreach {x1 x2} [list $tap_left [expr {$main_x1 + 0.2}] [expr {$main_x2 - 0.2}] $tap_right] {
    rect li $x1 [expr {$pmos_y1 + 1.0}] $x2 [expr {$pmos_y1 + 1.17}]
}
rect nwell [expr {$mc_x1 - 0.18}] $well_y1 [expr {$tap_right + 0.18}] [expr {$pmos_y2 + 0.18}]

# Contact columns. VDD meets its metal2 rail at mid height; OUT drops to the NMOS drains'
# bus; VSS drops below the diffusion to a strap to the left tap; TRIP and X stay on li
# up to the heads.
set rail_y [expr {$pmos_y1 + 2.5}]
foreach region [concat $mc_regions $main_regions] {
    lassign $region net x1 x2
    set middle [sd_column pdc $x1 $x2 $pmos_y1 $pmos_y2]
    switch $net {
        VDD {
            via mcon $middle $rail_y
            via via1t $middle $rail_y
        }
        OUT {
            foreach y [list [expr {$pmos_y1 + 0.3}] [expr {$pmos_y1 + 1.3}]] {
                via mcon $middle $y
            }
            rect metal1 [expr {$middle - 0.115}] [expr {$drain_y - 0.175}] [expr {$middle + 0.115}] [expr {$pmos_y1 + 1.445}]
        }
        VSS {
            via mcon $middle [expr {$pmos_y1 + 0.3}]
            rect metal1 [expr {$middle - 0.115}] [expr {$pmos_y1 - 0.335}] [expr {$middle + 0.115}] [expr {$pmos_y1 + 0.445}]
            lappend vss_columns $middle
        }
        X {
            set x_column $middle
        }
        TRIP {
            rect li [expr {$middle - 0.085}] $pmos_y2 [expr {$middle + 0.085}] [expr {$head_y + 0.085}]
        }
    }
}
set rail_x1 [expr {[lindex $main_regions 0 1] + 0.02}]
set rail_x2 [expr {[lindex $main_regions end 2] - 0.02}]
rect metal2 $rail_x1 [expr {$rail_y - 0.16}] $rail_x2 [expr {$rail_y + 0.16}]

# MC's drains: a strap under the band, down the left edge onto the tap
set strap_y [expr {$pmos_y1 - 0.22}]
rect metal1 [expr {[lindex $vss_columns 0] - 0.115}] [expr {$strap_y - 0.115}] [expr {[lindex $vss_columns end] + 0.115}] [expr {$strap_y + 0.115}]
set drop_x [lindex $vss_columns 0]
rect metal1 [expr {$drop_x - 0.115}] $source_y [expr {$drop_x + 0.115}] $strap_y

# Gate heads
foreach gate [concat $mc_gates $main_gates] {
    lassign $gate net x1 x2
    lappend heads($net) [gate_contact $x1 $x2]
}
proc head_bar {xs} {
    global head_y
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.165}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.165}]
    rect li $x1 [expr {$head_y - 0.085}] $x2 [expr {$head_y + 0.085}]
}
head_bar $heads(X)
head_bar $heads(TRIP)
head_bar [lrange $heads(CLAMP_GATE) 0 1]

# X: MC's source rises on metal1 and crosses to M1's head bar
set x_bar_y [expr {$pmos_y2 - 0.35}]
via mcon $x_column $x_bar_y
set m1_head [lindex $heads(X) 0]
rect metal1 [expr {$x_column - 0.115}] [expr {$x_bar_y - 0.115}] [expr {$m1_head + 0.115}] [expr {$x_bar_y + 0.115}]
via mcon $m1_head $head_y
rect metal1 [expr {$m1_head - 0.115}] $x_bar_y [expr {$m1_head + 0.115}] $head_y

# CLAMP_GATE on a metal2 track along the heads: MC's gates, MCAP's gate, MG
set cap_head [lindex $heads(CLAMP_GATE) 2]
set track_points [list [lindex $heads(CLAMP_GATE) 0] $cap_head]
foreach x $track_points {
    via mcon $x $head_y
    via via1 $x $head_y
}

# ---- MG in its own well, with a butted tap on its source
set mg_w 4.0
set mg_well_x1 [expr {$tap_right + 0.18 + 1.27}]
set mg_tap [expr {$mg_well_x1 + 0.18}]
set mg_y1 $pmos_y1
set mg_y2 [expr {$mg_y1 + $mg_w}]
set mg_x1 [expr {$mg_tap + 0.3}]
set mg_x2 [expr {$mg_x1 + $tap_sd + 2.0 + $end_sd}]
rect pdiff $mg_x1 $mg_y1 $mg_x2 $mg_y2
rect poly [expr {$mg_x1 + $tap_sd}] [expr {$mg_y1 - 0.13}] [expr {$mg_x2 - $end_sd}] [expr {$mg_y2 + 0.55}]
rect pfetlvt [expr {$mg_x1 + $tap_sd}] $mg_y1 [expr {$mg_x2 - $end_sd}] $mg_y2
rect nsd $mg_tap $mg_y1 $mg_x1 $mg_y2
set mg_tap_x [expr {($mg_tap + $mg_x1) / 2}]
rect nsc [expr {$mg_tap_x - 0.085}] [expr {$mg_y1 + 0.12}] [expr {$mg_tap_x + 0.085}] [expr {$mg_y2 - 0.12}]
rect li [expr {$mg_tap_x - 0.085}] [expr {$mg_y1 - 0.02}] [expr {$mg_tap_x + 0.085}] [expr {$mg_y2 + 0.02}]
set mg_source [sd_column pdc $mg_x1 [expr {$mg_x1 + $tap_sd}] $mg_y1 $mg_y2]
set mg_drain [sd_column pdc [expr {$mg_x2 - $end_sd}] $mg_x2 $mg_y1 $mg_y2]
rect li $mg_tap $mg_y1 [expr {$mg_source + 0.085}] [expr {$mg_y1 + 0.17}]
rect nwell $mg_well_x1 $well_y1 [expr {$mg_x2 + 0.18}] [expr {$mg_y2 + 0.18}]

# MG's gate head joins its drain
set mg_head_y [expr {$mg_y2 + 0.385}]
set mg_gate_x [expr {$mg_x1 + $tap_sd + 1.0}]
rect pc [expr {$mg_gate_x - 0.085}] [expr {$mg_head_y - 0.085}] [expr {$mg_gate_x + 0.085}] [expr {$mg_head_y + 0.085}]
rect li [expr {$mg_gate_x - 0.25}] [expr {$mg_head_y - 0.085}] [expr {$mg_drain + 0.085}] [expr {$mg_head_y + 0.085}]
rect li [expr {$mg_drain - 0.085}] $mg_y2 [expr {$mg_drain + 0.085}] [expr {$mg_head_y + 0.085}]
via mcon $mg_gate_x $mg_head_y
via via1 $mg_gate_x $mg_head_y
rect metal2 [expr {$mg_gate_x - 0.13}] $mg_head_y [expr {$mg_gate_x + 0.13}] $head_y
lappend track_points $mg_gate_x

# TRIP bar over the replica's heads on to MG's source
rect li [lindex $heads(TRIP) end] [expr {$head_y - 0.085}] [expr {$mg_source + 0.085}] [expr {$head_y + 0.085}]
rect li [expr {$mg_source - 0.085}] $mg_y2 [expr {$mg_source + 0.085}] $head_y

set track_x1 [expr {[tcl::mathfunc::min {*}$track_points] - 0.16}]
set track_x2 [expr {[tcl::mathfunc::max {*}$track_points] + 0.16}]
rect metal2 $track_x1 [expr {$head_y - 0.13}] $track_x2 [expr {$head_y + 0.13}]

# Bias units' drains: li up between the rows and over MCAP's gate to its head
set bias_columns {}
for {set column 0} {$column < $columns} {incr column} {
    if {[string index $row_plan $column] eq "B"} {
        lappend bias_columns $centre($column)
    }
}
set jog_y [expr {$drain_y + 0.34}]
set riser_x [expr {$cap_head + 0.6}]
rect li [lindex $bias_columns 0] [expr {$drain_y - 0.085}] [lindex $bias_columns end] [expr {$drain_y + 0.085}]
set bias_x [lindex $bias_columns end]
rect li [expr {$bias_x - 0.085}] $drain_y [expr {$bias_x + 0.085}] [expr {$jog_y + 0.085}]
rect li [expr {$bias_x - 0.085}] [expr {$jog_y - 0.085}] [expr {$riser_x + 0.085}] [expr {$jog_y + 0.085}]
rect li [expr {$riser_x - 0.085}] [expr {$jog_y - 0.085}] [expr {$riser_x + 0.085}] [expr {$head_y + 0.085}]
rect li $cap_head [expr {$head_y - 0.085}] [expr {$riser_x + 0.085}] [expr {$head_y + 0.085}]

# ---- Labels
label_port VDD 1 metal2 $rail_x1 [expr {$rail_y - 0.16}] [expr {$rail_x1 + 1.0}] [expr {$rail_y + 0.16}]
label_port VSS 2 metal1 $vss_x1 [expr {$source_y - 0.175}] [expr {$vss_x1 + 1.0}] [expr {$source_y + 0.175}]
label_port X 3 metal1 $x_column [expr {$x_bar_y - 0.115}] [expr {$x_column + 1.0}] [expr {$x_bar_y + 0.115}]
label_port VBN 4 metal1 [expr {$vbn_x - 0.115}] [expr {$vbn_y - 1.0}] [expr {$vbn_x + 0.115}] [expr {$vbn_y + 1.0}]
label_port OUT 5 metal1 $out_x1 [expr {$drain_y - 0.175}] [expr {$out_x1 + 1.0}] [expr {$drain_y + 0.175}]
box values $track_x1 [expr {$head_y - 0.13}] [expr {$track_x1 + 1.0}] [expr {$head_y + 0.13}]
label CLAMP_GATE c metal2
box values [lindex $heads(TRIP) 0] [expr {$head_y - 0.085}] [lindex $heads(TRIP) 1] [expr {$head_y + 0.085}]
label TRIP c li

# Magic's own rules, while the script draws
drc on
drc check
drc catchup
select top cell
foreach {rule boxes} [drc listall why] {
    puts "drc: $rule, [llength $boxes] places"
}
write_cell out_stage
quit -noprompt
