drc off
units internal
cellname rename (UNNAMED) strongarm_core
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/strongarm_core"}] ;# without extension

# DRAWING PRIMITIVES
# Row geometry is written in a local frame, with the gate channel above the diffusion and the bit
# channel below. Each row maps it to the array by a mirror in x or y and a vertical offset.
set fx 1
set fy 1
set oy 0.0

proc grid {value} {
    return [expr {round($value / 0.005)}]
}

proc rect {layer x1 y1 x2 y2} {
    global fx fy oy
    set ax [expr {$fx * $x1}]
    set bx [expr {$fx * $x2}]
    set ay [expr {$fy * $y1 + $oy}]
    set by [expr {$fy * $y2 + $oy}]
    box values [grid [expr {min($ax, $bx)}]] [grid [expr {min($ay, $by)}]] [grid [expr {max($ax, $bx)}]] [grid [expr {max($ay, $by)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hbar {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vbar {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make
}

# Stacks from local interconnect up, each centred on (x, y)
proc mcon_at {x y} {
    square mcon $x $y 0.17
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.115}] [expr {$x + 0.16}] [expr {$y + 0.115}]
}

proc via1_at {x y} {
    square via1 $x $y 0.26
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    square via2 $x $y 0.28
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.15}] [expr {$x + 0.185}] [expr {$y + 0.15}]
    square m3 $x $y 0.34
}

# Poly contact with its local interconnect pad, the 0.08 um enclosures along the axis named by wide
proc poly_contact {x y wide} {
    square pc $x $y 0.17
    if {$wide eq "x"} {
        rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
        rect li [expr {$x - 0.175}] [expr {$y - 0.085}] [expr {$x + 0.175}] [expr {$y + 0.085}]
    } else {
        rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
        rect li [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
    }
}

# Diffusion contact with a local interconnect pad stretched along y
proc diff_contact {type x y height} {
    set half [expr {$height / 2.0}]
    rect $type [expr {$x - 0.085}] [expr {$y - $half}] [expr {$x + 0.085}] [expr {$y + $half}]
    rect li [expr {$x - 0.085}] [expr {$y - $half - 0.08}] [expr {$x + 0.085}] [expr {$y + $half + 0.08}]
}

# ARRAY DIMENSIONS
set unit_l 0.30
set unit_w 0.42
set switch_l 0.15
set switch_w 0.45
set tail_gap 0.29
set leg_gap 0.42
set drain_gap 0.35
set half_pitch [expr {$tail_gap / 2 + $unit_l + $leg_gap + $switch_l + $drain_gap / 2}]
set halves 25

# A main finger has its drain contact right beside its unit gate. The switch that shares that
# contact stays as far from the unit gate as in a switched finger, for the LVTN spacing.
set main_reach 0.16
set switch_reach [expr {$leg_gap - $main_reach}]

# The end dummies stand on their own diffusion beyond a break, so none of their junctions lands on
# a drain or on TAIL
set end_overhang 0.125
set end_break 0.27
set dummy_offset [expr {2 * $end_overhang + $end_break}]

# Offsets along a half from its tail contact
set at_unit [expr {$tail_gap / 2 + $unit_l / 2}]
set at_leg [expr {$tail_gap / 2 + $unit_l + $leg_gap / 2}]
set at_switch [expr {$tail_gap / 2 + $unit_l + $leg_gap + $switch_l / 2}]

# Local heights. The gate channels of two rows face each other across gate_gap.
set gate_y 0.85
set gate_gap 0.6
set drain_y -0.5
set tie_y 0.5
set bit_track_first -1.0
set bit_pitch 0.4

# Row centres: A and D hold the W side, B and C the R side
set y_b [expr {$bit_pitch / 2 - $bit_track_first + 5 * $bit_pitch}]
set y_a [expr {$y_b + 2 * $gate_y + $gate_gap}]

# PLACEMENT
# Half i runs between contacts i and i + 1. The table is nearly symmetric about the centre half,
# and rows C and D are rows B and A turned about the array centre, so every group of two or more
# units on a side has its centroid at the array centre. The centre half holds the odd unit of the
# fixed group in rows A and B and bit 0 in rows C and D.
set placement {4 MAIN 3 4 MAIN 2 4 FIX MAIN 4 3 1 CENTRE FIX 3 4 MAIN FIX 4 2 MAIN 4 3 MAIN 4}

proc other {side} {
    return [expr {$side eq "W" ? "R" : "W"}]
}

# CONTACT POSITIONS
# Main halves are short, so the positions are summed along the row, which is then shifted to put
# the centre half on the array centre.
proc half_length {index} {
    global placement halves at_switch switch_l drain_gap tail_gap unit_l main_reach switch_reach
    if {[lindex $placement $index] eq "MAIN"} {
        return [expr {$tail_gap / 2 + $unit_l + $main_reach}]
    }
    set partner [expr {$index % 2 == 0 ? $index + 1 : $index - 1}]
    set reach [expr {$partner < $halves && [lindex $placement $partner] eq "MAIN" ? $switch_reach : $drain_gap / 2}]
    return [expr {$at_switch + $switch_l / 2 + $reach}]
}

set contacts {0.0}
for {set i 0} {$i < $halves} {incr i} {
    lappend contacts [expr {[lindex $contacts end] + [half_length $i]}]
}
set centre [expr {$halves / 2}]
set shift [expr {([lindex $contacts $centre] + [lindex $contacts [expr {$centre + 1}]]) / 2}]
set contacts [lmap x $contacts {expr {$x - $shift}}]

# Contact i of a row, from the left of its local frame. Even contacts go to TAIL, odd ones to the drain.
proc contact_x {index} {
    return [lindex $::contacts $index]
}

# NETS
proc input_net {side} {
    return [expr {$side eq "W" ? "INW" : "INR"}]
}

proc switch_net {side group} {
    if {$group eq "FIX"} {
        return [expr {$side eq "W" ? "VSS" : "VDD"}]
    }
    return [expr {$side eq "W" ? "BITB\[$group\]" : "BIT\[$group\]"}]
}

# Bit tracks from the row outwards, the busiest first
set bit_groups {4 FIX 3 2 1 0}
proc bit_y {group} {
    global bit_groups bit_track_first bit_pitch
    return [expr {$bit_track_first - [lsearch -exact $bit_groups $group] * $bit_pitch}]
}

# Straps beyond the row ends: W nets on the left, R nets on the right, inputs nearest the rows
set row_end [expr {max(-[contact_x 0], [contact_x $halves]) + $dummy_offset + $half_pitch + $end_overhang}]
set gate_strap_x [expr {$row_end + 0.65}]
set bit_strap_x [expr {$gate_strap_x + 0.7}]
set strap_pitch 0.5
proc strap_x {net} {
    global bit_groups bit_strap_x gate_strap_x strap_pitch
    foreach side {W R} sign {-1 1} {
        if {$net eq [input_net $side]} {
            return [expr {$sign * $gate_strap_x}]
        }
        set index [lsearch -exact [lmap group $bit_groups {switch_net $side $group}] $net]
        if {$index >= 0} {
            return [expr {$sign * ($bit_strap_x + $index * $strap_pitch)}]
        }
    }
    error "no strap for $net"
}

# ONE HALF
# From its tail contact towards its drain contact: unit gate, leg, switch gate. A main finger has
# no switch and ends on its drain contact right after the unit gate. An end dummy ties all of its
# contacts and gates to a substrate tap of its own, so LVS drops both of its devices and their
# junctions stay off the drains and TAIL. Diffusion is painted for every half before any contact.
proc draw_half {pass x_tail xd side group} {
    global unit_l unit_w switch_l switch_w at_unit at_leg at_switch main_reach end_overhang
    global gate_y drain_y tie_y tracks track_y
    set dir [expr {$xd > $x_tail ? 1 : -1}]
    set xu [expr {$x_tail + $dir * $at_unit}]
    set xl [expr {$x_tail + $dir * $at_leg}]
    set xs [expr {$x_tail + $dir * $at_switch}]
    set uw [expr {$unit_w / 2}]
    set sw [expr {$switch_w / 2}]

    if {$pass eq "diffusion"} {
        # Narrower under the unit than under the switch. The step sits near the unit, since the
        # switch needs 0.25 um of its full width beyond its gate.
        set step [expr {$xu + $dir * ($unit_l / 2 + $main_reach)}]
        rect ndiff $x_tail -$uw $step $uw
        if {$group ne "MAIN"} {
            rect ndiff $step -$sw $xd $sw
        }
        if {$group eq "END"} {
            rect ndiff $xd -$sw [expr {$xd + $dir * $end_overhang}] $sw
            rect ndiff $x_tail -$uw [expr {$x_tail - $dir * $end_overhang}] $uw
        }
        return
    }

    diff_contact ndc $xd 0 0.17
    if {$group eq "END"} {
        set end_y [expr {$tie_y - 0.015}]
        rect poly [expr {$xu - $unit_l / 2}] [expr {-$uw - 0.13}] [expr {$xu + $unit_l / 2}] [expr {$end_y + 0.165}]
        rect poly [expr {$xs - $switch_l / 2}] [expr {-$tie_y - 0.165}] [expr {$xs + $switch_l / 2}] [expr {$sw + 0.13}]
        rect nfetlvt [expr {$xu - $unit_l / 2}] -$uw [expr {$xu + $unit_l / 2}] $uw
        rect nfet [expr {$xs - $switch_l / 2}] -$sw [expr {$xs + $switch_l / 2}] $sw
        diff_contact ndc $x_tail 0 0.17
        diff_contact ndc $xl 0 0.17
        poly_contact $xs -$tie_y y
        poly_contact $xu $end_y y
        rect li [expr {$xl - $dir * 0.085}] [expr {-$tie_y - 0.085}] [expr {$xd + $dir * 0.085}] 0.165
        rect li [expr {$x_tail - $dir * 0.085}] -0.165 [expr {$xl + $dir * 0.085}] [expr {$end_y + 0.085}]

        # Tap below the unit gate
        set tap_y [expr {-$tie_y - 0.25}]
        rect psd [expr {$xu - 0.225}] [expr {$tap_y - 0.225}] [expr {$xu + 0.225}] [expr {$tap_y + 0.225}]
        square psc $xu $tap_y 0.17
        vbar li $xu [expr {$tap_y - 0.165}] -0.165 0.17
        return
    }

    # Unit gate up to the gate track
    rect poly [expr {$xu - $unit_l / 2}] [expr {-$uw - 0.13}] [expr {$xu + $unit_l / 2}] [expr {$gate_y + 0.135}]
    rect nfetlvt [expr {$xu - $unit_l / 2}] -$uw [expr {$xu + $unit_l / 2}] $uw
    poly_contact $xu $gate_y x
    mcon_at $xu $gate_y
    lappend tracks([input_net $side]) $xu
    set track_y([input_net $side]) $gate_y

    # Switch gate down to its bit track
    if {$group ne "MAIN"} {
        set y [bit_y $group]
        rect poly [expr {$xs - $switch_l / 2}] [expr {$y - 0.165}] [expr {$xs + $switch_l / 2}] [expr {$sw + 0.13}]
        rect nfet [expr {$xs - $switch_l / 2}] -$sw [expr {$xs + $switch_l / 2}] $sw
        poly_contact $xs $y y
        square mcon $xs $y 0.17
        lappend tracks([switch_net $side $group]) $xs
        set track_y([switch_net $side $group]) $y
    }

    # Drain contact down to the drain track on metal 3
    vbar li $xd 0 [expr {$drain_y - 0.085}] 0.17
    mcon_at $xd $drain_y
    via1_at $xd $drain_y
    via2_at $xd $drain_y
}

# ONE ROW
# Tracks run from their strap to the last contact on them
proc draw_row {side groups} {
    global halves fx tracks track_y drain_y half_pitch dummy_offset end_overhang unit_w switch_w
    array unset tracks
    array unset track_y

    set first [contact_x 0]
    set last [contact_x $halves]
    foreach pass {diffusion wiring} {
        draw_half $pass [expr {$first - $dummy_offset}] [expr {$first - $dummy_offset - $half_pitch}] $side END
        draw_half $pass [expr {$last + $dummy_offset + $half_pitch}] [expr {$last + $dummy_offset}] $side END
        for {set i 0} {$i < $halves} {incr i} {
            set group [lindex $groups $i]
            set left [contact_x $i]
            set right [contact_x [expr {$i + 1}]]
            if {$i % 2 == 0} {
                draw_half $pass $left $right $side $group
            } else {
                draw_half $pass $right $left $side $group
            }
        }
    }
    rect ndiff [expr {$first - $end_overhang}] [expr {-$unit_w / 2}] $first [expr {$unit_w / 2}]
    rect ndiff $last [expr {-$switch_w / 2}] [expr {$last + $end_overhang}] [expr {$switch_w / 2}]

    # Tail contacts on a metal 1 line along the diffusion
    for {set i 0} {$i <= $halves} {incr i 2} {
        set x [contact_x $i]
        diff_contact ndc $x 0 0.17
        mcon_at $x 0
    }
    hbar m1 [expr {[contact_x 0] - 0.2}] [expr {[contact_x [expr {$halves - 1}]] + 0.2}] 0 0.14
    hbar m3 [contact_x 1] [contact_x $halves] $drain_y 0.34

    foreach net [array names tracks] {
        set x [expr {$fx * [strap_x $net]}]
        set xs [concat $tracks($net) $x]
        set width [expr {$net eq [input_net $side] ? 0.14 : 0.23}]
        hbar m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] $track_y($net) $width
        via1_at $x $track_y($net)
    }
}

# ROWS
set row_w [lmap group $placement {expr {$group eq "CENTRE" ? "FIX" : $group}}]
set row_wb [lmap group $placement {expr {$group eq "CENTRE" ? "0" : $group}}]
foreach {name side groups x_sign y_sign y_centre} [list \
        A W $row_w 1 -1 $y_a \
        B R $row_w 1 1 $y_b \
        C R $row_wb -1 -1 [expr {-$y_b}] \
        D W $row_wb -1 1 [expr {-$y_a}]] {
    set fx $x_sign
    set fy $y_sign
    set oy $y_centre
    draw_row $side $groups
}
set fx 1
set fy 1
set oy 0.0
# STRAPS AND TAP RAILS
# Each strap spans the tracks of its net in both of its rows
proc row_y {side local_y} {
    global y_a y_b
    return [expr {$side eq "W" ? $y_a - $local_y : $y_b + $local_y}]
}
foreach side {W R} {
    set strap_top([input_net $side]) [row_y $side $gate_y]
    foreach group $bit_groups {
        set strap_top([switch_net $side $group]) [row_y $side [bit_y $group]]
    }
}
set rail_y [expr {[row_y W [bit_y 0]] + 0.8}]
set rail_x1 [expr {[strap_x VSS] - 0.3}]
set rail_x2 [expr {$row_end + 0.3}]
set strap_top(VSS) $rail_y

foreach net [array names strap_top] {
    if {$net ne "VDD"} {
        set x [strap_x $net]
        vbar m2 $x [expr {-$strap_top($net) - 0.16}] [expr {$strap_top($net) + 0.16}] 0.30
    }
}
foreach net {INW INR} {
    set x [strap_x $net]
    port_label $net m2 [expr {$x - 0.15}] -0.1 [expr {$x + 0.15}] 0.1
}
foreach group {4 3 2 1 0} {
    foreach side {W R} {
        set net [switch_net $side $group]
        set x [strap_x $net]
        port_label $net m2 [expr {$x - 0.15}] -0.1 [expr {$x + 0.15}] 0.1
    }
}

# Substrate tap rails above and below the array
proc tap_rail {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.225}] $x2 [expr {$y + 0.225}]
    for {set x [expr {$x1 + 0.2}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.5}]} {
        square psc $x $y 0.17
    }
    hbar li $x1 $x2 $y 0.25
    for {set x [expr {$x1 + 0.2}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.5}]} {
        square mcon $x $y 0.17
    }
    hbar m1 $x1 $x2 $y 0.30
}
tap_rail $rail_x1 $rail_x2 $rail_y
tap_rail $rail_x1 $rail_x2 -$rail_y

