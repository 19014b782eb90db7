# trim_dac: two rows of folded units between dummy rows, bit slices on the left

units microns
snap internal
drc off
load trim_dac
source [file join [file dirname [info script]] folded_units.tcl]

# Plan and device sizes
set plan {}
set plan_file [open [file join [file dirname [info script]] trim_dac.plan]]
foreach line [split [read $plan_file] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {[llength $line] == 3} {
        lassign $line device width length
        set ${device}_w $width
        set ${device}_l $length
    } else {
        lappend plan $line
    }
}
close $plan_file
if {[llength $plan] != 4} {
    error "the plan needs a dummy row, two unit rows and a dummy row"
}
set columns [string length [lindex $plan 0]]

# Unit row A faces down onto the drain channel and row B faces up. The bit switches sit in
# one row across the channel's centre, under the LSB, so that every bit's drain net is
# about as long a unit: the low bits drop straight onto their switches and the others run
# out to both ends of the array on tracks of their own, one group a unit row.
set lower_tracks {4 3 2 1}
set upper_tracks {2 3 4}
set switch_order {4 2 0 1 3}
set track_pitch 0.45
set track_margin 1.35
set switch_y [expr {$track_margin + $track_pitch * ([llength $lower_tracks] - 1) + 0.55}]
set row_a_y [expr {$switch_y + 1.0 + $track_pitch * ([llength $upper_tracks] - 1) + $track_margin}]
set row_b_y 0
set dummy_gap [expr {2 * ($bridge_gap + $bridge_height) + 0.27}]
set dummy_top_y [expr {$row_a_y + $unit_l + $dummy_gap + $dummy_l}]
set dummy_bottom_y [expr {$row_b_y - $unit_l - $dummy_gap - $dummy_l}]

proc track_y {facing bit} {
    global lower_tracks upper_tracks track_pitch track_margin switch_y
    if {$facing > 0} {
        return [expr {$switch_y + 1.0 + $track_pitch * [lsearch $upper_tracks $bit]}]
    }
    return [expr {$track_margin + $track_pitch * [lsearch $lower_tracks $bit]}]
}

# VDD strap over a row's contacts, with a cut on every contact listed
proc vdd_strap {x1 x2 y points} {
    rect metal1 $x1 [expr {$y - 0.175}] $x2 [expr {$y + 0.175}]
    foreach x $points {
        via mcon $x $y
    }
}

# Dummy rows
set ring_x1 -1.3
set right_edge [expr {($columns - 1) * $unit_pitch + $stripe_pitch + 0.42 + $poly_head}]
set ring_x2 [expr {$right_edge + 0.4}]
foreach {row y facing} [list 0 $dummy_top_y -1 3 $dummy_bottom_y 1] {
    if {[string trim [lindex $plan $row] -] ne ""} {
        error "row $row of the plan must hold dummies only"
    }
    lassign [folded_row 0 $y $facing $columns $dummy_l] contacts gate
    set points {}
    foreach unit $contacts {
        lassign $unit left right contact_level
        lappend points $left $right
    }
    vdd_strap $ring_x1 [expr {$ring_x2 + 0.6}] $contact_level $points

    # strip on VDD
    lassign $gate gate_x low high
    set middle [expr {($low + $high) / 2}]
    via mcon $gate_x $middle
    rect metal1 [expr {$gate_x - 0.115}] [tcl::mathfunc::min $middle $contact_level] [expr {$gate_x + 0.115}] [tcl::mathfunc::max $middle $contact_level]
}

