# range_bias: the diode's 32 folded units in two rows, switches and gate strap on the right

units microns
snap internal
drc off
load range_bias
source [file join [file dirname [info script]] folded_units.tcl]

lassign [plan_size unit] unit_w unit_l
lassign [plan_size switch] switch_w switch_l
set strap_w 0.14
set strap_l 0.5

# Row 1 holds the main group and faces down onto the channel; row 2 holds the extra group
# and faces up. Each row is an end dummy, 16 units and an end dummy on one VBP strip.
set columns 18

# Each drain bar sits one li space past its row's source pads, and the n-tap one li space
# past the bars. That sets the channel: any wider costs area that the budget does not have.
set bar_offset 0.42
set tap_offset 0.945
set channel [expr {2 * $tap_offset}]
set main_y $channel
set extra_y 0
set middle_y [expr {$channel / 2}]

# Unit rows
foreach {group y facing} [list main $main_y 1 extra $extra_y -1] {
    lassign [folded_row 0 $y $facing $columns $unit_l] contacts gate
    set bar_y [expr {$y - $facing * ($contact_y + $bar_offset)}]
    for {set column 0} {$column < $columns} {incr column} {
        lassign [lindex $contacts $column] source drain contact_level
        via mcon $source $contact_level
        if {$column == 0 || $column == $columns - 1} {
            via mcon $drain $contact_level
            continue
        }

        # drain leg down to the row's bar
        rect li [expr {$drain - 0.085}] [tcl::mathfunc::min $contact_level $bar_y] [expr {$drain + 0.085}] [tcl::mathfunc::max $contact_level $bar_y]
        if {$column == 1} {
            set bar_x1 [expr {$drain - 0.085}]
        }
    }
    set bar($group) [list $bar_x1 $bar_y]
    set contact($group) $contact_level

    # strip up to the VBP riser
    lassign $gate gate_x low high
    set gate_y [expr {($low + $high) / 2}]
    via mcon $gate_x $gate_y
    rect metal1 [expr {$gate_x - 0.115}] [expr {$gate_y - 0.5}] [expr {$gate_x + 0.115}] [expr {$gate_y + 0.5}]
    via via1 $gate_x $gate_y
    set vbp_y($group) $gate_y
}
set row_x2 [expr {($columns - 1) * $unit_pitch + $stripe_pitch + 0.42}]
set head_x [expr {$row_x2 + $poly_head}]

# VDD sheet over both contact rows and the channel, n-tap along its middle. We draw no
# ring: the far bridges lie about 10.7 um from this tap, inside LU.3's 15 um.
set sheet_x2 [expr {$row_x2 - 0.21 + 0.115}]
rect metal1 0.095 [expr {$contact(extra) - 0.175}] $sheet_x2 [expr {$contact(main) + 0.175}]
tap n 0 [expr {$middle_y - 0.3}] $row_x2 [expr {$middle_y + 0.3}]
label_port VDD 1 metal1 0.095 [expr {$middle_y - 0.3}] 1.0 [expr {$middle_y + 0.3}]

# Switches right of the gate heads, each beside its own row. They stand 0.72 um past the
# head so that their diffusion clears its gate contacts by licon.9's 0.235 um.
set switch_x [expr {$head_x + 0.72}]
set source_x [expr {$switch_x - 0.395}]
set drain_x [expr {$switch_x + 0.395}]
set main_switch_y [expr {$main_y + 1.3}]
set extra_switch_y [expr {$extra_y - 1.3}]
device MSWITCH_MAIN sky130_fd_pr__pfet_01v8 $switch_x $main_switch_y $switch_w $switch_l
device MSWITCH_EXTRA sky130_fd_pr__pfet_01v8 $switch_x $extra_switch_y $switch_w $switch_l