# The dummy W switches take their gate from the VSS strap, which also joins the two rails
set x [strap_x VSS]
via1_at $x $rail_y
via1_at $x -$rail_y
port_label VSS m1 [expr {$rail_x1 + 0.3}] [expr {-$rail_y - 0.15}] [expr {$rail_x1 + 0.8}] [expr {-$rail_y + 0.15}]

# Drain and tail straps run up to the latch on metal 2. The tail strap runs on the array centre.
# A drain strap takes the first place beyond the latch's output jumpers where it crosses every
# row, in either orientation, over a leg, clear of the drain vias and of the gates.
proc over_legs {x} {
    global halves placement at_unit at_switch unit_l switch_l
    foreach position [list $x [expr {-$x}]] {
        for {set i 0} {$i < $halves} {incr i} {
            if {abs($position - [contact_x $i]) < 0.52 && $i % 2 == 1} {
                return 0
            }
            set tail [contact_x [expr {$i % 2 == 0 ? $i : $i + 1}]]
            set dir [expr {$i % 2 == 0 ? 1 : -1}]
            if {abs($position - $tail - $dir * $at_unit) < $unit_l / 2 + 0.1} {
                return 0
            }
            if {[lindex $placement $i] ne "MAIN" && abs($position - $tail - $dir * $at_switch) < $switch_l / 2 + 0.1} {
                return 0
            }
        }
        if {abs($position - [contact_x $halves]) < 0.52} {
            return 0
        }
    }
    return 1
}
set drain_strap_x 4.0
while {![over_legs $drain_strap_x]} {
    set drain_strap_x [expr {$drain_strap_x + 0.01}]
}

