# trim_dac layout: unit array in its dummy ring, bit switches and inverters

units microns
snap internal
drc off
load trim_dac

# Placement, top row first: digits are bits, S the spare, "." a dummy (as in tools/gen_trim_dac.py)
set plan {
    ..........
    .44433444.
    .43201234.
    .4321S234.
    .44433444.
    ..........
}

set unit_w 0.42
set unit_l 18
set switch_w 0.42
set switch_l 0.5

# Unit cells abut side by side. The rows are spread apart to leave a channel of
# five drain tracks above each row.
set pitch_x 18.94
set pitch_y 4.5
set rows [llength $plan]
set columns [string length [lindex $plan 0]]

# Unit metal1, measured from the device centre
set pad_in [expr {$unit_l / 2 + 0.03}]
set pad_out [expr {$unit_l / 2 + 0.26}]
set stub_x1 [expr {$unit_l / 2 + 0.13}]
set stub_x2 [expr {$unit_l / 2 + 0.30}]

# Channel track of a bit, above its row's centre
proc track_y {row_y bit} {
    return [expr {$row_y + 0.95 + 0.6 * $bit}]
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# A centred via of the layer's minimum size
proc via {layer x y} {
    set half [dict get {via1 0.13 via2 0.14} $layer]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One kit device from its generator, moved so that its centre is at x y
proc device {name type x y width length} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name w $width l $length nf 1 guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2}] [expr {$y - ($y2 - $y1) / 2}]
    select clear
}

# Tap strip with one row of contacts along its length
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
set array_x1 [expr {-$pitch_x / 2}]
set array_x2 [expr {($columns - 0.5) * $pitch_x}]
set array_y1 -0.71
set array_y2 [expr {($rows - 1) * $pitch_y + 0.71}]
set ring_x1 [expr {$array_x1 - 1.6}]
set ring_x2 [expr {$array_x2 + 1.0}]
set bus_x [expr {$ring_x2 + 1.6}]
set vbp_x [expr {$ring_x1 - 1.5}]

array set count {0 0 1 0 2 0 3 0 4 0}
set dummies 0
set vbp_tracks {}
for {set row 0} {$row < $rows} {incr row} {
    set pattern [lindex $plan $row]
    set y [expr {($rows - 1 - $row) * $pitch_y}]
    set last_active {}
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
            device $name sky130_fd_pr__pfet_01v8 $x $y $unit_w $unit_l

            # gate, source and drain under one plate on VDD
            rect metal1 [expr {$x - $pad_out}] [expr {$y - 0.645}] [expr {$x + $pad_out}] [expr {$y + 0.645}]
            foreach offset {-6 0 6} {
                via via1 [expr {$x + $offset}] $y
            }
            continue
        }
        set bit $cell
        incr count($bit)
        device MUNIT${bit}_$count($bit) sky130_fd_pr__pfet_01v8 $x $y $unit_w $unit_l
        set last_active $x

        # source to the row's VDD track
        rect metal1 [expr {$x - $pad_out - 0.06}] [expr {$y - 0.21}] [expr {$x - $pad_in}] [expr {$y + 0.21}]
        via via1 [expr {$x - ($pad_in + $pad_out + 0.06) / 2}] $y

        # gate to the row's VBP track
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.66}] [expr {$x + 0.16}] [expr {$y - 0.40}]
        via via1 $x [expr {$y - 0.53}]

        # drain up to its bit's track in the channel
        set track [track_y $y $bit]
        rect metal1 [expr {$x + $stub_x1}] [expr {$y - 0.21}] [expr {$x + $stub_x2}] $track
        rect metal1 [expr {$x + $stub_x1 - 0.075}] [expr {$track - 0.13}] [expr {$x + $stub_x2 + 0.075}] [expr {$track + 0.13}]
        via via1 [expr {$x + ($stub_x1 + $stub_x2) / 2}] $track
        if {![info exists track_start($row,$bit)]} {
            set track_start($row,$bit) [expr {$x + $stub_x1 - 0.075}]
        }
    }

    # VDD along the row, onto the ring at both ends
    rect metal2 [expr {$ring_x1 + 0.05}] [expr {$y - 0.20}] [expr {$ring_x2 + 0.55}] [expr {$y + 0.20}]
    via via1 [expr {$ring_x1 + 0.3}] $y
    via via1 [expr {$ring_x2 + 0.3}] $y

    if {$last_active eq ""} {
        continue
    }

    # VBP along the bottom of the row
    rect metal2 [expr {$vbp_x - 0.05}] [expr {$y - 0.68}] [expr {$last_active + 0.16}] [expr {$y - 0.38}]
    via via2 [expr {$vbp_x + 0.2}] [expr {$y - 0.53}]
    lappend vbp_tracks [expr {$y - 0.53}]

    # drain tracks out to the bit buses
    foreach bit {0 1 2 3 4} {
        if {[info exists track_start($row,$bit)]} {
            set track [track_y $y $bit]
            set bus [expr {$bus_x + $bit}]
            rect metal2 $track_start($row,$bit) [expr {$track - 0.15}] [expr {$bus + 0.5}] [expr {$track + 0.15}]
            via via2 [expr {$bus + 0.2}] $track
            lappend bus_ends($bit) $track
        }
    }
}
if {$dummies != 28} {
    error "the plan gives $dummies dummies"
}
foreach bit {0 1 2 3 4} {
    if {$count($bit) != 1 << $bit} {
        error "bit $bit has $count($bit) units"
    }
}