# Unit rows. Row A has its source stripe on the left, row B on the right, so that the
# drain risers of the two rows never share a column.
array set count {0 0 1 0 2 0 3 0 4 0}
set dummies 0
foreach {row y facing} [list 1 $row_a_y 1 2 $row_b_y -1] {
    set pattern [lindex $plan $row]
    lassign [folded_row 0 $y $facing $columns $unit_l] contacts gate
    set points {}
    for {set column 0} {$column < $columns} {incr column} {
        set cell [string index $pattern $column]
        lassign [lindex $contacts $column] left right contact_level
        if {$facing > 0} {
            set source $left
            set drain $right
        } else {
            set source $right
            set drain $left
        }
        lappend points $source
        if {$cell eq "." || $cell eq "S"} {
            if {$cell eq "."} {
                incr dummies
            }
            lappend points $drain
            continue
        }
        if {![string is digit $cell] || $cell > 4} {
            error "row $row holds $cell"
        }
        set bit $cell
        incr count($bit)

        # drain down the li leg, then metal1 to its bit track
        set leg_end [expr {$contact_level - $facing * 0.825}]
        set cut_y [expr {$contact_level - $facing * 0.66}]
        rect li [expr {$drain - 0.085}] [tcl::mathfunc::min $contact_level $leg_end] [expr {$drain + 0.085}] [tcl::mathfunc::max $contact_level $leg_end]
        via mcon $drain $cut_y
        if {$bit < 2 && $facing > 0} {
            # straight down onto the switch
            set switch_source($bit) $drain
            set riser_end [expr {$switch_y + 0.21}]
        } else {
            set riser_end [track_y $facing $bit]
            via via1t $drain $riser_end
            lappend track_x($facing,$bit) [expr {$drain - 0.16}] [expr {$drain + 0.16}]
        }
        rect metal1 [expr {$drain - 0.07}] [tcl::mathfunc::min $cut_y $riser_end] [expr {$drain + 0.07}] [tcl::mathfunc::max $cut_y $riser_end]
        if {$bit == 2 && $facing > 0 && ![info exists switch_source(2)]} {
            # the inner bit-2 riser goes on down onto its switch
            set switch_source(2) $drain
            rect metal1 [expr {$drain - 0.07}] [expr {$switch_y + 0.21}] [expr {$drain + 0.07}] $riser_end
        }
    }
    vdd_strap $ring_x1 [expr {$ring_x2 + 0.6}] $contact_level $points

    # strip on the VBP riser
    lassign $gate gate_x low high
    set middle [expr {($low + $high) / 2}]
    via mcon $gate_x $middle
    rect metal1 [expr {$gate_x - 0.115}] [expr {$middle - 0.5}] [expr {$gate_x + 0.115}] [expr {$middle + 0.5}]
    via via1 $gate_x $middle
    lappend vbp_rows $middle
}
if {$dummies != 4} {
    error "the plan gives $dummies end dummies"
}
foreach bit {0 1 2 3 4} {
    if {$count($bit) != 1 << $bit} {
        error "bit $bit has $count($bit) units"
    }
}

# VBP riser
set vbp_x $gate_x
rect metal2 [expr {$vbp_x - 0.16}] [expr {[lindex $vbp_rows 1] - 0.13}] [expr {$vbp_x + 0.16}] [expr {[lindex $vbp_rows 0] + 0.13}]
label_port VBP 3 metal2 [expr {$vbp_x - 0.16}] [lindex $vbp_rows 1] [expr {$vbp_x + 0.16}] [lindex $vbp_rows 0]

# N-tap ring
set ring_y1 [expr {$dummy_bottom_y - $diff_near - 0.9}]
set ring_y2 [expr {$dummy_top_y + $diff_near + 0.3}]
tap n $ring_x1 $ring_y1 [expr {$ring_x2 + 0.6}] [expr {$ring_y1 + 0.6}]
tap n $ring_x1 $ring_y2 [expr {$ring_x2 + 0.6}] [expr {$ring_y2 + 0.6}]
tap n $ring_x1 [expr {$ring_y1 + 0.6}] [expr {$ring_x1 + 0.6}] $ring_y2
tap n $ring_x2 [expr {$ring_y1 + 0.6}] [expr {$ring_x2 + 0.6}] $ring_y2
label_port VDD 1 metal1 $ring_x1 $ring_y2 [expr {$ring_x1 + 0.6}] [expr {$ring_y2 + 0.6}]