# LATCH
# Above the array, W devices to the left and their R twins mirrored to the right. Every terminal
# leaves its device as a vertical stub and lands with an mcon on its own horizontal line. The line
# order turns into itself under a half turn with W and R swapped, so OUTW and OUTR see the same
# neighbours (PHI between them, each drain line beside its own output). Below the NMOS row the two
# drain lines share one height, DRAINW on the left and DRAINR on the right.
set base [expr {$rail_y}]
set y_tail [expr {$base + 0.6}]
set y_drainw [expr {$base + 1.0}]
set y_drainr $y_drainw
set y_nmos [expr {$base + 2.4}]
set y_outw_n [expr {$base + 3.6}]
set y_phi_n [expr {$base + 4.0}]
set y_outr_n [expr {$base + 4.4}]
set y_drainr_p [expr {$base + 5.0}]
set y_outr_p [expr {$base + 5.4}]
set y_phi_p [expr {$base + 5.8}]
set y_outw_p [expr {$base + 6.2}]
set y_drainw_p [expr {$base + 6.6}]
set y_pmos [expr {$base + 7.7}]
set y_vdd [expr {$base + 8.9}]

# A single finger: source on the side given by s_dir, gate taken out beyond the diffusion on the
# gate side (up or down) and moved over the source column, where the source stub is absent.
proc finger {diff contact gate x w s_dir gate_dir} {
    set y [set ::y_[expr {$diff eq "pdiff" ? "pmos" : "nmos"}]]
    set hw [expr {$w / 2}]
    set xs [expr {$x + $s_dir * 0.22}]
    set xd [expr {$x - $s_dir * 0.22}]
    rect $diff [expr {$x - 0.365}] [expr {$y - $hw}] [expr {$x + 0.365}] [expr {$y + $hw}]
    set edge [expr {$y + $gate_dir * $hw}]
    set bar [expr {$edge + $gate_dir * 0.15}]
    set bar2 [expr {$edge + $gate_dir * 0.30}]
    rect poly [expr {$x - 0.075}] [expr {$y - $gate_dir * ($hw + 0.13)}] [expr {$x + 0.075}] $bar2
    rect poly [expr {min($x, $xs) - 0.075}] $bar [expr {max($x, $xs) + 0.075}] $bar2
    rect $gate [expr {$x - 0.075}] [expr {$y - $hw}] [expr {$x + 0.075}] [expr {$y + $hw}]
    diff_contact $contact $xs $y [expr {$w - 0.12}]
    diff_contact $contact $xd $y [expr {$w - 0.12}]
    return [list $xs $xd $bar2]
}

