# disc: tail stack, pair and bias diode above it, mirror load on top

units microns
snap internal
drc off
load disc
source [file join [file dirname [info script]] folded_units.tcl]

# Placement, which no simulation of the extracted block can see (Magic writes no sa, sb
# or well-proximity parameters):
#   pair   dummy A B B A dummy, A = M1 (INP, drain Y), B = M2 (INN, drain X)
#   mirror dummy A B B A dummy in both rows, A = M3 (drain Y), B = M4 (drain X)
#   tail   dummy, 11 units, dummy in both rows of the stack
#   diode  dummy, 5 units, dummy
# Every device is drawn as stripes of diffusion under a shared poly strip, one device a
# stripe. Pair and mirror dummies have their own poly on the rail, while the tail and
# diode dummies sit on the VBN strip with every diffusion on VSS.

set unit_w 1.0
set unit_l 4.0
set unit_pitch [expr {$unit_w + 0.27}]
set mirror_w 3.125
set mirror_l 2.0
set mirror_pitch [expr {$mirror_w + 0.27}]

# diffusion past a gate to hold one contact row
set contact_end 0.29
set contact_offset 0.145

# poly past a stripe for a gate contact, on n and on p diffusion
set head_n 0.41
set head_p 0.455
set end_gap 0.47

# Contacts of one row across a stripe from x1 to x2, centred at y, with li over them.
# Returns the li's left and right edges.
proc contact_row {type x1 x2 y} {
    set count [expr {int(($x2 - $x1 - 0.12 + 0.17) / 0.34)}]
    set span [expr {$count * 0.34 - 0.17}]
    set first [expr {($x1 + $x2 - $span) / 2}]
    for {set index 0} {$index < $count} {incr index} {
        set left [expr {$first + $index * 0.34}]
        rect $type $left [expr {$y - 0.085}] [expr {$left + 0.17}] [expr {$y + 0.085}]
    }
    set li_x1 [expr {$first - 0.08}]
    set li_x2 [expr {$first + $span + 0.08}]
    rect li $li_x1 [expr {$y - 0.085}] $li_x2 [expr {$y + 0.085}]
    return [list $li_x1 $li_x2]
}

# Gate contacts in a column centred at x, over the poly from y1 to y2, with li over them
proc gate_column {x y1 y2} {
    set low [expr {$y1 + 0.08}]
    set high [expr {$y2 - 0.08}]
    for {set cut $low} {$cut + 0.17 <= $high} {set cut [expr {$cut + 0.5}]} {
        rect pc [expr {$x - 0.085}] $cut [expr {$x + 0.085}] [expr {$cut + 0.17}]
        set last $cut
    }
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] [expr {$last + 0.25}]
}

proc li_bar {x1 y1 x2 y2} {
    rect li [tcl::mathfunc::min $x1 $x2] [tcl::mathfunc::min $y1 $y2] [tcl::mathfunc::max $x1 $x2] [tcl::mathfunc::max $y1 $y2]
}

