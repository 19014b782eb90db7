# steer: decode and switches in one n row and one p row, the test-side PMOS laid flat above

units microns
snap internal
drc off
load steer
source [file join [file dirname [info script]] folded_units.tcl]

# Rows. Gates stand on a 0.78 um pitch, a contact between each pair, and the channel
# between the rows holds four metal1 tracks at the heights of the poly contacts.
set n_y1 0.87
set n_y2 1.29
set p_y1 3.085
set n_contact 1.08
set p_contacts [list [expr {$p_y1 + 0.21}] [expr {$p_y1 + 0.63}]]
set track(1) 1.565
set track(2) 1.965
set track(3) 2.365
set track(4) 2.765
set endcap 0.13

# p row strip of the given width, its bottom edge on the row
proc p_strip {x1 x2 width} {
    global p_y1
    rect pdiff $x1 $p_y1 $x2 [expr {$p_y1 + $width}]
}

proc n_strip {x1 x2} {
    global n_y1 n_y2
    rect ndiff $x1 $n_y1 $x2 $n_y2
}

# Diffusion contacts of one column with their li pad, which runs over the range given
proc contacts {type x ys {li_y1 ""} {li_y2 ""}} {
    foreach y $ys {
        rect $type [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    if {$li_y1 eq ""} {
        set li_y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.165}]
        set li_y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
    }
    lane $x $li_y1 $li_y2
}