# A stub that ends on a tap row joins its local interconnect, whose own mcons carry it up
proc stub {x y_from y_to {land 1}} {
    vbar li $x $y_from [expr {$y_to + ($y_to > $y_from ? 0.085 : -0.085)}] 0.17
    if {$land} {
        square mcon $x $y_to 0.17
    }
}

proc gate_stub {x y_from y_to} {
    vbar poly $x $y_from $y_to 0.15
    poly_contact $x $y_to y
    square mcon $x $y_to 0.17
}

# PMOS: source up to VDD, drain and gate down to the upper lines
foreach sign {-1 1} side {W R} {
    set o [expr {$side eq "W" ? "R" : "W"}]
    foreach {x w drain gate} [list 3.0 0.84 DRAIN$side phi_p 1.9 0.84 OUT$side phi_p 0.8 1.0 OUT$side out[string tolower $o]_p] {
        lassign [finger pdiff pdc pfet [expr {$sign * $x}] $w $sign -1] xs xd bar
        stub $xs $y_pmos $y_vdd 0
        stub $xd $y_pmos [set y_[string tolower $drain]_p]
        gate_stub $xs $bar [set y_$gate]
    }
}

# Cross NMOS: drain and gate up to the lower lines, source down to its drain line
foreach sign {-1 1} side {W R} {
    set o [expr {$side eq "W" ? "R" : "W"}]
    lassign [finger ndiff ndc nfet [expr {$sign * 2.4}] 1.0 $sign 1] xs xd bar
    stub $xd $y_nmos [set y_out[string tolower $side]_n]
    stub $xs $y_nmos [set y_drain[string tolower $side]]
    gate_stub $xs $bar [set y_out[string tolower $o]_n]
}

