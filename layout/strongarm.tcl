# sizes as in xschem/strongarm.sch: total width and length in um, fingers
set pair {w 64 l 1.5 ng 8}
set riso {w 1 l 29}
set latch_n {w 8 l 1 ng 2}
set latch_p {w 4 l 1}

# drawing choices: % of each finger contacted, via cuts on each strip and track, drain strip
# width; the pair carries only the tail's few uA
set rows {pair {cover 40 cuts 1 strip 0.26}}
set cover 40
set bar_gap 0.75       ;# between the gate bars of M1 and M2
set quad_x 8.6         ;# centres of the two resistor columns
set x_latch 2.9        ;# M3 and M4 centres
set x_reset 5.235      ;# MR3 and MR4 centres, drains over the pair's tracks
set x_buffer 7.0       ;# output buffer centres
set pitch 1.21         ;# gate columns of the logic
set track_pitch 0.62

set out [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out
drc off
load strongarm
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# drains of a common-centroid pair (A, B) over the diffusion strips, S for source
proc centroid_strips {ng} {
    if {$ng % 4 != 0} {error "the pair row needs a finger count divisible by 4, not $ng"}
    set strips S
    for {set i 0} {$i < $ng} {incr i} {lappend strips [lindex {A B B A} [expr {$i % 4}]] S}
    return $strips
}

proc finger_owner {strips i} {
    set left [lindex $strips $i]
    return [expr {$left eq "S" ? [lindex $strips [expr {$i + 1}]] : $left}]
}

# common-centroid row at (x, y) sharing its source, a dummy at each end on the source;
# tracks A above the contacts, S through them and B below; both gate bars below the row,
# B on the outer one
proc pair_row {name kind size x y} {
    global bar_gap
    dict with ::rows $name {}
    set ng [dict get $size ng]
    set l [dict get $size l]
    set wf [expr {[dict get $size w] / double($ng)}]
    set nets [centroid_strips $ng]
    set nf [expr {2 * $ng}]
    set row [mos $name $kind $wf $l $nf 0 1 $cover $x $y]
    set contacts [contact_half $wf $cover]
    set half [track_half $cuts]
    set track(A) [expr {$y + $contacts + 0.26 + $half}]
    set track(S) $y
    set track(B) [expr {$y - $contacts - 0.26 - $half}]

    foreach sx [dict get $row strips] net $nets {
        if {$net eq "S"} {cuts 1 $sx $y $cuts} else {strip_to $sx $y $contacts $track($net) $strip $cuts}
    }

    # dummies, every terminal on the source
    set dwidth [core_width $l 1]
    foreach end {left right} out {-1 1} {
        set dx [expr {[dict get $row $end] + $out * (0.3 + $dwidth / 2.0)}]
        set dummy [mos ${name}_dummy_$end $kind $wf $l 1 0 1 $cover $dx $y]
        set outer [lindex [dict get $dummy strips] [expr {$out < 0 ? 0 : 1}]]
        set gx [lindex [dict get $dummy gates] 0]
        set y_pad [expr {$y - ($wf / 2.0 + 0.22)}]
        rect m1 [expr {$gx - $out * 0.13}] [expr {$y_pad - 0.08}] [expr {$outer + $out * 0.13}] [expr {$y_pad + 0.08}]
        rect m1 [expr {$outer - 0.13}] [expr {$y - ($contacts - 0.01)}] [expr {$outer + 0.13}] [expr {$y_pad - 0.08}]
        foreach sx [dict get $dummy strips] {cuts 1 $sx $y $cuts}
        dict set row reach_$end [expr {$dx + $out * $dwidth / 2.0}]
    }

    # gate pads and bars
    set ax {}
    set bx {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend [expr {[finger_owner $nets $i] eq "A" ? "ax" : "bx"}] [lindex [dict get $row gates] $i]
    }
    foreach gx $ax {gate_via $gx $y $wf -1}
    foreach gx $bx {gate_via $gx $y $wf -1 $bar_gap}
    set edge [expr {$y - ($wf / 2.0 + 0.29)}]
    dict set row bar_a [list $edge [lindex $ax 0] [lindex $ax end]]
    dict set row bar_b [list [expr {$edge - $bar_gap}] [lindex $bx 0] [lindex $bx end]]
    dict set row nets $nets
    dict set row tracks [array get track]
    dict set row half $half
    return $row
}

proc row_half {size} {
    set l [dict get $size l]
    expr {([core_width $l [expr {2 * [dict get $size ng]}]] + 2 * (0.3 + [core_width $l 1])) / 2.0}
}

proc bar {spec {reach ""}} {
    lassign $spec y x1 x2
    if {$reach ne ""} {
        set x1 [expr {min($x1, $reach)}]
        set x2 [expr {max($x2, $reach)}]
    }
    hline m2 [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $y
}

# the latch and logic bands: nmos hang from y_ntop with the gate contact above, pmos stand
# on y_pbot with the gate contact below, so gates meet in the channel between them
proc nmos {inst w l x {nf 1}} {
    set wf [expr {$w / double($nf)}]
    set y [expr {$::y_ntop - $wf / 2.0}]
    set dev [mos $inst sg13_lv_nmos $wf $l $nf 1 0 $::cover $x $y]
    dict set dev y $y
    dict set dev w $wf
    return $dev
}
proc pmos {inst w l x} {
    set y [expr {$::y_pbot + $w / 2.0}]
    set dev [mos $inst sg13_lv_pmos $w $l 1 0 1 $::cover $x $y]
    dict set dev y $y
    dict set dev w $w
    return $dev
}
proc strip {dev i} {lindex [dict get $dev strips] $i}
proc gate {dev {i 0}} {lindex [dict get $dev gates] $i}

# sources to the vss stripe below or the vdd stripe above, in metal 1
proc to_vss {dev i} {vline m1 [strip $dev $i] $::y_vss [dict get $dev y] 0.13}
proc to_vdd {dev i} {vline m1 [strip $dev $i] [dict get $dev y] $::y_vdd 0.13}

# a strip up to metal 3; a narrow pmos takes its cuts above the diffusion, clear of the gate
# contact below
proc lift {dev i} {
    set x [strip $dev $i]
    set y [dict get $dev y]
    if {[dict get $dev w] < 0.5} {
        set y_cut [expr {$y + [dict get $dev w] / 2.0 + 0.15}]
        vline m1 $x $y [expr {$y_cut + 0.15}] 0.13
        set y $y_cut
    }
    stack 1 3 $x $y
    return [list $x $y]
}

# metal 3 from a point to a metal 2 track, with the cut there
proc drop {point y_track} {
    lassign $point x y
    vline m3 $x [expr {min($y, $y_track) - 0.15}] [expr {max($y, $y_track) + 0.15}]
    cut 2 $x $y_track
}

# metal 1 between two strips at a device's centre
proc bridge {x1 x2 y} {hline m1 [expr {min($x1, $x2) - 0.13}] [expr {max($x1, $x2) + 0.13}] $y 0.15}

# gate lines across the channel, and stubs from one side to a track
proc gate_line {x} {vline m1 $x [expr {$::y_ntop + 0.14}] [expr {$::y_pbot - 0.14}] 0.13}
proc nmos_gate {x y_track} {
    vline m1 $x [expr {$::y_ntop + 0.14}] [expr {$y_track + 0.15}] 0.13
    via 1 $x $y_track
}
proc pmos_gate {x y_track} {
    vline m1 $x [expr {$y_track - 0.15}] [expr {$::y_pbot - 0.14}] 0.13
    via 1 $x $y_track
}

proc track {y args} {
    hline m2 [expr {[tcl::mathfunc::min {*}$args] - 0.2}] [expr {[tcl::mathfunc::max {*}$args] + 0.2}] $y
}

# inverter on one gate column, its output on the strips of side (-1 left, 1 right) joined in
# metal 3; the pmos moves so that its output strip lies over the nmos one
proc inverter {nname pname wn wp lp x side} {
    set shift [expr {([finger_pitch $lp] - [finger_pitch 0.13]) / 2.0}]
    set n [nmos $nname $wn 0.13 $x]
    set p [pmos $pname $wp $lp [expr {$x - $side * $shift}]]
    set o [expr {$side < 0 ? 0 : 1}]
    to_vss $n [expr {1 - $o}]
    to_vdd $p [expr {1 - $o}]
    set from [lift $n $o]
    set to [lift $p $o]
    vline m3 [lindex $from 0] [expr {[lindex $from 1] - 0.15}] [expr {[lindex $to 1] + 0.15}]
    gate_line $x
    return [list [lindex $from 0] $from $to]
}

# two-input nor on gate columns xa and xb: pmos in series from vdd (a, then b), nmos in
# parallel with the output on their inner strips; returns the output's two lifts
proc nor {na nb pa pb wn wp xa} {
    set xb [expr {$xa + $::pitch}]
    set n_a [nmos $na $wn 0.13 $xa]
    set n_b [nmos $nb $wn 0.13 $xb]
    set p_a [pmos $pa $wp 0.13 $xa]
    set p_b [pmos $pb $wp 0.13 $xb]
    to_vss $n_a 0
    to_vss $n_b 1
    to_vdd $p_a 0
    bridge [strip $n_a 1] [strip $n_b 0] [dict get $n_a y]
    bridge [strip $p_a 1] [strip $p_b 0] [dict get $p_a y]
    set mid [expr {([strip $n_a 1] + [strip $n_b 0]) / 2.0}]
    stack 1 3 $mid [dict get $n_a y]
    gate_line $xa
    gate_line $xb
    return [list [list $mid [dict get $n_a y]] [lift $p_b 1]]
}

# floorplan, bottom up: vss rail, the resistor quad, the gate bars, the input pair, a
# substrate stripe, then the latch and logic bands (nmos, channel, pmos) under the vdd rail;
# inputs enter on the left, the logic's pins leave on the top
set pair_wf [expr {[dict get $pair w] / double([dict get $pair ng])}]
set x_ring [expr {[row_half $pair] + 0.8}]
set seg [dict create w [dict get $riso w] l [expr {[dict get $riso l] / 2.0}]]
set seg_pitch [rppd_pitch $seg]
set seg_head [rppd_head $seg]

set y_bot 1.0
set y_seg0 [expr {$y_bot + 1.9}]
set y_bar_b [expr {$y_seg0 + 3 * $seg_pitch + 0.94}]
set y_in [expr {$y_bar_b + $bar_gap + 0.29 + $pair_wf / 2.0}]
set y_vss [expr {$y_in + $pair_wf / 2.0 + 0.6}]
set y_source [expr {$y_vss + 0.6}]
set y_ntop [expr {$y_source + 0.35 + [dict get $latch_n w] / double([dict get $latch_n ng])}]
for {set i 1} {$i <= 5} {incr i} {set T$i [expr {$y_ntop + 0.5 + ($i - 1) * $track_pitch}]}
set y_pbot [expr {$T5 + 0.52}]
set y_vdd [expr {$y_pbot + [dict get $latch_p w] + 0.8}]
set y_top [expr {$y_vdd + 1.8}]

# resistor quad: RIP (A) and RIN (B) as two segments each, cross-coupled over two columns,
# a dummy row below and above; inp and inn enter at the left column, gp and gn leave at
# the right one
set quad {0 {D D} 1 {A B} 2 {B A} 3 {D D}}
foreach {slot kinds} $quad {
    foreach kind $kinds side {-1 1} {
        rppd R[expr {$side < 0 ? "L" : "R"}]_$kind$slot $seg [expr {$side * $quad_x}] [expr {$y_seg0 + $slot * $seg_pitch}]
    }
}
proc slot_y {slot} {expr {$::y_seg0 + $slot * $::seg_pitch}}
set inner [expr {$quad_x - $seg_head}]
set outer [expr {$quad_x + $seg_head}]

# inputs on the left edge
foreach port {inp inn} slot {1 2} {
    hline m2 [expr {-$x_ring - 0.15}] [expr {-$outer}] [slot_y $slot]
    label_at $port m2 [expr {-$x_ring + 0.1}] [slot_y $slot]
}

# the crossing in the middle: A in metal 2 from slot 1 up to slot 2, B in metal 3 down
hline m2 [expr {-$inner}] -0.3 [slot_y 1]
vline m2 -0.3 [expr {[slot_y 1] - 0.15}] [expr {[slot_y 2] + 0.15}]
hline m2 -0.3 $inner [slot_y 2]
foreach x [list [expr {-$inner}] $inner] slot {2 1} {via 2 $x [slot_y $slot]}
hline m3 [expr {-$inner}] 0.3 [slot_y 2]
vline m3 0.3 [expr {[slot_y 1] - 0.15}] [expr {[slot_y 2] + 0.15}]
hline m3 0.3 $inner [slot_y 1]

# dummies: both heads on the substrate ring
foreach slot {0 3} {
    foreach side {-1 1} {
        hline m1 [expr {$side * $inner}] [expr {$side * $x_ring}] [slot_y $slot] 0.13
    }
}

# input pair, M1 (A) drains xn and M2 (B) xp, tail on the shared source
set row [pair_row pair sg13_lv_nmos $pair 0 $y_in]
set row_tracks [dict get $row tracks]
set half [dict get $row half]
foreach net {A B} {
    set xs {}
    foreach i [lsearch -all [dict get $row nets] $net] {lappend xs [lindex [dict get $row strips] $i]}
    hline m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [dict get $row_tracks $net] $half
}
hline m2 [expr {[dict get $row reach_left] - 0.15}] [expr {[dict get $row reach_right] + 0.15}] $y_in $half

# gate bars, gp and gn up from the right heads in metal 3
set x_gp [expr {$outer + 0.8}]
set x_gn [expr {$outer + 1.4}]
foreach x [list $x_gp $x_gn] slot {2 1} spec [list [dict get $row bar_a] [dict get $row bar_b]] {
    hline m2 $outer [expr {$x + 0.19}] [slot_y $slot]
    vline m3 $x [expr {[slot_y $slot] - 0.15}] [expr {[lindex $spec 0] + 0.15}]
    cut 2 $x [slot_y $slot]
    cut 2 $x [lindex $spec 0]
    bar $spec $x
}

# latch core, mirrored about x = 0; the left half drives on from xn, the right op from xp
set core {}
foreach side {-1 1} names {{M3 M5 MR1 MR3 MNBN MPBN} {M4 M6 MR2 MR4 MNBP MPBP}} \
        own [list $T1 $T2] other [list $T2 $T1] pair_track {A B} {
    lassign $names nm pm rout rsrc bn bp
    set o [expr {$side < 0 ? 0 : 1}]
    set i [expr {1 - $o}]
    set x [expr {$side * $x_latch}]
    set n [nmos $nm [dict get $latch_n w] [dict get $latch_n l] $x [dict get $latch_n ng]]
    set p [pmos $pm [dict get $latch_p w] [dict get $latch_p l] [expr {$x + $side * [finger_pitch 1] / 2.0}]]

    # drains in metal 3 through the own track, gates on the other
    drop [lift $n 1] $own
    drop [lift $p $i] $own
    rect m1 [expr {$x - 1.17}] [expr {$y_ntop + 0.14}] [expr {$x + 1.17}] [expr {$y_ntop + 0.4}]
    gate_line [gate $p]
    via 1 [gate $p] $other
    to_vdd $p $o

    # on or op reset beside the pmos drain, xn or xp reset outside
    set r [pmos $rout 1 0.13 [expr {$x - $side * (0.15 + 0.4 + [core_width 0.13 1] / 2.0)}]]
    bridge [strip $r $o] [strip $p $i] [dict get $r y]
    vline m1 [strip $p $i] [dict get $r y] [dict get $p y] 0.13
    to_vdd $r $i
    pmos_gate [gate $r] $T5
    set s [pmos $rsrc 1 0.13 [expr {$side * $x_reset}]]
    to_vdd $s $i
    pmos_gate [gate $s] $T5

    # sources: strips joined below, and the reset's drain down to the pair's track
    set x_src [strip $s $o]
    foreach k {0 2} {vline m1 [strip $n $k] $y_source [dict get $n y] 0.13}
    hline m1 [expr {min($x_src, [strip $n 0]) - 0.15}] [expr {max($x_src, [strip $n 2]) + 0.15}] $y_source 0.13
    lassign [lift $s $o] - y_lift
    stack 1 3 $x_src $y_source
    drop [list $x_src $y_lift] [dict get $row_tracks $pair_track]

    # output buffer
    lassign [inverter $bn $bp 1 0.3 0.5 [expr {$side * $x_buffer}] $side] x_out - lift_out
    via 1 [expr {$side * $x_buffer}] $own
    dict set core $side [dict create out $x_out lift $lift_out gate [gate $p] drain $x]
}

# buffered outputs: rb beside the logic on the right; sb crosses the core in metal 4 over the
# vdd rail, which shields on and op from it
set x_sb [dict get $core -1 out]
set x_rb [dict get $core 1 out]
cut 2 $x_rb $T1
via 3 {*}[dict get $core -1 lift]
vline m4 $x_sb [expr {[lindex [dict get $core -1 lift] 1] - 0.19}] [expr {$y_vdd + 0.15}]

# tail switch on the axis, its drain down to the pair's source track
set tail [nmos MT 0.5 1 0]
to_vss $tail 0
drop [lift $tail 1] $y_in
nmos_gate [gate $tail] $T5

# clock gate left of the core: en_b = NOT cmp_en, phi = NOR(en_b, clk)
set x_en -12.1
set x_phi_a [expr {-9.3 - $pitch}]
set x_clk [expr {$x_phi_a + $pitch}]
lassign [inverter MNEN MPEN 0.5 1 0.13 $x_en 1] x_enb
cut 2 $x_enb $T1
via 1 $x_phi_a $T1
lassign [nor MNG2 MNG1 MPG1 MPG2 1 4 $x_phi_a] phi_n phi_p
drop $phi_n $T5
drop $phi_p $T5

# SR latch right of the core: q = NOR(rb, qb), qb = NOR(sb, q), cmp = NOT qb
set x_q 9.0
set x_qb 11.6
set x_cmp_gate 14.2
lassign [nor MQN1 MQN2 MQP1 MQP2 0.5 2 $x_q] q_n q_p
drop $q_n $T2
drop $q_p $T2
via 1 $x_q $T1
via 1 [expr {$x_q + $pitch}] $T4
lassign [nor MBN1 MBN2 MBP1 MBP2 0.5 2 $x_qb] qb_n qb_p
drop $qb_n $T4
drop $qb_p $T4
stack 1 4 $x_qb $T3
vline m4 $x_qb [expr {$T3 - 0.19}] [expr {$y_vdd + 0.15}]
hline m4 [expr {$x_sb - 0.15}] [expr {$x_qb + 0.15}] $y_vdd
via 1 [expr {$x_qb + $pitch}] $T2
lassign [inverter MNO MPO 1 2 0.13 $x_cmp_gate 1] x_cmp - cmp_p
via 1 $x_cmp_gate $T4

# q reset beyond the output inverter: drain up to q's track, gate on en_b's
set x_qr [expr {$x_cmp_gate + $pitch}]
set qr [nmos MQR 1 0.13 $x_qr]
to_vss $qr 1
drop [lift $qr 0] $T2
nmos_gate [gate $qr] $T5

# en_b crosses on T4, then climbs to T5, which is free right of the core
set x_enb_jog [expr {$x_q - 0.7}]
cut 2 $x_enb $T4
vline m3 $x_enb_jog [expr {$T4 - 0.15}] [expr {$T5 + 0.15}]
cut 2 $x_enb_jog $T4
cut 2 $x_enb_jog $T5

# channel tracks
set left [dict get $core -1]
set right [dict get $core 1]
track $T1 $x_enb $x_phi_a
track $T1 [expr {-$x_buffer}] [dict get $left drain] [dict get $right gate]
track $T1 $x_rb $x_q
track $T2 [dict get $left gate] [dict get $right drain] $x_buffer
track $T2 [lindex $q_n 0] [lindex $q_p 0] [expr {$x_qb + $pitch}] $x_qr
track $T4 [expr {$x_q + $pitch}] [lindex $qb_n 0] [lindex $qb_p 0] $x_cmp_gate
track $T4 $x_enb $x_enb_jog
track $T5 $x_enb_jog $x_qr
set phi_taps [list [lindex $phi_n 0] [lindex $phi_p 0] 0]
foreach side {-1 1} {lappend phi_taps [expr {$side * $x_reset}] [expr {$side * ($x_latch - 0.955)}]}
track $T5 {*}$phi_taps

# pins on the top edge in metal 4
set y_edge [expr {$y_top + 0.15}]
stack 1 4 $x_clk $T2
set x_cmp_en [expr {$x_en - 0.7}]
via 1 $x_en $T3
hline m2 $x_cmp_en $x_en $T3
stack 2 4 $x_cmp_en $T3
via 3 {*}$cmp_p
foreach port {clk cmp_en cmp} x [list $x_clk $x_cmp_en $x_cmp] y [list $T2 $T3 [lindex $cmp_p 1]] {
    vline m4 $x [expr {$y - 0.19}] $y_edge
    label_at $port m4 $x [expr {$y_edge - 0.2}]
}

# n-well over both pmos rows with its tap stripe on top
set x_well_left [expr {$x_en - 1.0}]
set x_well_right [expr {$x_cmp_gate + 1.0}]
rect nwell $x_well_left [expr {$y_pbot - 0.31}] $x_well_right [expr {$y_vdd + 0.39}]
tap ns [expr {$x_well_left + 0.39}] [expr {$y_vdd - 0.15}] [expr {$x_well_right - 0.39}] [expr {$y_vdd + 0.15}]
hline m1 [expr {$x_well_left + 0.41}] [expr {$x_well_right - 0.41}] $y_vdd 0.16

# substrate ring and stripe
foreach {x1 y1 x2 y2} [list -$x_ring $y_bot -$x_ring $y_top $x_ring $y_bot $x_ring $y_top \
        -$x_ring $y_bot $x_ring $y_bot -$x_ring $y_top $x_ring $y_top -$x_ring $y_vss $x_ring $y_vss] {
    tap ps [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}

# rails in metal 3: vss over the ring's bottom edge, vdd over the well tap
set x_edge [expr {$x_ring + 0.15}]
hline m3 -$x_edge $x_edge $y_bot 1.0
hline m1 [expr {-$x_ring + 0.13}] [expr {$x_ring - 0.13}] $y_bot 0.16
for {set x [expr {-$x_ring + 1.0}]} {$x < $x_ring} {set x [expr {$x + 4.0}]} {stack 1 3 $x $y_bot}
label_at vss m3 0 $y_bot
hline m3 -$x_edge $x_edge $y_vdd 1.0
for {set x [expr {$x_well_left + 1.0}]} {$x < $x_well_right - 0.6} {set x [expr {$x + 4.0}]} {stack 1 3 $x $y_vdd}
label_at vdd m3 0 $y_vdd

select top cell
puts "strongarm bbox [box values]"
gds write $out/strongarm_magic.gds
quit -noprompt