# mcon onto a contact row's li, with its metal1 widened along the row
proc row_cut {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc metal1_rail {x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# li down the middle of a stripe, tying its contact rows together
proc stripe_tie {x1 x2 y1 y2} {
    set middle [expr {($x1 + $x2) / 2}]
    li_bar [expr {$middle - 0.085}] $y1 [expr {$middle + 0.085}] $y2
}

# ---- Tail stack
# Two rows of 13 columns, dummies at both ends. Each column is one stripe: drain, row B
# gate, VSS shared by both rows, row A gate, drain. Gate contacts sit in a poly head at
# the left edge, where one li column joins them to the diode's.
set tail_columns 13
set tail_x0 $head_n
set tail_b_gate $contact_end
set tail_source [expr {$tail_b_gate + $unit_l}]
set tail_a_gate [expr {$tail_source + $contact_end}]
set tail_top [expr {$tail_a_gate + $unit_l + $contact_end}]
set tail_right [expr {$tail_x0 + ($tail_columns - 1) * $unit_pitch + $unit_w}]
set vbn_x [expr {$head_n - 0.19 - 0.085}]

set row_b_y $contact_offset
set source_y [expr {$tail_source + $contact_offset}]
set row_a_y [expr {$tail_top - $contact_offset}]

for {set column 0} {$column < $tail_columns} {incr column} {
    set x1 [expr {$tail_x0 + $column * $unit_pitch}]
    set x2 [expr {$x1 + $unit_w}]
    rect ndiff $x1 0 $x2 $tail_top
    foreach y [list $row_b_y $source_y $row_a_y] {
        set li($column,$y) [contact_row ndc $x1 $x2 $y]
    }
    set centre($column) [expr {($x1 + $x2) / 2}]
    row_cut $centre($column) $source_y
    if {$column == 0 || $column == $tail_columns - 1} {
        stripe_tie $x1 $x2 [expr {$row_b_y - 0.085}] [expr {$row_a_y + 0.085}]
    } else {
        row_cut $centre($column) $row_b_y
        row_cut $centre($column) $row_a_y
    }
}
foreach gate [list $tail_b_gate $tail_a_gate] {
    rect poly 0 $gate [expr {$tail_right + 0.13}] [expr {$gate + $unit_l}]
    gate_column $vbn_x $gate [expr {$gate + $unit_l}]
}

# COMMON rails on both drain rows, VSS rail on the sources
set first_li [lindex $li(1,$row_b_y) 0]
set last_li [lindex $li([expr {$tail_columns - 2}],$row_b_y) 1]
foreach y [list $row_b_y $row_a_y] {
    li_bar $first_li [expr {$y - 0.085}] $last_li [expr {$y + 0.085}]
    metal1_rail [expr {$first_li + 0.05}] [expr {$last_li - 0.05}] $y
}
li_bar [lindex $li(0,$source_y) 0] [expr {$source_y - 0.085}] [lindex $li([expr {$tail_columns - 1}],$source_y) 1] [expr {$source_y + 0.085}]
metal1_rail [expr {$centre(0) - 0.2}] [expr {$centre([expr {$tail_columns - 1}]) + 0.2}] $source_y

# the two COMMON rails joined on metal2
foreach column {3 9} {
    via via1 $centre($column) $row_b_y
    via via1 $centre($column) $row_a_y
    rect metal2 [expr {$centre($column) - 0.16}] [expr {$row_b_y - 0.13}] [expr {$centre($column) + 0.16}] [expr {$row_a_y + 0.13}]
}

# ---- P-tap strip between the stack and the pair row, tied on li through the dummies
set tap_y1 [expr {$tail_top + 0.27}]
set tap_y2 [expr {$tap_y1 + 0.41}]
set tap_y [expr {($tap_y1 + $tap_y2) / 2}]

# ---- Pair row: bias diode on the left, pair on the right
set pair_bottom [expr {$tap_y2 + 0.27}]
set pair_gate [expr {$pair_bottom + $contact_end}]
set pair_top [expr {$pair_gate + $unit_l + $contact_end}]
set low_y [expr {$pair_bottom + $contact_offset}]
set high_y [expr {$pair_top - $contact_offset}]

# Diode: drains (IBIAS) low, sources (VSS) high, head on the left under VBN's li column
set diode_columns 7
for {set column 0} {$column < $diode_columns} {incr column} {
    set x1 [expr {$tail_x0 + $column * $unit_pitch}]
    set x2 [expr {$x1 + $unit_w}]
    rect ndiff $x1 $pair_bottom $x2 $pair_top
    set diode_low($column) [contact_row ndc $x1 $x2 $low_y]
    set diode_high($column) [contact_row ndc $x1 $x2 $high_y]
    set diode_centre($column) [expr {($x1 + $x2) / 2}]
    if {$column == 0 || $column == $diode_columns - 1} {
        stripe_tie $x1 $x2 $tap_y $high_y
    } else {
        row_cut $diode_centre($column) $low_y
    }
}
set diode_right [expr {$tail_x0 + ($diode_columns - 1) * $unit_pitch + $unit_w}]
rect poly 0 $pair_gate [expr {$diode_right + 0.13}] [expr {$pair_gate + $unit_l}]
gate_column $vbn_x $pair_gate [expr {$pair_gate + $unit_l}]
li_bar [lindex $diode_high(0) 0] [expr {$high_y - 0.085}] [lindex $diode_high([expr {$diode_columns - 1}]) 1] [expr {$high_y + 0.085}]
li_bar [lindex $diode_low(1) 0] [expr {$low_y - 0.085}] [lindex $diode_low([expr {$diode_columns - 2}]) 1] [expr {$low_y + 0.085}]

# VBN's li column from the stack's heads to the diode's
li_bar [expr {$vbn_x - 0.085}] $tail_b_gate [expr {$vbn_x + 0.085}] [expr {$pair_gate + $unit_l}]

# IBIAS rail, and R1 from it to a VBN pad on the li column
set r1_w 0.5
set r1_l 0.5
set ibias_x2 [expr {$diode_centre([expr {$diode_columns - 2}]) + 0.2}]
set pad_x2 [expr {$vbn_x + 0.115}]
via mcon $vbn_x $low_y
rect metal1 [expr {$vbn_x - 0.115}] [expr {$low_y - $r1_w / 2}] $pad_x2 [expr {$low_y + $r1_w / 2}]
rect rmetal1 $pad_x2 [expr {$low_y - $r1_w / 2}] [expr {$pad_x2 + $r1_l}] [expr {$low_y + $r1_w / 2}]
rect metal1 [expr {$pad_x2 + $r1_l}] [expr {$low_y - $r1_w / 2}] [expr {$pad_x2 + $r1_l + 0.3}] [expr {$low_y + $r1_w / 2}]
metal1_rail [expr {$pad_x2 + $r1_l}] $ibias_x2 $low_y

# Pair stripes left to right, each with the gap after it, wider where a gate head sits.
# Drains of A go to Y and of B to X.
set pair_drain [dict create A Y B X]
set x [expr {$diode_right + 0.13 + 0.21 + $head_n}]
set pair {}
foreach role {dummy A B B A dummy} gap_after {0.75 0.47 0.55 0.47 0.75 0} {
    lappend pair [list $role $x]
    set x [expr {$x + $unit_w + $gap_after}]
}
foreach stripe $pair {
    lassign $stripe role x1
    set x2 [expr {$x1 + $unit_w}]
    rect ndiff $x1 $pair_bottom $x2 $pair_top
    contact_row ndc $x1 $x2 $low_y
    contact_row ndc $x1 $x2 $high_y
    set middle [expr {($x1 + $x2) / 2}]
    if {$role eq "dummy"} {
        stripe_tie $x1 $x2 $tap_y $high_y
    } else {
        row_cut $middle $low_y
        lappend pair_x($role) $middle
    }
}

# Poly: a strip for each dummy and each A stripe, one across both B stripes. Each has
# its gate contacts in a head on the side away from the middle, B's between its stripes.
foreach name {dummy_left a_left b_left b_right a_right dummy_right} stripe $pair {
    set $name [lindex $stripe 1]
}
set poly_y2 [expr {$pair_gate + $unit_l}]
rect poly [expr {$dummy_left - $head_n}] $pair_gate [expr {$dummy_left + $unit_w + 0.13}] $poly_y2
rect poly [expr {$a_left - $head_n}] $pair_gate [expr {$a_left + $unit_w + 0.13}] $poly_y2
rect poly [expr {$b_left - 0.13}] $pair_gate [expr {$b_right + $unit_w + 0.13}] $poly_y2
rect poly [expr {$a_right - 0.13}] $pair_gate [expr {$a_right + $unit_w + $head_n}] $poly_y2
rect poly [expr {$dummy_right - 0.13}] $pair_gate [expr {$dummy_right + $unit_w + $head_n}] $poly_y2
set dummy_gate_left [expr {$dummy_left - 0.19 - 0.085}]
set dummy_gate_right [expr {$dummy_right + $unit_w + 0.19 + 0.085}]
set inp_left [expr {$a_left - 0.19 - 0.085}]
set inp_right [expr {$a_right + $unit_w + 0.19 + 0.085}]
set inn_x [expr {($b_left + $unit_w + $b_right) / 2}]
foreach gate_x [list $dummy_gate_left $dummy_gate_right $inp_left $inp_right $inn_x] {
    gate_column $gate_x $pair_gate $poly_y2
}

# the dummies' gates down to their low contacts, which the tap holds at VSS
li_bar [expr {$dummy_gate_left - 0.085}] [expr {$low_y - 0.085}] [expr {$dummy_left + 0.2}] [expr {$low_y + 0.085}]
li_bar [expr {$dummy_gate_left - 0.085}] [expr {$low_y - 0.085}] [expr {$dummy_gate_left + 0.085}] $pair_gate
li_bar [expr {$dummy_right + $unit_w - 0.2}] [expr {$low_y - 0.085}] [expr {$dummy_gate_right + 0.085}] [expr {$low_y + 0.085}]
li_bar [expr {$dummy_gate_right - 0.085}] [expr {$low_y - 0.085}] [expr {$dummy_gate_right + 0.085}] $pair_gate

# INP joined over the pair on metal2, INN out on a metal1 strip between the B stripes
set gate_middle [expr {$pair_gate + $unit_l / 2}]
foreach gate_x [list $inp_left $inp_right] {
    via mcon $gate_x $gate_middle
    via via1 $gate_x $gate_middle
}
rect metal2 [expr {$inp_left - 0.16}] [expr {$gate_middle - 0.13}] [expr {$inp_right + 0.16}] [expr {$gate_middle + 0.13}]
set inn_y1 [expr {$pair_gate + 0.5}]
set inn_y2 [expr {$poly_y2 - 0.5}]
for {set cut $inn_y1} {$cut + 0.17 <= $inn_y2} {set cut [expr {$cut + 0.5}]} {
    rect mcon [expr {$inn_x - 0.085}] $cut [expr {$inn_x + 0.085}] [expr {$cut + 0.17}]
}
rect metal1 [expr {$inn_x - 0.115}] [expr {$inn_y1 - 0.06}] [expr {$inn_x + 0.115}] [expr {$inn_y2 + 0.06}]

# COMMON: the pair's sources on a metal1 plate down to the stack's upper rail
set plate_x1 [expr {[lindex $pair_x(A) 0] - 0.6}]
set plate_x2 [expr {[lindex $pair_x(A) 1] + 0.6}]
rect metal1 $plate_x1 [expr {$row_a_y - 0.115}] $plate_x2 [expr {$low_y + 0.115}]

# P-tap strip. Its li joins the stack's end dummies, the diode's and the pair's.
set tap_x1 $tail_x0
set tap_x2 [expr {$dummy_right + $unit_w}]
rect psd $tap_x1 $tap_y1 $tap_x2 $tap_y2
contact_row psc $tap_x1 $tap_x2 $tap_y
set tie_x1 [expr {$centre(0) - 0.085}]
li_bar $tie_x1 $row_a_y [expr {$tie_x1 + 0.17}] $tap_y

# ---- Mirror load in an n-well above the pair row
# Two rows of stripes sharing VDD in the middle. Gate contacts for Y in a head left of
# the first A stripe; the dummies' heads face outward, with an n-tap past each.
set mirror_bottom [expr {$pair_top + 0.34 + 0.18}]
set mirror_gate_b [expr {$mirror_bottom + $contact_end}]
set mirror_source [expr {$mirror_gate_b + $mirror_l}]
set mirror_gate_a [expr {$mirror_source + $contact_end}]
set mirror_top [expr {$mirror_gate_a + $mirror_l + $contact_end}]
set mirror_low [expr {$mirror_bottom + $contact_offset}]
set mirror_middle [expr {$mirror_source + $contact_offset}]
set mirror_high [expr {$mirror_top - $contact_offset}]

set well_x2 [expr {$dummy_right + $unit_w + $head_n}]
set ntap_right_x2 [expr {$well_x2 - 0.18}]
set ntap_right_x1 [expr {$ntap_right_x2 - 0.41}]
set dummy_m_right [expr {$ntap_right_x1 - 0.14 - $head_p - $unit_w}]
set a2_x1 [expr {$dummy_m_right - $end_gap - $mirror_w}]
set a1_x1 [expr {$a2_x1 - 3 * $mirror_pitch}]
set mirror_x {}
foreach index {0 1 2 3} {
    lappend mirror_x [expr {$a1_x1 + $index * $mirror_pitch}]
}
set y_gate_x [expr {$a1_x1 - 0.235 - 0.085}]
set dummy_m_left [expr {$a1_x1 - $head_p - 0.21 - 0.13 - $unit_w}]
set ntap_left_x2 [expr {$dummy_m_left - $head_p - 0.14}]
set ntap_left_x1 [expr {$ntap_left_x2 - 0.41}]

rect nwell [expr {$ntap_left_x1 - 0.18}] [expr {$mirror_bottom - 0.18}] $well_x2 [expr {$mirror_top + 0.18}]

set rows [list $mirror_low $mirror_middle $mirror_high]
foreach x1 [concat $dummy_m_left $mirror_x $dummy_m_right] {
    set width [expr {$x1 == $dummy_m_left || $x1 == $dummy_m_right ? $unit_w : $mirror_w}]
    set x2 [expr {$x1 + $width}]
    rect pdiff $x1 $mirror_bottom $x2 $mirror_top
    foreach y $rows {
        set mirror_li($x1,$y) [contact_row pdc $x1 $x2 $y]
    }
    row_cut [expr {($x1 + $x2) / 2}] $mirror_middle
}

# poly: Y across the four stripes of each row, the dummies on their own strips
foreach gate [list $mirror_gate_b $mirror_gate_a] {
    set gate_y2 [expr {$gate + $mirror_l}]
    rect poly [expr {$a1_x1 - $head_p}] $gate [expr {$a2_x1 + $mirror_w + 0.13}] $gate_y2
    foreach x1 $mirror_x {
        rect pfetlvt $x1 $gate [expr {$x1 + $mirror_w}] $gate_y2
    }
    rect poly [expr {$dummy_m_left - $head_p}] $gate [expr {$dummy_m_left + $unit_w + 0.13}] $gate_y2
    rect pfetlvt $dummy_m_left $gate [expr {$dummy_m_left + $unit_w}] $gate_y2
    rect poly [expr {$dummy_m_right - 0.13}] $gate [expr {$dummy_m_right + $unit_w + $head_p}] $gate_y2
    rect pfetlvt $dummy_m_right $gate [expr {$dummy_m_right + $unit_w}] $gate_y2
    foreach gate_x [list $y_gate_x [expr {$dummy_m_left - 0.235 - 0.085}] [expr {$dummy_m_right + $unit_w + 0.235 + 0.085}]] {
        gate_column $gate_x $gate $gate_y2
    }
}

# Dummies: every contact row and both gate heads on VDD
foreach {x1 gate_x} [list $dummy_m_left [expr {$dummy_m_left - 0.235 - 0.085}] $dummy_m_right [expr {$dummy_m_right + $unit_w + 0.235 + 0.085}]] {
    stripe_tie $x1 [expr {$x1 + $unit_w}] [expr {$mirror_low - 0.085}] [expr {$mirror_high + 0.085}]
    li_bar [expr {$gate_x - 0.085}] $mirror_gate_b [expr {$gate_x + 0.085}] [expr {$mirror_gate_a + $mirror_l}]
    li_bar $gate_x [expr {$mirror_middle - 0.085}] [expr {$x1 + $unit_w / 2}] [expr {$mirror_middle + 0.085}]
}

# n-taps on both sides
foreach {x1 x2} [list $ntap_left_x1 $ntap_left_x2 $ntap_right_x1 $ntap_right_x2] {
    rect nsd $x1 $mirror_bottom $x2 $mirror_top
    set middle [expr {($x1 + $x2) / 2}]
    for {set cut [expr {$mirror_bottom + 0.12}]} {$cut + 0.17 <= $mirror_top - 0.12} {set cut [expr {$cut + 0.34}]} {
        rect nsc [expr {$middle - 0.085}] $cut [expr {$middle + 0.085}] [expr {$cut + 0.17}]
    }
    li_bar [expr {$middle - 0.085}] [expr {$mirror_bottom + 0.04}] [expr {$middle + 0.085}] [expr {$mirror_top - 0.04}]
    via mcon $middle $mirror_middle
}

# VDD rail over the shared sources
set a1_li1 [lindex $mirror_li($a1_x1,$mirror_middle) 0]
set a2_li2 [lindex $mirror_li($a2_x1,$mirror_middle) 1]
li_bar $a1_li1 [expr {$mirror_middle - 0.085}] $a2_li2 [expr {$mirror_middle + 0.085}]
metal1_rail [expr {$ntap_left_x1 + 0.09}] [expr {$ntap_right_x2 - 0.09}] $mirror_middle

# Y: the gate heads' li column takes in both A1 drains
set y_li_x1 [expr {$y_gate_x - 0.085}]
li_bar $y_li_x1 [expr {$mirror_low - 0.085}] [expr {$y_li_x1 + 0.17}] [expr {$mirror_high + 0.085}]
foreach y [list $mirror_low $mirror_high] {
    li_bar $y_li_x1 [expr {$y - 0.085}] [lindex $mirror_li($a1_x1,$y) 0] [expr {$y + 0.085}]
}

# X: the B stripes bridged on li in both drain rows, joined on metal2
set b1_x1 [lindex $mirror_x 1]
set b2_x1 [lindex $mirror_x 2]
set x_x [expr {($b1_x1 + $mirror_w + $b2_x1) / 2}]
foreach y [list $mirror_low $mirror_high] {
    li_bar [lindex $mirror_li($b1_x1,$y) 0] [expr {$y - 0.085}] [lindex $mirror_li($b2_x1,$y) 1] [expr {$y + 0.085}]
    row_cut $x_x $y
    via via1 $x_x $y
}
rect metal2 [expr {$x_x - 0.16}] [expr {$mirror_low - 0.13}] [expr {$x_x + 0.16}] [expr {$mirror_high + 0.13}]

# A2's two drains joined on metal2
set a2_x [expr {$a2_x1 + $mirror_w / 2}]
foreach y [list $mirror_low $mirror_high] {
    row_cut $a2_x $y
    via via1 $a2_x $y
}
rect metal2 [expr {$a2_x - 0.16}] [expr {$mirror_low - 0.13}] [expr {$a2_x + 0.16}] [expr {$mirror_high + 0.13}]

# ---- Pair drains to the mirror
# Y runs on metal1 along the pair's drain row and rises at both A columns of the mirror.
# X drops from its pair drains onto li between the drain rows and rises between the
# mirror's B stripes.
set a1_x [expr {$a1_x1 + $mirror_w / 2}]
row_cut $a1_x $mirror_low
set y_x1 [expr {$a1_x - 0.115}]
set y_x2 [expr {[lindex $pair_x(A) 1] + 0.2}]
metal1_rail $y_x1 $y_x2 $high_y
foreach x [list $a1_x $a2_x] {
    rect metal1 [expr {$x - 0.115}] $high_y [expr {$x + 0.115}] $mirror_low
}

set x_track [expr {($high_y + 0.085 + $mirror_low - 0.085) / 2}]
set x_drops {}
dict for {role net} $pair_drain {
    foreach middle $pair_x($role) {
        if {$net eq "Y"} {
            row_cut $middle $high_y
        } else {
            li_bar [expr {$middle - 0.085}] $high_y [expr {$middle + 0.085}] [expr {$x_track + 0.1}]
            lappend x_drops $middle
        }
    }
}
set track_x1 [tcl::mathfunc::min $x_x {*}$x_drops]
set track_x2 [tcl::mathfunc::max $x_x {*}$x_drops]
li_bar [expr {$track_x1 - 0.085}] [expr {$x_track - 0.1}] [expr {$track_x2 + 0.085}] [expr {$x_track + 0.1}]
li_bar [expr {$x_x - 0.085}] $x_track [expr {$x_x + 0.085}] $mirror_low

# ---- Ports and the tail's node
label_port VDD 1 metal1 [expr {$ntap_left_x1 + 0.09}] [expr {$mirror_middle - 0.115}] [expr {$ntap_left_x1 + 0.6}] [expr {$mirror_middle + 0.115}]
label_port VSS 2 metal1 [expr {$centre(0) - 0.2}] [expr {$source_y - 0.115}] [expr {$centre(0) + 0.4}] [expr {$source_y + 0.115}]
label_port INP 3 metal2 [expr {$inp_left - 0.16}] [expr {$gate_middle - 0.13}] [expr {$inp_left + 0.16}] [expr {$gate_middle + 0.13}]
label_port INN 4 metal1 [expr {$inn_x - 0.115}] $inn_y1 [expr {$inn_x + 0.115}] $inn_y2
label_port IBIAS 5 metal1 [expr {$pad_x2 + $r1_l}] [expr {$low_y - 0.115}] [expr {$pad_x2 + $r1_l + 0.3}] [expr {$low_y + 0.115}]
label_port X 6 metal2 [expr {$x_x - 0.16}] $mirror_low [expr {$x_x + 0.16}] $mirror_high
label_port Y 7 metal1 $y_x1 [expr {$high_y - 0.115}] [expr {$y_x1 + 0.6}] [expr {$high_y + 0.115}]
label_port VBN 8 metal1 [expr {$vbn_x - 0.115}] [expr {$low_y - 0.115}] $pad_x2 [expr {$low_y + 0.115}]
box values $plate_x1 [expr {$row_a_y - 0.115}] $plate_x2 [expr {$row_a_y + 0.115}]
label COMMON c metal1

drc on
drc check
drc count total
write_cell disc
quit -noprompt
