# trim_dac: unit array in its dummy ring, bit slices on its left

units microns
snap internal
drc off
load trim_dac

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
set rows [llength $plan]
set columns [string length [lindex $plan 0]]

# Units stand with L vertical. Rows 1 and 2 turn their drains down and rows 3 and 4 up,
# into three track channels that are keyed by the row above them.
set drain_side {1 -1 2 -1 3 1 4 1}
set channels {1 {4 3} 2 {0 1 2 3 4} 3 {3 4}}
set pitch_x 1.8
set track_pitch 1.6
set vdd_gap 0.6

# Unit ends from centre
set half [expr {$unit_l / 2.0 + 0.29}]
set pad_in [expr {$unit_l / 2.0 + 0.03}]
set pad_out [expr {$unit_l / 2.0 + 0.26}]

# Columns, left to right
set ring_x1 -1.6
set ring_x2 [expr {($columns - 1) * $pitch_x + 1.3}]
set vbp_x [expr {($columns - 1) * $pitch_x + 0.225}]
array set bus_width {3 0.3 4 1.2}
array set bus_x [list 3 -2.4 4 [expr {$ring_x2 + 1.0 + $bus_width(4) / 2}]]
set switch_x -4.0
set itrim_x [expr {$switch_x - 1.1}]
set rail_x [expr {$itrim_x - 1.1}]
set invp_x [expr {$rail_x - 1.7}]
set invn_x [expr {$invp_x - 1.6}]
set ptap_x [expr {$invn_x - 1.0}]
set output_x [expr {($invp_x + $invn_x) / 2}]

# Row centres, bottom at zero
set y 0
for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
    set row_y($row) $y
    set gap $vdd_gap
    if {[dict exists $channels [expr {$row - 1}]]} {
        set gap [expr {$track_pitch * [llength [dict get $channels [expr {$row - 1}]]]}]
    }
    set y [expr {$y + 2 * $half + $gap}]
}

proc track_y {channel bit} {
    global channels row_y half track_pitch
    set index [lsearch [dict get $channels $channel] $bit]
    return [expr {$row_y($channel) - $half - $track_pitch * ($index + 0.5)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Centred minimum via. Its metals are widened in x because the rules ask for more
# enclosure on one axis than Magic's contact carries.
proc via {layer x y} {
    set sizes {
        via1 {0.26 metal1 0.32 0.26 metal2 0.32 0.26}
        via2 {0.28 metal2 0.37 0.28 metal3 0.37 0.33}
        via3 {0.32 metal3 0.38 0.32 metal4 0.33 0.33}
    }
    lassign [dict get $sizes $layer] size lower lower_x lower_y upper upper_x upper_y
    rect $lower [expr {$x - $lower_x / 2}] [expr {$y - $lower_y / 2}] [expr {$x + $lower_x / 2}] [expr {$y + $lower_y / 2}]
    rect $upper [expr {$x - $upper_x / 2}] [expr {$y - $upper_y / 2}] [expr {$x + $upper_x / 2}] [expr {$y + $upper_y / 2}]
    rect $layer [expr {$x - $size / 2}] [expr {$y - $size / 2}] [expr {$x + $size / 2}] [expr {$y + $size / 2}]
}

# Kit device centred at x y
proc device {name type x y width length} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name w $width l $length nf 1 guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2}] [expr {$y - ($y2 - $y1) / 2}]
    select clear
}

# Unit turned with L up, channel centre at x y. Its one short gate contact sits on the
# right at mid-length, which puts the channel 0.52 um from the cell's left edge.
proc unit {name x y} {
    global unit_w unit_l
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $unit_w l $unit_l nf 1 guard 0 \
        topc 1 botc 0 polycov 20 viagate 10
    select cell $name
    rotate 90
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - 0.52}] [expr {$y - ($y2 - $y1) / 2}]
    select clear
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

# Unit array
array set count {0 0 1 0 2 0 3 0 4 0}
set dummies 0
for {set row 0} {$row < $rows} {incr row} {
    set pattern [lindex $plan $row]
    set y $row_y($row)
    set first_active {}
    for {set column 0} {$column < $columns} {incr column} {
        set cell [string index $pattern $column]
        set x [expr {$column * $pitch_x}]
        if {$cell eq "." || $cell eq "S"} {
            if {$cell eq "."} {
                incr dummies
                set name MDUMMY$dummies
            } else {
                set name MSPARE
            }
            unit $name $x $y

            # every terminal on VDD
            rect metal1 [expr {$x - 0.21}] [expr {$y - $pad_out}] [expr {$x + 0.66}] [expr {$y + $pad_out}]
            continue
        }
        set bit $cell
        incr count($bit)
        unit MUNIT${bit}_$count($bit) $x $y
        if {$first_active eq ""} {
            set first_active $x
        }

        # gate to VBP strap
        via via1 [expr {$x + 0.53}] $y

        # drain to its bit track
        set side [dict get $drain_side $row]
        set channel [expr {$side < 0 ? $row : $row - 1}]
        set track [track_y $channel $bit]
        set pad [expr {$y + $side * $pad_in}]
        rect metal1 [expr {$x - 0.07}] [tcl::mathfunc::min $pad $track] [expr {$x + 0.07}] [tcl::mathfunc::max $pad $track]
        via via1 $x $track
        lappend track_x($channel,$bit) [expr {$x - 0.13}] [expr {$x + 0.13}]
    }

    if {$first_active eq ""} {
        continue
    }

    # source strap on VDD
    set source [expr {-[dict get $drain_side $row]}]
    rect metal1 $ring_x1 [expr {$y + $source * $pad_in}] $ring_x2 [expr {$y + $source * $pad_out}]

    # VBP strap to riser
    rect metal2 [expr {$first_active + 0.4}] [expr {$y - 0.15}] [expr {$vbp_x + 0.16}] [expr {$y + 0.15}]
    rect metal3 [expr {$vbp_x - 0.25}] [expr {$y - 0.25}] [expr {$vbp_x + 0.25}] [expr {$y + 0.25}]
    via via2 $vbp_x $y
    via via3 $vbp_x $y
    lappend vbp_rows $y
}
if {$dummies != 28} {
    error "the plan gives $dummies dummies"
}
foreach bit {0 1 2 3 4} {
    if {$count($bit) != 1 << $bit} {
        error "bit $bit has $count($bit) units"
    }
}