# Tail: six fingers on one diffusion, gates joined by a poly bar above it
set hw 0.5
rect ndiff -1.465 [expr {$y_nmos - $hw}] 1.465 [expr {$y_nmos + $hw}]
for {set i 0} {$i < 7} {incr i} {
    set x [expr {-1.32 + 0.44 * $i}]
    diff_contact ndc $x $y_nmos 0.88
    if {$i % 2 == 0} {
        stub $x $y_nmos $rail_y 0
    } else {
        stub $x $y_nmos $y_tail
    }
}
for {set i 0} {$i < 6} {incr i} {
    set x [expr {-1.1 + 0.44 * $i}]
    rect poly [expr {$x - 0.075}] [expr {$y_nmos - $hw - 0.13}] [expr {$x + 0.075}] [expr {$y_nmos + $hw + 0.3}]
    rect nfet [expr {$x - 0.075}] [expr {$y_nmos - $hw}] [expr {$x + 0.075}] [expr {$y_nmos + $hw}]
}
rect poly -1.175 [expr {$y_nmos + $hw + 0.15}] 1.175 [expr {$y_nmos + $hw + 0.3}]
foreach x {-0.66 0.66} {
    gate_stub $x [expr {$y_nmos + $hw + 0.3}] $y_phi_n
}