# Switch row. An outer switch takes the free column between the risers 1.25 unit pitches
# out from its neighbour on the left, and on the right the riser of its own bit's B-row
# unit 1.5 pitches out.
set centre [lsearch $switch_order 0]
for {set index [expr {$centre - 1}]} {$index >= 0} {incr index -1} {
    set bit [lindex $switch_order $index]
    if {![info exists switch_source($bit)]} {
        set switch_source($bit) [expr {$switch_source([lindex $switch_order [expr {$index + 1}]]) - 1.25 * $unit_pitch}]
    }
}
for {set index [expr {$centre + 1}]} {$index < [llength $switch_order]} {incr index} {
    set bit [lindex $switch_order $index]
    if {![info exists switch_source($bit)]} {
        set switch_source($bit) [expr {$switch_source([lindex $switch_order [expr {$index - 1}]]) + 1.5 * $unit_pitch}]
    }
}

set line_pitch 1.6
set line_y0 [expr {$switch_y + 1.2}]
foreach bit $switch_order {
    set source $switch_source($bit)
    set x [expr {$source - 0.6}]
    set y $switch_y
    # without its lower gate contact the device's outline reaches 0.19 um less below the channel
    device MSWITCH$bit sky130_fd_pr__pfet_01v8 $x [expr {$y + 0.095}] $switch_w $switch_l topc 1 botc 0
    lappend switch_drains [expr {$x - 0.425}]

    # Source pad, joined by the risers and the jogs from both tracks. They land beyond the
    # device's own gate contact, which reaches 0.37 um to either side.
    rect metal1 [expr {$x + 0.28}] [expr {$y - 0.21}] [expr {$x + 0.67}] [expr {$y + 0.21}]
    foreach facing {1 -1} {
        if {[info exists track_x($facing,$bit)]} {
            set track [track_y $facing $bit]
            via via1t $source $track
            lappend track_x($facing,$bit) [expr {$source - 0.16}] [expr {$source + 0.16}]
            rect metal1 [expr {$source - 0.07}] [tcl::mathfunc::min $y $track] [expr {$source + 0.07}] [tcl::mathfunc::max $y $track]
        }
    }
    box values $source $y $source $y
    label DRAIN$bit c metal1

    # drain onto the ITRIM strap
    rect metal1 [expr {$x - 0.57}] [expr {$y - 0.21}] [expr {$x - 0.28}] [expr {$y + 0.21}]
    via via1t [expr {$x - 0.425}] $y

    # gate up to its D<bit>B line
    set line [expr {$line_y0 + $line_pitch * [lsearch $switch_order $bit]}]
    set line_y($bit) $line
    set switch_x($bit) $x
    rect metal1 [expr {$x - 0.16}] [expr {$y + 0.40}] [expr {$x + 0.16}] [expr {$y + 0.66}]
    via via1 $x [expr {$y + 0.53}]
    via via2 $x [expr {$y + 0.53}]
    rect metal3 [expr {$x - 0.15}] [expr {$y + 0.53}] [expr {$x + 0.15}] $line
}

# Drain tracks
dict for {facing bits} [list 1 $upper_tracks -1 $lower_tracks] {
    foreach bit $bits {
        if {![info exists track_x($facing,$bit)]} {
            continue
        }
        set y [track_y $facing $bit]
        rect metal2 [tcl::mathfunc::min {*}$track_x($facing,$bit)] [expr {$y - 0.13}] [tcl::mathfunc::max {*}$track_x($facing,$bit)] [expr {$y + 0.13}]
    }
}

# Bit 4's tracks run under VDD plates on metal3, because their units sit at the ends of the
# rows on the shortest share of track. The plates keep clear of the gate lines' drops.
proc vdd_plate {x1 x2 y} {
    global ring_x1 ring_x2
    rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    foreach x [list [expr {$ring_x1 + 0.3}] [expr {$ring_x2 + 0.3}]] {
        if {$x > $x1 && $x < $x2} {
            via via1 $x $y
            via via2 $x $y
        }
    }
}
set upper [track_y 1 4]
vdd_plate $ring_x1 [expr {$switch_x(2) - 0.6}] $upper
vdd_plate [expr {$switch_x(3) + 0.45}] [expr {$ring_x2 + 0.6}] $upper
vdd_plate $ring_x1 [expr {$ring_x2 + 0.6}] [track_y -1 4]