# VDD between facing sources
for {set row 0} {$row < $rows - 1} {incr row} {
    if {![dict exists $channels $row]} {
        set next [expr {$row + 1}]
        rect metal1 $ring_x1 [expr {$row_y($next) + $pad_in}] $ring_x2 [expr {$row_y($row) - $pad_in}]
    }
}

# VBP riser
rect metal4 [expr {$vbp_x - 0.16}] [expr {[tcl::mathfunc::min {*}$vbp_rows] - 0.16}] [expr {$vbp_x + 0.16}] [expr {[tcl::mathfunc::max {*}$vbp_rows] + 0.16}]
set vbp_label [expr {([lindex $vbp_rows 0] + [lindex $vbp_rows 1]) / 2}]
label_port VBP 3 metal4 $vbp_x $vbp_label $vbp_x $vbp_label

# Drain tracks and VDD shields
dict for {channel bits} $channels {
    foreach bit $bits {
        set y [track_y $channel $bit]
        set ends $track_x($channel,$bit)
        if {$channel == 2} {
            lappend ends [expr {$switch_x + 0.265}]
        }
        if {[info exists bus_x($bit)]} {
            via via2 $bus_x($bit) $y
            lappend ends [expr {$bus_x($bit) - 0.14}] [expr {$bus_x($bit) + 0.14}]
        }
        rect metal2 [tcl::mathfunc::min {*}$ends] [expr {$y - 0.07}] [tcl::mathfunc::max {*}$ends] [expr {$y + 0.07}]
    }
    for {set index 1} {$index < [llength $bits]} {incr index} {
        set y [expr {$row_y($channel) - $half - $track_pitch * $index}]
        rect metal2 [expr {$ring_x1 + 0.17}] [expr {$y - 0.1}] [expr {$ring_x2 + 0.43}] [expr {$y + 0.1}]
        via via1 [expr {$ring_x1 + 0.3}] $y
        via via1 [expr {$ring_x2 + 0.3}] $y
        via via2 $vbp_x $y
    }

    # VDD under VBP riser
    set top [expr {$row_y($channel) - $half}]
    set bottom [expr {$top - $track_pitch * [llength $bits]}]
    rect metal3 [expr {$vbp_x - 0.3}] [expr {$bottom + 0.3}] [expr {$vbp_x + 0.3}] [expr {$top - 0.3}]
}

# Bit 3 and 4 buses
foreach bit {4 3} {
    set half_width [expr {$bus_width($bit) / 2}]
    rect metal3 [expr {$bus_x($bit) - $half_width}] [expr {[track_y 3 $bit] - 0.17}] [expr {$bus_x($bit) + $half_width}] [expr {[track_y 1 $bit] + 0.17}]
}

# Bit 4's bus is widened under a VDD plate on metal4, because its own wiring gives it well
# under twice bit 3's capacitance and drain capacitance out of proportion to the bit weights
# spaces the ramped thresholds unevenly. The width was set with the channel testbench at tt.
rect metal4 [expr {$ring_x2 + 0.1}] [expr {[track_y 3 4] - 0.5}] [expr {$bus_x(4) + $bus_width(4) / 2 + 0.3}] [expr {[track_y 1 4] + 0.5}]
foreach row {2 3} {
    set x [expr {$ring_x2 + 0.3}]
    set y $row_y($row)
    via via1 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via2 $x $y
    via via3 $x $y
}

# N-tap ring round the array
set ring_y1 [expr {$row_y([expr {$rows - 1}]) - $half - 1.2}]
set ring_y2 [expr {$row_y(0) + $half + 0.6}]
set left_x [expr {$bus_x(3) - 0.6}]
tap n $left_x $ring_y1 [expr {$ring_x2 + 0.6}] [expr {$ring_y1 + 0.6}]
tap n $left_x $ring_y2 [expr {$ring_x2 + 0.6}] [expr {$ring_y2 + 0.6}]
tap n $ring_x1 [expr {$ring_y1 + 0.6}] [expr {$ring_x1 + 0.6}] $ring_y2
tap n $ring_x2 [expr {$ring_y1 + 0.6}] [expr {$ring_x2 + 0.6}] $ring_y2
label_port VDD 1 metal1 $ring_x1 $ring_y2 [expr {$ring_x1 + 0.6}] [expr {$ring_y2 + 0.6}]