proc lane {x y1 y2} {
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

proc gate {x1 x2 y1 y2} {
    rect poly $x1 $y1 $x2 $y2
}

proc span {centre length} {
    return [list [expr {$centre - $length / 2}] [expr {$centre + $length / 2}]]
}

# Poly contact with an upright li pad
proc poly_contact {x y} {
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    lane $x [expr {$y - 0.165}] [expr {$y + 0.165}]
}

# mcon whose metal1 lies along a track, so that it stands no higher than the track
proc drop {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# metal1 track, with an mcon on every x listed
proc track {y x1 x2 drops} {
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    foreach x $drops {
        drop $x $y
    }
}

# li to metal2 through a metal1 pad large enough to stand alone
proc stack {x y} {
    via mcon $x $y
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    via via1 $x $y
}

proc pad {x y} {
    via mcon $x $y
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Tap strip with one contact row, under a metal1 rail that may reach further
proc tap_rail {kind y1 y2 x1 x2 metal_x1 metal_x2} {
    set middle [expr {($y1 + $y2) / 2}]
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
    rect li [expr {$x1 + 0.12}] [expr {$middle - 0.085}] [expr {$x2 - 0.12}] [expr {$middle + 0.085}]
    rect viali [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
    rect metal1 $metal_x1 $y1 $metal_x2 $y2
    return $middle
}

proc net_label {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}

# Columns of section 1 and 2, left to right
lassign {0.145 0.925 1.705 2.485 3.045 3.825 4.605 5.385} c0 c1 c2 c3 c4 c5 c6 c7
lassign {0.535 1.315 2.095 3.435 4.215 4.995} g_test1 g_test2 g_sign1 g_enx g_sign2 g_testb

# A step in a strip's width must stand 0.25 um clear of both gates beside it, so the
# contacts at the steps (VDD before M19, ITRIM between M4 and M7) get 0.5 um.
set step_load [expr {$g_testb + 0.5}]
set g_load [expr {$step_load + 0.75}]
set c_vdd [expr {$g_load + 0.64}]
set p2_x2 [expr {$c_vdd + 0.145}]

# Section 3, the switches, with M18 under M19's end
set p3_x1 [expr {$p2_x2 + 0.27}]
set c_x [expr {$p3_x1 + 0.145}]
set c_xload [expr {$c_x - 0.78}]
set g_m18 [expr {$c_x - 0.39}]
set g_x [expr {$c_x + 0.39}]
set c_itrim [expr {$g_x + 0.5}]
set g_y [expr {$c_itrim + 0.5}]
set c_tline [expr {$g_y + 0.39}]
set cell_x2 [expr {$c_tline + 0.145}]

# Diffusion. Section 1 is the TEST inverter and the NOR, section 2 the ENXB inverter and
# the NAND with the MOS load M19 on the end of its p strip, section 3 the switches.
n_strip 0 2.63
p_strip 0 2.63 0.84
n_strip 2.90 5.53
p_strip 2.90 $step_load 0.84
p_strip $step_load $p2_x2 1.0
n_strip [expr {$c_xload - 0.145}] $cell_x2
p_strip $p3_x1 $c_itrim 0.42
p_strip $c_itrim $cell_x2 0.84

# Gates through both rows
set through_y1 [expr {$n_y1 - $endcap}]
set through_y2 [expr {$p_y1 + 0.84 + $endcap}]
foreach x [list $g_test1 $g_test2 $g_sign1 $g_enx $g_sign2 $g_testb] {
    gate {*}[span $x 0.5] $through_y1 $through_y2
}

# Gates of one row, ending in the channel on their contact. M19's contact lies left of the
# XLOAD lane, with a flat pad reaching it.
set load_contact_x [expr {$c_xload - 0.345}]
set load_contact_y 2.70
gate {*}[span $g_load 1.0] [expr {$load_contact_y - 0.165}] [expr {$p_y1 + 1.0 + $endcap}]
gate {*}[span $g_m18 0.5] $through_y1 [expr {$track(1) + 0.165}]
gate {*}[span $g_x 0.5] $through_y1 [expr {$track(2) + 0.165}]
gate {*}[span $g_x 0.5] [expr {$track(4) - 0.165}] [expr {$p_y1 + 0.42 + $endcap}]
gate {*}[span $g_y 0.5] $through_y1 [expr {$track(1) + 0.165}]
gate {*}[span $g_y 0.5] [expr {$track(3) - 0.165}] $through_y2

# Poly contacts
foreach {x level} [list $g_test1 1 $g_test2 1 $g_sign1 3 $g_enx 2 $g_sign2 3 $g_testb 4 \
        $g_m18 1 $g_x 2 $g_x 4 $g_y 1 $g_y 3] {
    poly_contact $x $track($level)
}

rect pc [expr {$load_contact_x - 0.085}] [expr {$load_contact_y - 0.085}] [expr {$load_contact_x + 0.085}] [expr {$load_contact_y + 0.085}]
rect li [expr {$load_contact_x - 0.165}] [expr {$load_contact_y - 0.085}] [expr {$c_xload + 0.085}] [expr {$load_contact_y + 0.085}]

# VSS p-tap along the bottom
set cell_x1 -0.18
set well_x2 [expr {$cell_x2 + 0.18}]
set vss_y [tap_rail p 0 0.6 0 $cell_x2 $cell_x1 $well_x2]
set vss_lane [expr {$vss_y - 0.085}]

# n row contacts
set n_top [expr {$n_contact + 0.165}]
foreach x [list $c1 $c3 $c5] {
    contacts ndc $x $n_contact $vss_lane $n_top
}
contacts ndc $c0 $n_contact
contacts ndc $c2 $n_contact [expr {$n_contact - 0.165}] [expr {$track(2) + 0.165}]
contacts ndc $c4 $n_contact
contacts ndc $c6 $n_contact
contacts ndc $c7 $n_contact [expr {$n_contact - 0.165}] [expr {$track(3) + 0.165}]
contacts ndc $c_xload $n_contact [expr {$n_contact - 0.165}] [expr {$load_contact_y + 0.085}]
contacts ndc $c_x $n_contact
contacts ndc $c_itrim $n_contact
contacts ndc $c_tline $n_contact

# p row contacts; the narrow strip of M4 takes one
set p_top [expr {[lindex $p_contacts 1] + 0.165}]
foreach x [list $c1 $c5 $c7 $c_vdd] {
    contacts pdc $x $p_contacts
}
contacts pdc $c0 $p_contacts $n_contact $p_top
contacts pdc $c2 $p_contacts
contacts pdc $c3 $p_contacts [expr {$track(2) - 0.165}] $p_top
contacts pdc $c4 $p_contacts $n_contact $p_top
contacts pdc $c6 $p_contacts [expr {$track(2) - 0.085}] $p_top
contacts pdc $c_x [lindex $p_contacts 0] $n_contact [expr {[lindex $p_contacts 0] + 0.165}]
contacts pdc $c_itrim [lindex $p_contacts 0] $n_contact [expr {[lindex $p_contacts 0] + 0.165}]
contacts pdc $c_tline $p_contacts

# ENYB's two drains meet under the ENX track
rect li [expr {$c6 - 0.085}] [expr {$track(2) - 0.085}] [expr {$c7 + 0.085}] [expr {$track(2) + 0.085}]

# Channel tracks
track $track(1) [expr {$g_test1 - 0.145}] [expr {$g_y + 0.145}] [list $g_test1 $g_test2 $g_y]
track $track(2) [expr {$c2 - 0.145}] [expr {$g_x + 0.145}] [list $c2 $c3 $g_enx $g_x]
track $track(3) [expr {$g_sign1 - 0.145}] [expr {$g_sign2 + 0.145}] [list $g_sign1 $g_sign2]
track $track(3) [expr {$c7 - 0.145}] [expr {$g_y + 0.145}] [list $c7 $g_y]
track $track(4) [expr {$c0 - 0.145}] [expr {$g_testb + 0.145}] [list $c0 $g_testb]

# VDD strap over the p row's upper contacts, into an n-tap above the row's left part
set strap_y [lindex $p_contacts 1]
track $strap_y $cell_x1 [expr {$c_vdd + 0.145}] [list $c1 $c5 $c7 $c_vdd]
set vdd_y1 [expr {$p_y1 + 0.84 + 0.27}]
set vdd_y2 [expr {$vdd_y1 + 0.6}]
set tap_x2 4.6
tap_rail n $vdd_y1 $vdd_y2 0 $tap_x2 $cell_x1 $tap_x2
rect metal1 $cell_x1 $strap_y $tap_x2 $vdd_y1

# Test-side PMOS M6, W along x: ITRIM contacts below its gate, TLINE above
set m6_x2 $cell_x2
set m6_x1 [expr {$m6_x2 - 4.0}]
set m6_y1 [expr {$p_y1 + 1.0 + 0.27}]
set m6_bottom [expr {$m6_y1 + 0.145}]
set m6_gate_y1 [expr {$m6_y1 + 0.285}]
set m6_gate_y2 [expr {$m6_gate_y1 + 0.5}]
set m6_top [expr {$m6_gate_y2 + 0.14}]
set m6_y2 [expr {$m6_top + 0.145}]
rect pdiff $m6_x1 $m6_y1 $m6_x2 $m6_y2
set m6_contact_x [expr {$m6_x1 - 0.32}]
set m6_gate_y [expr {($m6_gate_y1 + $m6_gate_y2) / 2}]
rect poly [expr {$m6_contact_x - 0.165}] $m6_gate_y1 [expr {$m6_x2 + $endcap}] $m6_gate_y2
rect pc [expr {$m6_contact_x - 0.085}] [expr {$m6_gate_y - 0.085}] [expr {$m6_contact_x + 0.085}] [expr {$m6_gate_y + 0.085}]
lane $m6_contact_x [expr {$m6_gate_y - 0.165}] [expr {$m6_gate_y + 0.165}]
foreach y [list $m6_bottom $m6_top] {
    set cuts {}
    for {set x [expr {$m6_x1 + 0.145}]} {$x < $m6_x2 - 0.14} {set x [expr {$x + 0.34}]} {
        rect pdc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        lappend cuts $x
    }
    rect li [expr {$m6_x1 - 0.02}] [expr {$y - 0.085}] [expr {[lindex $cuts end] + 0.165}] [expr {$y + 0.085}]

    # mcons need 0.19 um between them, so only every other contact gets one
    track $y [expr {$m6_x1 + 0.06}] [expr {$m6_x2 - 0.06}] [lmap {x skip} [lrange $cuts 1 end-1] {set x}]
}

# N-well over the p row, the n-tap and M6
rect nwell $cell_x1 [expr {$p_y1 - 0.18}] $well_x2 [expr {$m6_y2 + 0.18}]

# ENXB on metal2 along the n row, from its drains to M18 and M4
stack $c4 $n_contact
lane $g_m18 [expr {$n_contact - 0.165}] $track(1)
stack $g_m18 $n_contact
drop $g_x $track(4)
via via1 $g_x $track(4)
rect metal2 [expr {$c4 - 0.16}] [expr {$n_contact - 0.13}] [expr {$g_x + 0.07}] [expr {$n_contact + 0.13}]
rect metal2 [expr {$g_x - 0.07}] $n_contact [expr {$g_x + 0.07}] $track(4)

# TESTB up to M6's gate
via via1 $m6_contact_x $track(4)
stack $m6_contact_x $m6_gate_y
rect metal2 [expr {$m6_contact_x - 0.13}] $track(4) [expr {$m6_contact_x + 0.13}] $m6_gate_y

# ITRIM and TLINE up to M6's rows
set p_pad [lindex $p_contacts 0]
stack $c_itrim $p_pad
via via1 $c_itrim $m6_bottom
rect metal2 [expr {$c_itrim - 0.13}] $p_pad [expr {$c_itrim + 0.13}] $m6_bottom
stack $c_tline $n_contact
via via1 $c_tline $m6_top
rect metal2 [expr {$c_tline - 0.13}] $n_contact [expr {$c_tline + 0.13}] $m6_top

# X and Y pads
pad $c_x $p_pad
set y_pad [lindex $p_contacts 1]
pad $c_tline $y_pad

# Ports
label_port VDD 1 metal1 $cell_x1 $vdd_y1 $tap_x2 $vdd_y2
label_port VSS 2 metal1 $cell_x1 0 $well_x2 0.6
label_port ITRIM 3 metal2 [expr {$c_itrim - 0.13}] [expr {$p_pad + 0.3}] [expr {$c_itrim + 0.13}] [expr {$p_pad + 0.6}]
label_port X 4 metal1 [expr {$c_x - 0.16}] [expr {$p_pad - 0.16}] [expr {$c_x + 0.16}] [expr {$p_pad + 0.16}]
label_port Y 5 metal1 [expr {$c_tline - 0.16}] [expr {$y_pad - 0.16}] [expr {$c_tline + 0.16}] [expr {$y_pad + 0.16}]
label_port TLINE 6 metal2 [expr {$c_tline - 0.13}] [expr {$track(2) - 0.15}] [expr {$c_tline + 0.13}] [expr {$track(2) + 0.15}]
label_port TEST 7 metal1 [expr {$g_test1 - 0.145}] [expr {$track(1) - 0.115}] [expr {$g_test1 + 0.145}] [expr {$track(1) + 0.115}]
label_port SIGN 8 metal1 [expr {$g_sign1 - 0.145}] [expr {$track(3) - 0.115}] [expr {$g_sign1 + 0.145}] [expr {$track(3) + 0.115}]

# Inner nets by name. The series nodes NORX and NANDY carry a contact only for their label,
# because a label on bare diffusion comes back from GDS on the wrong type.
net_label TESTB li $c0 $track(3)
net_label ENX metal1 $c3 $track(2)
net_label ENXB metal2 $c6 $n_contact
net_label ENYB metal1 $c7 $track(3)
net_label XLOAD li $c_xload $track(2)
net_label NORX li $c2 [lindex $p_contacts 1]
net_label NANDY li $c6 $n_contact

write_cell steer
quit -noprompt