# Lines
hbar m1 -3.4 3.4 $y_phi_p 0.23
hbar m1 -3.8 1.2 $y_outw_p 0.23
hbar m1 -1.2 3.8 $y_outr_p 0.23
hbar m1 [expr {-$drain_strap_x - 0.2}] -2.6 $y_drainw_p 0.23
hbar m1 2.6 [expr {$drain_strap_x + 0.2}] $y_drainr_p 0.23
hbar m1 -0.9 0.9 $y_phi_n 0.23
hbar m1 -3.8 2.8 $y_outw_n 0.23
hbar m1 -2.8 3.8 $y_outr_n 0.23
hbar m1 -1.05 1.05 $y_tail 0.23
hbar m1 [expr {-$drain_strap_x - 0.2}] -2.45 $y_drainw 0.23
hbar m1 2.45 [expr {$drain_strap_x + 0.2}] $y_drainr 0.23

# Jumpers between the upper and lower lines. The drain straps from the array carry on as the
# drain jumpers.
foreach {x y1 y2} [list 0 $y_phi_n $y_phi_p -3.6 $y_outw_n $y_outw_p 3.6 $y_outr_n $y_outr_p] {
    via1_at $x $y1
    via1_at $x $y2
    vbar m2 $x $y1 $y2 0.30
}