# Bit slices level with the centre channel
foreach bit [dict get $channels 2] {
    set y [track_y 2 $bit]
    lappend slice_rows $y
    device MSWITCH$bit sky130_fd_pr__pfet_01v8 $switch_x $y $switch_w $switch_l
    device MINVP$bit sky130_fd_pr__pfet_01v8 $invp_x $y $inverter_w $inverter_l
    device MINVN$bit sky130_fd_pr__nfet_01v8 $invn_x $y $inverter_w $inverter_l

    # track onto the switch source
    rect metal1 [expr {$switch_x + 0.28}] [expr {$y - 0.21}] [expr {$switch_x + 0.57}] [expr {$y + 0.21}]
    via via1 [expr {$switch_x + 0.425}] $y
    box values [expr {$switch_x + 0.9}] $y [expr {$switch_x + 0.9}] $y
    label DRAIN$bit c metal2

    # switch drain to ITRIM
    rect metal1 [expr {$switch_x - 0.57}] [expr {$y - 0.21}] [expr {$switch_x - 0.28}] [expr {$y + 0.21}]
    via via1 [expr {$switch_x - 0.425}] $y
    rect metal2 [expr {$itrim_x - 0.5}] [expr {$y - 0.15}] [expr {$switch_x - 0.265}] [expr {$y + 0.15}]
    via via2 [expr {$itrim_x - 0.2}] $y

    # inverter supplies and output
    rect metal1 [expr {$invp_x + 0.105}] [expr {$y - 0.21}] [expr {$rail_x - 0.3}] [expr {$y + 0.21}]
    rect metal1 [expr {$ptap_x - 0.3}] [expr {$y - 0.21}] [expr {$invn_x - 0.105}] [expr {$y + 0.21}]
    rect metal1 [expr {$invn_x + 0.105}] [expr {$y - 0.21}] [expr {$invp_x - 0.105}] [expr {$y + 0.21}]

    # D<bit>B to switch gate
    rect metal1 [expr {$switch_x - 0.16}] [expr {$y + 0.40}] [expr {$switch_x + 0.16}] [expr {$y + 0.66}]
    via via1 $switch_x [expr {$y + 0.53}]
    via via1 $output_x $y
    rect metal2 [expr {$output_x - 0.13}] [expr {$y + 0.40}] [expr {$switch_x + 0.16}] [expr {$y + 0.66}]
    rect metal2 [expr {$output_x - 0.13}] [expr {$y - 0.16}] [expr {$output_x + 0.13}] [expr {$y + 0.66}]

    # D<bit> on joined gates
    rect metal1 $invn_x [expr {$y - 0.60}] $invp_x [expr {$y - 0.415}]
    rect metal1 $invn_x [expr {$y + 0.415}] $invp_x [expr {$y + 0.60}]
    label_port D$bit [expr {8 - $bit}] metal1 $output_x [expr {$y - 0.51}] $output_x [expr {$y - 0.51}]
}
set lowest [tcl::mathfunc::min {*}$slice_rows]
set highest [tcl::mathfunc::max {*}$slice_rows]
set slice_y1 [expr {$lowest - 1.8}]
set slice_y2 [expr {$highest + 1.2}]

rect metal3 [expr {$itrim_x - 0.4}] [expr {$lowest - 0.17}] $itrim_x [expr {$highest + 0.17}]
label_port ITRIM 9 metal3 [expr {$itrim_x - 0.4}] $highest $itrim_x $highest

# N-taps round the slices
tap n [expr {$rail_x - 0.6}] $slice_y1 $ring_x1 [expr {$slice_y1 + 0.6}]
tap n [expr {$rail_x - 0.6}] $slice_y2 $ring_x1 [expr {$slice_y2 + 0.6}]
tap n [expr {$rail_x - 0.6}] [expr {$slice_y1 + 0.6}] $rail_x $slice_y2

# Shared n-well
rect nwell [expr {$left_x - 0.4}] [expr {$ring_y1 - 0.4}] [expr {$ring_x2 + 1.0}] [expr {$ring_y2 + 1.0}]
rect nwell [expr {$invp_x - 0.8}] [expr {$slice_y1 - 0.4}] $left_x [expr {$slice_y2 + 1.0}]

# P-tap for the inverter nfets
tap p [expr {$ptap_x - 0.6}] [expr {$slice_y1 + 0.6}] $ptap_x $slice_y2
label_port VSS 2 metal1 [expr {$ptap_x - 0.6}] [expr {$slice_y1 + 0.6}] $ptap_x [expr {$slice_y1 + 1.2}]

select top cell
file mkdir build/layout
gds write build/layout/trim_dac.gds
quit -noprompt
