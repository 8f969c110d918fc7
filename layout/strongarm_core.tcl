drc off
units internal
cellname rename (UNNAMED) strongarm_core
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/strongarm_core"}] ;# without extension

# DRAWING PRIMITIVES
# Row geometry is written in a local frame. The second row is the first turned by 180 degrees about
# the array centre, so every coordinate goes through the transform below.
set flip 1
set shift 0.0

proc grid {value} {
    return [expr {round($value / 0.005)}]
}

proc rect {layer x1 y1 x2 y2} {
    global flip shift
    set ax [expr {$flip * $x1}]
    set bx [expr {$flip * $x2}]
    set ay [expr {$flip * ($y1 + $shift)}]
    set by [expr {$flip * ($y2 + $shift)}]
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
    square m3 $x $y 0.40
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
set drain_gap 0.34
set half_pitch [expr {$tail_gap / 2 + $unit_l + $leg_gap + $switch_l + $drain_gap / 2}]
set pairs 25
set row_y 1.9

# Offsets along a half from its tail contact
set at_unit [expr {$tail_gap / 2 + $unit_l / 2}]
set at_leg [expr {$tail_gap / 2 + $unit_l + $leg_gap / 2}]
set at_switch [expr {$tail_gap / 2 + $unit_l + $leg_gap + $switch_l / 2}]
set at_drain $half_pitch

# Local heights, with up pointing at the gate channel
set drain_track 0.44
set gate_track_near 0.87
set gate_track_far 1.55
set tie_y 0.5
set bit_track_first -1.0
set bit_pitch 0.4

proc tail_x {index} {
    global half_pitch pairs
    return [expr {($index - $pairs / 2.0) * 2 * $half_pitch}]
}

# PLACEMENT
# Row 0, half by half from the left. The couples are mirror pairs of pairs (k and 24 - k) with the
# same side and groups, so every group of 2 or more units has its centroid at the array centre once
# row 1, the 180 degree turn of row 0 with the sides swapped, is added.
set couples {
    {R FIX MAIN} {W MAIN 4} {R 4 3} {W 4 3} {R MAIN 4} {W 2 MAIN}
    {R 4 2} {W 3 4} {R 3 MAIN} {W MAIN 4} {R 4 FIX}
}
set row0 [lrepeat 50 {}]
set k 0
foreach couple $couples {
    lassign $couple side outer inner
    lset row0 [expr {2 * $k}] [list $side $outer]
    lset row0 [expr {2 * $k + 1}] [list $side $inner]
    lset row0 [expr {49 - 2 * $k}] [list $side $outer]
    lset row0 [expr {48 - 2 * $k}] [list $side $inner]
    incr k
}
# Centre pairs hold the odd groups
lset row0 22 {W FIX}
lset row0 23 {W 1}
lset row0 24 {R 1}
lset row0 25 {R 0}
lset row0 26 {W FIX}
lset row0 27 {W FIX}

proc other {side} {
    return [expr {$side eq "W" ? "R" : "W"}]
}

# NETS
proc switch_net {side group} {
    if {$group eq "FIX"} {
        return [expr {$side eq "W" ? "VSS" : "VDD"}]
    }
    return [expr {$side eq "W" ? "BITB\[$group\]" : "BIT\[$group\]"}]
}

# Bit tracks of a row, from the row outwards. The other row has the same order with the sides swapped.
set bit_groups {4 3 2 1 0 FIX}
proc bit_tracks {side} {
    global bit_groups
    set tracks {}
    foreach group $bit_groups {
        lappend tracks [switch_net $side $group] [switch_net [other $side] $group]
    }
    return $tracks
}

# Straps beyond the row ends: gate inputs first, then the bit lines, W nets on the left
set row_end [expr {[tail_x 0] - $half_pitch - 0.145}]
set gate_strap_x [expr {$row_end - 0.65}]
set bit_strap_x [expr {$gate_strap_x - 0.7}]
set strap_pitch 0.5
proc strap_x {net} {
    global bit_groups bit_strap_x strap_pitch
    foreach side {W R} sign {1 -1} {
        set index [lsearch -exact [lmap group $bit_groups {switch_net $side $group}] $net]
        if {$index >= 0} {
            return [expr {$sign * ($bit_strap_x - $index * $strap_pitch)}]
        }
    }
    error "no strap for $net"
}

# ONE HALF OF A PAIR
# Along dir from the shared tail contact: unit gate, leg, switch gate, drain contact. A main finger
# ties its leg and switch gate to the drain, and an end dummy ties everything to TAIL, so LVS drops
# both dummy devices. Diffusion is painted for every half before any contact.
proc draw_half {pass x_tail dir side group} {
    global unit_l unit_w switch_l switch_w at_unit at_leg at_switch at_drain
    global drain_track gate_track_near gate_track_far tie_y bit_track_first bit_pitch row_tracks up_side
    set xu [expr {$x_tail + $dir * $at_unit}]
    set xl [expr {$x_tail + $dir * $at_leg}]
    set xs [expr {$x_tail + $dir * $at_switch}]
    set xd [expr {$x_tail + $dir * $at_drain}]
    set uw [expr {$unit_w / 2}]
    set sw [expr {$switch_w / 2}]

    if {$pass eq "diffusion"} {
        # Narrower under the unit than under the switch. The step sits near the unit, since the
        # switch needs 0.25 um of its full width beyond its gate.
        set step [expr {$xu + $dir * ($unit_l / 2 + 0.16)}]
        rect ndiff $x_tail -$uw $step $uw
        rect ndiff $step -$sw $xd $sw
        if {$group eq "END"} {
            rect ndiff $xd -$sw [expr {$xd + $dir * 0.145}] $sw
        }
        return
    }

    # Unit gate toward the gate channel, switch gate toward the bit channel
    set gate_y [expr {$side eq $up_side ? $gate_track_far : $gate_track_near}]
    set drain_y [expr {$side eq $up_side ? $drain_track : -$drain_track}]
    set end_y [expr {$tie_y - 0.015}]
    switch $group {
        END {
            set unit_top [expr {$end_y + 0.165}]
            set switch_bottom [expr {-$tie_y - 0.165}]
        }
        MAIN {
            set unit_top [expr {$gate_y + 0.135}]
            set switch_bottom [expr {-$tie_y - 0.165}]
        }
        default {
            set unit_top [expr {$gate_y + 0.135}]
            set bit_y [expr {$bit_track_first - [lsearch -exact $row_tracks [switch_net $side $group]] * $bit_pitch}]
            set switch_bottom [expr {$bit_y - 0.165}]
        }
    }
    rect poly [expr {$xu - $unit_l / 2}] [expr {-$uw - 0.13}] [expr {$xu + $unit_l / 2}] $unit_top
    rect poly [expr {$xs - $switch_l / 2}] $switch_bottom [expr {$xs + $switch_l / 2}] [expr {$sw + 0.13}]
    rect nfetlvt [expr {$xu - $unit_l / 2}] -$uw [expr {$xu + $unit_l / 2}] $uw
    rect nfet [expr {$xs - $switch_l / 2}] -$sw [expr {$xs + $switch_l / 2}] $sw
    diff_contact ndc $xd 0 0.17

    switch $group {
        END {
            diff_contact ndc $xl 0 0.17
            poly_contact $xs -$tie_y y
            poly_contact $xu $end_y y
            rect li [expr {$xl - $dir * 0.085}] [expr {-$tie_y - 0.085}] [expr {$xd + $dir * 0.085}] 0.165
            rect li [expr {$x_tail - $dir * 0.085}] -0.165 [expr {$xl + $dir * 0.085}] [expr {$end_y + 0.085}]
            return
        }
        MAIN {
            diff_contact ndc $xl 0 0.17
            poly_contact $xs -$tie_y y
            rect li [expr {$xl - $dir * 0.085}] [expr {-$tie_y - 0.085}] [expr {$xd + $dir * 0.085}] 0.165
        }
        default {
            poly_contact $xs $bit_y y
            square mcon $xs $bit_y 0.17
        }
    }
    vbar li $xd 0 [expr {$drain_y + ($drain_y > 0 ? 0.085 : -0.085)}] 0.17
    mcon_at $xd $drain_y
    via1_at $xd $drain_y
    poly_contact $xu $gate_y x
    mcon_at $xu $gate_y
}

# ONE ROW
proc draw_row {content} {
    global pairs half_pitch gate_strap_x bit_track_first bit_pitch flip
    global gate_track_near gate_track_far drain_track row_tracks

    foreach pass {diffusion wiring} {
        draw_half $pass [tail_x 0] -1 W END
        draw_half $pass [tail_x $pairs] 1 W END
        for {set h 0} {$h < 2 * $pairs} {incr h} {
            lassign [lindex $content $h] side group
            set k [expr {$h / 2}]
            if {$h % 2 == 0} {
                draw_half $pass [tail_x $k] 1 $side $group
            } else {
                draw_half $pass [tail_x [expr {$k + 1}]] -1 $side $group
            }
        }
    }

    # Tail contacts land on the TAIL line over the row, on metal 1 to keep it away from the drain
    # tracks on metal 2 above and below
    set left [expr {[tail_x 0] - 0.2}]
    set right [expr {[tail_x $pairs] + 0.2}]
    for {set k 0} {$k <= $pairs} {incr k} {
        set x [tail_x $k]
        diff_contact ndc $x 0 0.17
        square mcon $x 0 0.17
    }
    hbar m1 $left $right 0 0.23
    hbar m2 $left $right $drain_track 0.14
    hbar m2 $left $right -$drain_track 0.14

    # Gate channel: the far track runs to the strap on the left, the near one to the right
    hbar m1 $gate_strap_x $right $gate_track_far 0.14
    via1_at $gate_strap_x $gate_track_far
    hbar m1 $left [expr {-$gate_strap_x}] $gate_track_near 0.14
    via1_at [expr {-$gate_strap_x}] $gate_track_near

    # Bit channel: each track runs to its own strap
    set y $bit_track_first
    foreach net $row_tracks {
        set x [expr {$flip * [strap_x $net]}]
        if {$x < 0} {
            hbar m1 $x $right $y 0.23
        } else {
            hbar m1 $left $x $y 0.23
        }
        via1_at $x $y
        set y [expr {$y - $bit_pitch}]
    }
}

# ROWS
# Row 1 is row 0 turned about the array centre with W and R swapped, so the rows share one drawing
# in the local frame of row 0 and every W device has its R twin at the opposite point.
set shift [expr {-$row_y}]
set flip 1
set up_side W
set row_tracks [bit_tracks W]
draw_row $row0
set flip -1
set up_side R
set row_tracks [bit_tracks R]
draw_row [lmap half $row0 {list [other [lindex $half 0]] [lindex $half 1]}]
set flip 1
set shift 0.0

# STRAPS AND TAP RAILS
set bit_last [expr {$row_y - $bit_track_first + 11 * $bit_pitch}]
set rail_y [expr {$bit_last + 0.8}]
set rail_x1 [expr {[strap_x VSS] - 0.3}]
set rail_x2 [expr {-$row_end + 0.3}]

# Gate straps: INW at the left, INR at the right
vbar m2 $gate_strap_x [expr {-$row_y + $gate_track_far}] [expr {$row_y - $gate_track_near}] 0.30
vbar m2 [expr {-$gate_strap_x}] [expr {-$row_y + $gate_track_near}] [expr {$row_y - $gate_track_far}] 0.30
port_label INW m2 [expr {$gate_strap_x - 0.15}] -0.1 [expr {$gate_strap_x + 0.15}] 0.1
port_label INR m2 [expr {-$gate_strap_x - 0.15}] -0.1 [expr {-$gate_strap_x + 0.15}] 0.1

# Bit straps span both bit channels
foreach group $bit_groups {
    foreach side {W R} {
        set net [switch_net $side $group]
        set x [strap_x $net]
        vbar m2 $x [expr {-$bit_last - 0.16}] [expr {$bit_last + 0.16}] 0.30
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
vbar m2 $x -$rail_y $rail_y 0.30
via1_at $x $rail_y
via1_at $x -$rail_y
port_label VSS m1 [expr {$rail_x1 + 0.3}] [expr {-$rail_y - 0.15}] [expr {$rail_x1 + 0.8}] [expr {-$rail_y + 0.15}]
foreach group {4 3 2 1 0} {
    foreach side {W R} {
        set net [switch_net $side $group]
        set x [strap_x $net]
        port_label $net m2 [expr {$x - 0.15}] -0.1 [expr {$x + 0.15}] 0.1
    }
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
hbar m1 -4.35 -2.6 $y_drainw_p 0.23
hbar m1 2.6 4.35 $y_drainr_p 0.23
hbar m1 -0.9 0.9 $y_phi_n 0.23
hbar m1 -3.8 2.8 $y_outw_n 0.23
hbar m1 -2.8 3.8 $y_outr_n 0.23
hbar m1 -5.55 5.55 $y_tail 0.23
hbar m1 -7.9 -2.45 $y_drainw 0.23
hbar m1 2.45 7.9 $y_drainr 0.23

# Jumpers between the upper and lower lines
set strap_w [expr {0.005 * [grid [expr {[tail_x 11] - $half_pitch / 2}]]}]
set strap_t [expr {0.005 * [grid [expr {[tail_x 10] + $half_pitch / 2}]]}]
set strap_r [expr {0.005 * [grid [expr {[tail_x 9] + $half_pitch / 2}]]}]
foreach {x y1 y2} [list 0 $y_phi_n $y_phi_p -3.6 $y_outw_n $y_outw_p 3.6 $y_outr_n $y_outr_p \
                       $strap_w $y_drainw $y_drainw_p [expr {-$strap_w}] $y_drainr $y_drainr_p] {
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
vbar m2 $vdd_x [expr {-$bit_last - 0.16}] $y_vdd 0.30
port_label VDD m1 -0.5 [expr {$y_vdd - 0.15}] 0.5 [expr {$y_vdd + 0.15}]

# Drain and tail straps from the rows to the latch lines, on metal 3 over everything else
# Each lands midway between a tail and a drain contact, clear of the rows' own vias
foreach {x net} [list $strap_w drainw $strap_r drainw [expr {-$strap_w}] drainr [expr {-$strap_r}] drainr \
                     $strap_t tail [expr {-$strap_t}] tail] {
    switch $net {
        drainw { set rows [list [expr {-$row_y + $drain_track}] [expr {$row_y + $drain_track}]] }
        drainr { set rows [list [expr {-$row_y - $drain_track}] [expr {$row_y - $drain_track}]] }
        tail { set rows [list -$row_y $row_y] }
    }
    set top [set y_$net]
    foreach y $rows {
        via2_at $x $y
        if {$net eq "tail"} {
            via1_at $x $y
        }
    }
    via2_at $x $top
    via1_at $x $top
    vbar m3 $x [lindex $rows 0] $top 0.40
}

port_label PHI m1 -0.5 [expr {$y_phi_p - 0.1}] 0.5 [expr {$y_phi_p + 0.1}]
port_label OUTW m1 -1.0 [expr {$y_outw_p - 0.1}] -0.2 [expr {$y_outw_p + 0.1}]
port_label OUTR m1 0.2 [expr {$y_outr_p - 0.1}] 1.0 [expr {$y_outr_p + 0.1}]

# OUTPUT
select top cell
cd [file dirname $out]
save [file tail $out]
gds write [file tail $out]
quit -noprompt