# Supply: n-well with its tap row, the VDD line over it
rect nwell -3.75 [expr {$y_pmos - 0.9}] 3.75 [expr {$y_vdd + 0.45}]
rect nsd -3.4 [expr {$y_vdd - 0.225}] 3.4 [expr {$y_vdd + 0.225}]
for {set x -3.2} {$x < 3.25} {set x [expr {$x + 0.5}]} {
    square nsc $x $y_vdd 0.17
}
hbar li -3.4 3.4 $y_vdd 0.25
for {set x -3.2} {$x < 3.25} {set x [expr {$x + 0.5}]} {
    square mcon $x $y_vdd 0.17
}
set vdd_x [strap_x VDD]
hbar m1 -3.4 [expr {$vdd_x + 0.3}] $y_vdd 0.30
via1_at $vdd_x $y_vdd
vbar m2 $vdd_x [expr {-$strap_top(VDD)}] $y_vdd 0.30
port_label VDD m1 -0.5 [expr {$y_vdd - 0.15}] 0.5 [expr {$y_vdd + 0.15}]

# DRAIN AND TAIL STRAPS
foreach {x side top} [list [expr {-$drain_strap_x}] W $y_drainw_p $drain_strap_x R $y_drainr_p] {
    set y [row_y $side $drain_y]
    via2_at $x $y
    via2_at $x -$y
    via1_at $x [expr {$side eq "W" ? $y_drainw : $y_drainr}]
    via1_at $x $top
    vbar m2 $x [expr {-$y}] $top 0.20
}
foreach side {W R} {
    via1_at 0 [row_y $side 0]
    via1_at 0 [expr {-[row_y $side 0]}]
}
via1_at 0 $y_tail
vbar m2 0 [expr {-[row_y W 0]}] $y_tail 0.20

port_label PHI m1 -0.5 [expr {$y_phi_p - 0.1}] 0.5 [expr {$y_phi_p + 0.1}]
port_label OUTW m1 -1.0 [expr {$y_outw_p - 0.1}] -0.2 [expr {$y_outw_p + 0.1}]
port_label OUTR m1 0.2 [expr {$y_outr_p - 0.1}] 1.0 [expr {$y_outr_p + 0.1}]

# OUTPUT
select top cell
cd [file dirname $out]
save [file tail $out]
gds write [file tail $out]
quit -noprompt