# ITRIM strap along the switch row, out to the left edge on metal3
set strap_x1 [expr {[tcl::mathfunc::min {*}$switch_drains] - 0.5}]
rect metal2 $strap_x1 [expr {$switch_y - 0.07}] [expr {[tcl::mathfunc::max {*}$switch_drains] + 0.16}] [expr {$switch_y + 0.07}]
via via2 [expr {$strap_x1 + 0.2}] $switch_y

# Inverters on the left, one level a D<bit>B line
set invp_x [expr {$ring_x1 - 1.1}]
set invn_x [expr {$invp_x - 1.6}]
set ptap_x [expr {$invn_x - 1.0}]
set output_x [expr {($invp_x + $invn_x) / 2}]
foreach bit $switch_order {
    set y [expr {$line_y($bit) - 0.53}]
    lappend slice_rows $y
    device MINVP$bit sky130_fd_pr__pfet_01v8 $invp_x $y $inverter_w $inverter_l
    device MINVN$bit sky130_fd_pr__nfet_01v8 $invn_x $y $inverter_w $inverter_l

    # supplies and output
    rect metal1 [expr {$invp_x + 0.105}] [expr {$y - 0.21}] [expr {$ring_x1 + 0.3}] [expr {$y + 0.21}]
    rect metal1 [expr {$ptap_x - 0.3}] [expr {$y - 0.21}] [expr {$invn_x - 0.105}] [expr {$y + 0.21}]
    rect metal1 [expr {$invn_x + 0.105}] [expr {$y - 0.21}] [expr {$invp_x - 0.105}] [expr {$y + 0.21}]

    # D<bit>B out on metal3 to its switch
    via via1 $output_x $y
    rect metal2 [expr {$output_x - 0.13}] [expr {$y - 0.16}] [expr {$output_x + 0.13}] [expr {$y + 0.66}]
    via via2 $output_x $line_y($bit)
    rect metal3 [expr {$output_x - 0.185}] [expr {$line_y($bit) - 0.15}] [expr {$switch_x($bit) + 0.15}] [expr {$line_y($bit) + 0.15}]

    # D<bit> on joined gates
    rect metal1 $invn_x [expr {$y - 0.60}] $invp_x [expr {$y - 0.415}]
    rect metal1 $invn_x [expr {$y + 0.415}] $invp_x [expr {$y + 0.60}]
    label_port D$bit [expr {8 - $bit}] metal1 $output_x [expr {$y - 0.51}] $output_x [expr {$y - 0.51}]
}
set slice_y1 [expr {[tcl::mathfunc::min {*}$slice_rows] - 1.8}]
set slice_y2 [expr {[tcl::mathfunc::max {*}$slice_rows] + 1.2}]

set itrim_x1 [expr {$ptap_x - 0.6}]
rect metal3 $itrim_x1 [expr {$switch_y - 0.15}] [expr {$strap_x1 + 0.385}] [expr {$switch_y + 0.15}]
label_port ITRIM 9 metal3 $itrim_x1 [expr {$switch_y - 0.15}] [expr {$itrim_x1 + 0.3}] [expr {$switch_y + 0.15}]

# Inverters' n-well joins the array's, whose ring is their tap
rect nwell [expr {$ring_x1 - 0.4}] [expr {$ring_y1 - 0.4}] [expr {$ring_x2 + 1.0}] [expr {$ring_y2 + 1.0}]
rect nwell [expr {$invp_x - 0.8}] [expr {$slice_y1 - 0.4}] $ring_x1 [expr {$slice_y2 + 1.0}]

# P-tap for the inverter nfets
tap p [expr {$ptap_x - 0.6}] [expr {$slice_y1 + 0.6}] $ptap_x $slice_y2
label_port VSS 2 metal1 [expr {$ptap_x - 0.6}] [expr {$slice_y1 + 0.6}] $ptap_x [expr {$slice_y1 + 1.2}]

write_cell trim_dac
quit -noprompt