# VBP bus
rect metal3 $vbp_x [expr {[tcl::mathfunc::min {*}$vbp_tracks] - 0.17}] [expr {$vbp_x + 0.4}] [expr {[tcl::mathfunc::max {*}$vbp_tracks] + 0.17}]
label_port VBP 3 metal3 $vbp_x [lindex $vbp_tracks 0] [expr {$vbp_x + 0.4}] [lindex $vbp_tracks 0]

# Bit slices beside the array: switch, inverter pfet, inverter nfet. Each slice sits
# level with a row centre, where no drain track crosses the bus region.
set switch_x [expr {$bus_x + 5.6}]
set itrim_x [expr {$switch_x + 1.1}]
set rail_x [expr {$itrim_x + 1.1}]
set invp_x [expr {$rail_x + 1.7}]
set invn_x [expr {$invp_x + 1.6}]
set ptap_x [expr {$invn_x + 1.0}]
set output_x [expr {($invp_x + $invn_x) / 2}]
foreach bit {0 1 2 3 4} {
    set y [expr {($bit + 1) * $pitch_y}]
    set bus [expr {$bus_x + $bit}]
    lappend bus_ends($bit) $y
    device MSWITCH$bit sky130_fd_pr__pfet_01v8 $switch_x $y $switch_w $switch_l
    device MINVP$bit sky130_fd_pr__pfet_01v8 $invp_x $y 0.42 0.15
    device MINVN$bit sky130_fd_pr__nfet_01v8 $invn_x $y 0.42 0.15

    # bus to the switch source
    rect metal1 [expr {$switch_x - 0.57}] [expr {$y - 0.21}] [expr {$switch_x - 0.28}] [expr {$y + 0.21}]
    via via1 [expr {$switch_x - 0.425}] $y
    rect metal2 $bus [expr {$y - 0.15}] [expr {$switch_x - 0.265}] [expr {$y + 0.15}]
    via via2 [expr {$bus + 0.2}] $y

    # switch drain to ITRIM
    rect metal1 [expr {$switch_x + 0.28}] [expr {$y - 0.21}] [expr {$switch_x + 0.57}] [expr {$y + 0.21}]
    via via1 [expr {$switch_x + 0.425}] $y
    rect metal2 [expr {$switch_x + 0.265}] [expr {$y - 0.15}] [expr {$itrim_x + 0.5}] [expr {$y + 0.15}]
    via via2 [expr {$itrim_x + 0.2}] $y

    # inverter: VDD from the rail, VSS from the p-tap, drains joined
    rect metal1 [expr {$rail_x + 0.3}] [expr {$y - 0.21}] [expr {$invp_x - 0.105}] [expr {$y + 0.21}]
    rect metal1 [expr {$invn_x + 0.105}] [expr {$y - 0.21}] [expr {$ptap_x + 0.3}] [expr {$y + 0.21}]
    rect metal1 [expr {$invp_x + 0.105}] [expr {$y - 0.21}] [expr {$invn_x - 0.105}] [expr {$y + 0.21}]

    # D<bit>B from the inverter output to the switch gate
    rect metal1 [expr {$switch_x - 0.16}] [expr {$y + 0.40}] [expr {$switch_x + 0.16}] [expr {$y + 0.66}]
    via via1 $switch_x [expr {$y + 0.53}]
    via via1 $output_x $y
    rect metal2 [expr {$switch_x - 0.16}] [expr {$y + 0.40}] [expr {$output_x + 0.13}] [expr {$y + 0.66}]
    rect metal2 [expr {$output_x - 0.13}] [expr {$y - 0.16}] [expr {$output_x + 0.13}] [expr {$y + 0.66}]

    # D<bit> on the joined gates, both ends
    rect metal1 $invp_x [expr {$y - 0.60}] $invn_x [expr {$y - 0.415}]
    rect metal1 $invp_x [expr {$y + 0.415}] $invn_x [expr {$y + 0.60}]
    label_port D$bit [expr {8 - $bit}] metal1 $output_x [expr {$y - 0.51}] $output_x [expr {$y - 0.51}]
}