# Drain bars out of the channel to the switch sources. The leg meets the source contact
# from the left, because the switch's own gate contact sits in the way from below.
set leg_x [expr {$source_x - 0.12}]
foreach {group switch_y} [list main $main_switch_y extra $extra_switch_y] {
    lassign $bar($group) bar_x1 bar_y
    rect li $bar_x1 [expr {$bar_y - 0.085}] [expr {$leg_x + 0.085}] [expr {$bar_y + 0.085}]
    rect li [expr {$leg_x - 0.085}] [tcl::mathfunc::min $bar_y $switch_y] [expr {$leg_x + 0.085}] [tcl::mathfunc::max $bar_y $switch_y]
}

# N-well joins the switch wells to the rows'
set well_x2 [expr {$switch_x + 0.72}]
foreach switch_y [list $main_switch_y $extra_switch_y] {
    rect nwell [expr {$row_x2 - 0.1}] [expr {$switch_y - 0.71}] $well_x2 [expr {$switch_y + 0.71}]
}
set row_y1 [expr {$extra_y - $unit_l - $bridge_gap - $bridge_height - 0.18}]
set row_y2 [expr {$main_y + $unit_l + $bridge_gap + $bridge_height + 0.18}]
rect nwell -0.18 $row_y1 [expr {$row_x2 + 0.18}] $row_y2

# IREF joins the switch drains on metal2
foreach switch_y [list $main_switch_y $extra_switch_y] {
    via via1 $drain_x $switch_y
}
rect metal2 [expr {$drain_x - 0.13}] $extra_switch_y [expr {$drain_x + 0.13}] $main_switch_y

# VBP riser, and R1 from it to IREF across the channel's middle
set vbp_x $gate_x
rect metal2 [expr {$vbp_x - 0.16}] [expr {$vbp_y(extra) - 0.13}] [expr {$vbp_x + 0.16}] [expr {$vbp_y(main) + 0.13}]
via via1 $vbp_x $middle_y
via via1 $drain_x $middle_y
set strap_x1 [expr {($vbp_x + $drain_x - $strap_l) / 2}]
set strap_x2 [expr {$strap_x1 + $strap_l}]
rect metal1 $vbp_x [expr {$middle_y - $strap_w / 2}] $strap_x1 [expr {$middle_y + $strap_w / 2}]
rect rmetal1 $strap_x1 [expr {$middle_y - $strap_w / 2}] $strap_x2 [expr {$middle_y + $strap_w / 2}]
rect metal1 $strap_x2 [expr {$middle_y - $strap_w / 2}] $drain_x [expr {$middle_y + $strap_w / 2}]

# P-tap above the main switch, whose gate ties to it
set ptap_y1 [expr {$main_switch_y + 1.1}]
tap p [expr {$head_x + 0.2}] $ptap_y1 [expr {$switch_x + 0.6}] [expr {$ptap_y1 + 0.6}]
rect metal1 [expr {$switch_x - 0.115}] [expr {$main_switch_y + 0.5}] [expr {$switch_x + 0.115}] $ptap_y1

# Ports
label_port VSS 2 metal1 [expr {$head_x + 0.2}] $ptap_y1 [expr {$switch_x + 0.6}] [expr {$ptap_y1 + 0.6}]
label_port IREF 3 metal2 [expr {$drain_x - 0.13}] [expr {$extra_switch_y + 0.2}] [expr {$drain_x + 0.13}] [expr {$main_switch_y - 0.2}]
set range_y [expr {$extra_switch_y - 0.53}]
rect metal1 [expr {$switch_x - 0.23}] [expr {$range_y - 0.115}] [expr {$switch_x + 0.23}] [expr {$range_y + 0.115}]
label_port RANGE 4 metal1 [expr {$switch_x - 0.23}] [expr {$range_y - 0.115}] [expr {$switch_x + 0.23}] [expr {$range_y + 0.115}]
label_port VBP 5 metal2 [expr {$vbp_x - 0.16}] [expr {$vbp_y(extra) - 0.13}] [expr {$vbp_x + 0.16}] [expr {$vbp_y(main) + 0.13}]

write_cell range_bias
quit -noprompt