# Bit buses, named as the schematic's drain nets so that benches can probe them
foreach bit {0 1 2 3 4} {
    set bus [expr {$bus_x + $bit}]
    set bus_y1 [expr {[tcl::mathfunc::min {*}$bus_ends($bit)] - 0.17}]
    rect metal3 $bus $bus_y1 [expr {$bus + 0.4}] [expr {[tcl::mathfunc::max {*}$bus_ends($bit)] + 0.17}]
    box values [expr {$bus + 0.2}] [expr {$bus_y1 + 0.2}] [expr {$bus + 0.2}] [expr {$bus_y1 + 0.2}]
    label DRAIN$bit c metal3
}

set itrim_y1 [expr {$pitch_y - 0.17}]
set itrim_y2 [expr {5 * $pitch_y + 0.17}]
rect metal3 $itrim_x $itrim_y1 [expr {$itrim_x + 0.4}] $itrim_y2
label_port ITRIM 9 metal3 $itrim_x $pitch_y [expr {$itrim_x + 0.4}] $pitch_y

# N-well and its taps: a ring round the array and a VDD rail by the inverters
set ring_y1 [expr {$array_y1 - 1.6}]
set ring_y2 [expr {$array_y2 + 1.0}]
tap n $ring_x1 $ring_y1 [expr {$rail_x + 0.6}] [expr {$ring_y1 + 0.6}]
tap n $ring_x1 $ring_y2 [expr {$rail_x + 0.6}] [expr {$ring_y2 + 0.6}]
tap n $ring_x1 [expr {$ring_y1 + 0.6}] [expr {$ring_x1 + 0.6}] $ring_y2
tap n $ring_x2 [expr {$ring_y1 + 0.6}] [expr {$ring_x2 + 0.6}] $ring_y2
tap n $rail_x [expr {$ring_y1 + 0.6}] [expr {$rail_x + 0.6}] $ring_y2
rect nwell [expr {$ring_x1 - 0.4}] [expr {$ring_y1 - 0.4}] [expr {$invp_x + 0.8}] [expr {$ring_y2 + 1.0}]
label_port VDD 1 metal1 $ring_x1 $ring_y1 [expr {$ring_x1 + 0.6}] [expr {$ring_y1 + 0.6}]

# P-tap for the inverter nfets
tap p $ptap_x [expr {$pitch_y - 1.0}] [expr {$ptap_x + 0.6}] [expr {5 * $pitch_y + 1.0}]
label_port VSS 2 metal1 $ptap_x [expr {$pitch_y - 1.0}] [expr {$ptap_x + 0.6}] [expr {$pitch_y - 0.4}]

select top cell
file mkdir build/layout
gds write build/layout/trim_dac.gds
quit -noprompt
