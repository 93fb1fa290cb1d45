# sizes as in xschem/gain_stage.sch: total width and length in um, fingers
set in_pair {w 10 l 0.25 ng 2}
set load    {w 240 l 0.3 ng 24}
set bleed   {w 24 l 0.5 ng 6}
set triode  {w 12 l 0.3 ng 2}
set triodes 6
set rb      {w 1 l 8.5}
set rs      {w 0.5 l 100}
set cg      {w 8 l 8}

# drawing choices: % of each finger contacted, via cuts on each strip and track, drain
# strip width; the input pair's strips carry 0.3 mA, so they are wide and doubly cut; the
# loads' 6 uA a finger needs few contacts, and shorter strips beside the gates load gn/gp less
set rows {
    in_pair {cover 40 cuts 2 strip 0.5}
    bleed   {cover 20 cuts 1 strip 0.26}
    load    {cover 10 cuts 1 strip 0.26}
    triode  {cover 20 cuts 1 strip 0.26}
}
set rs_segments 4      ;# RS as equal segments in series, interleaved
set bar_gap 1.2        ;# between the gate bars of ML_N and ML_P
set well_gap 1.8       ;# NW.b1: triode wells (outputs) to the load well (vdd)
set cap_x 8.5          ;# gate capacitor centres, their drops clear of the triode drains
set tab_gap 0.95       ;# bottom plate via4 from its MIM: none under a MIM (MIM.i)

set out [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out
drc off
load gain_stage
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# drains of a common-centroid pair (A, B) over the diffusion strips, S for source
proc centroid_strips {ng} {
    if {$ng % 4 == 0} {
        set strips S
        for {set i 0} {$i < $ng} {incr i} {lappend strips [lindex {A B B A} [expr {$i % 4}]] S}
        return $strips
    }
    if {$ng % 4 == 2} {
        # drains at both ends: single fingers there keep the pattern ABBA
        set half {}
        for {set i 0} {$i < ($ng - 2) / 2} {incr i} {lappend half [lindex {B A A B} [expr {$i % 4}]]}
        set strips {}
        foreach d [concat A $half B [lreverse $half] A] {lappend strips $d S}
        return [lrange $strips 0 end-1]
    }
    error "a common-centroid pair needs an even finger count, not $ng"
}

proc finger_owner {strips i} {
    set left [lindex $strips $i]
    return [expr {$left eq "S" ? [lindex $strips [expr {$i + 1}]] : $left}]
}

# common-centroid row at (x, y), a pair sharing its source with a dummy at each end
# tracks A above the contacts, S through them and B below; gates on one side (1 above, -1
# below), split (A there, B opposite), stacked (both, B on the outer bar) or common
proc pair_row {name kind size x y gates side} {
    global bar_gap
    dict with ::rows $name {}
    set ng [dict get $size ng]
    set l [dict get $size l]
    set wf [expr {[dict get $size w] / double($ng)}]
    set nets [centroid_strips $ng]
    set nf [expr {2 * $ng}]
    set topc [expr {$gates eq "split" || $side > 0}]
    set botc [expr {$gates eq "split" || $side < 0}]
    set row [mos $name $kind $wf $l $nf $topc $botc $cover $x $y]
    set contacts [contact_half $wf $cover]
    set half [track_half $cuts]
    set track(A) [expr {$y + $contacts + 0.26 + $half}]
    set track(S) $y
    set track(B) [expr {$y - $contacts - 0.26 - $half}]
    if {$track(A) + $half > $y + $wf / 2.0 - 0.07} {error "$name: no room for tracks beside $cover % contacts"}

    foreach sx [dict get $row strips] net $nets {
        if {$net eq "S"} {cuts 1 $sx $y $cuts} else {strip_to $sx $y $contacts $track($net) $strip $cuts}
    }

    # dummies, every terminal on the source
    set dwidth [core_width $l 1]
    set gap 0.3
    set pad [expr {$topc ? 1 : -1}]
    foreach end {left right} out {-1 1} {
        set dx [expr {[dict get $row $end] + $out * ($gap + $dwidth / 2.0)}]
        set dummy [mos ${name}_dummy_$end $kind $wf $l 1 $topc $botc $cover $dx $y]
        set outer [lindex [dict get $dummy strips] [expr {$out < 0 ? 0 : 1}]]
        set gx [lindex [dict get $dummy gates] 0]
        set y_pad [expr {$y + $pad * ($wf / 2.0 + 0.22)}]
        rect m1 [expr {$gx - $out * 0.13}] [expr {$y_pad - 0.08}] [expr {$outer + $out * 0.13}] [expr {$y_pad + 0.08}]
        rect m1 [expr {$outer - 0.13}] [expr {$y + $pad * ($contacts - 0.01)}] [expr {$outer + 0.13}] [expr {$y_pad + $pad * 0.08}]
        if {$topc && $botc} {gate_pad $gx $y $wf -1}
        foreach sx [dict get $dummy strips] {cuts 1 $sx $y $cuts}
    }
    dict set row nets $nets
    dict set row tracks [array get track]
    dict set row half $half
    dict set row cuts $cuts

    # gate pads and bars
    set ax {}
    set bx {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend [expr {[finger_owner $nets $i] eq "A" ? "ax" : "bx"}] [lindex [dict get $row gates] $i]
    }
    set edge [expr {$y + $side * ($wf / 2.0 + 0.29)}]
    switch $gates {
        split {
            foreach gx $ax {gate_via $gx $y $wf $side; gate_pad $gx $y $wf [expr {-$side}]}
            foreach gx $bx {gate_via $gx $y $wf [expr {-$side}]; gate_pad $gx $y $wf $side}
            dict set row bar_a [list $edge [lindex $ax 0] [lindex $ax end]]
            dict set row bar_b [list [expr {$y - $side * ($wf / 2.0 + 0.29)}] [lindex $bx 0] [lindex $bx end]]
        }
        stacked {
            foreach gx $ax {gate_via $gx $y $wf $side}
            foreach gx $bx {gate_via $gx $y $wf $side $bar_gap}
            dict set row bar_a [list $edge [lindex $ax 0] [lindex $ax end]]
            dict set row bar_b [list [expr {$edge + $side * $bar_gap}] [lindex $bx 0] [lindex $bx end]]
        }
        common {
            set all [lsort -real [concat $ax $bx]]
            foreach gx $all {gate_via $gx $y $wf $side}
            dict set row bar_a [list $edge [lindex $all 0] [lindex $all end]]
        }
    }
    return $row
}

# half the width of a pair row with its dummies
proc row_half {size} {
    set l [dict get $size l]
    expr {([core_width $l [expr {2 * [dict get $size ng]}]] + 2 * (0.3 + [core_width $l 1])) / 2.0}
}

# a row's drain tracks on to the output trunks at -/+ x_trunk, its source track across
# to x_source on both sides
proc row_tracks {row x_trunk x_source} {
    set strips [dict get $row strips]
    set nets [dict get $row nets]
    set half [dict get $row half]
    set count [dict get $row cuts]
    foreach net {A B} side {-1 1} {
        set xs [list [expr {$side * $x_trunk}]]
        foreach i [lsearch -all $nets $net] {lappend xs [lindex $strips $i]}
        set ty [dict get $row tracks $net]
        hline m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $ty $half
        cuts 2 [expr {$side * $x_trunk}] $ty $count
    }
    hline m2 [expr {-$x_source - 0.15}] [expr {$x_source + 0.15}] [dict get $row tracks S] $half
}

proc bar {spec {reach ""} {half 0.15}} {
    lassign $spec y x1 x2
    if {$reach ne ""} {
        set x1 [expr {min($x1, $reach)}]
        set x2 [expr {max($x2, $reach)}]
    }
    hline m2 [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $y $half
}

# one triode branch in its own well, tap outside; returns the drain's x
proc triode {name side inner y bar_y} {
    global triode
    dict with ::rows triode {}
    set l [dict get $triode l]
    set ng [dict get $triode ng]
    set wf [expr {[dict get $triode w] / double($ng)}]
    set core [core_width $l $ng]
    set dev [mos $name sg13_lv_pmos $wf $l $ng 0 1 $cover [expr {$side * ($inner + 0.31 + $core / 2.0)}] $y]
    set tap_x [expr {$side * ($inner + 0.31 + $core + 0.45)}]
    tap ns [expr {$tap_x - 0.15}] [expr {$y - 0.4}] [expr {$tap_x + 0.15}] [expr {$y + 0.4}]
    cut 1 $tap_x $y
    rect nwell [expr {$side * $inner}] [expr {$y - $wf / 2.0 - 0.31}] [expr {$tap_x + $side * 0.39}] [expr {$y + $wf / 2.0 + 0.31}]
    foreach sx [dict get $dev strips] j [lsearch -all [dict get $dev strips] *] {
        if {$j % 2 == 0} {
            cut 1 $sx $y
        } else {
            set drain $sx
            # the stack clear of the source track, the riser at metal 3's least width
            set y_via [expr {$y + 0.9}]
            vline m1 $sx $y $y_via 0.13
            stack 1 3 $sx $y_via
            vline m3 $sx $y_via [expr {$bar_y + 0.15}] 0.1
            cut 2 $sx $bar_y
        }
    }
    foreach gx [dict get $dev gates] {gate_via $gx $y $wf -1}
    return $drain
}

# jumper columns of the RS array: a jumper's slot span, and whether a column is taken there
proc span {jumper} {expr {abs([lindex $jumper 1] - [lindex $jumper 2])}}
proc busy {taken t lo hi} {
    foreach other $taken {
        lassign $other ot olo ohi
        if {$ot == $t && $olo <= $hi && $ohi >= $lo} {return 1}
    }
    return 0
}

# floorplan, bottom up: RS array, input pair, triode branches with the RB pair between
# them, gate bars, then loads and bleeds in one well with the gate capacitors over the
# loads; vss rail below, vdd rail above
set in_wf [expr {[dict get $in_pair w] / double([dict get $in_pair ng])}]
set load_wf [expr {[dict get $load w] / double([dict get $load ng])}]
set bleed_wf [expr {[dict get $bleed w] / double([dict get $bleed ng])}]
set tri_wf [expr {[dict get $triode w] / double([dict get $triode ng])}]

set x_ring [expr {max([row_half $load], [row_half $bleed]) + 0.6}]
set well_half [expr {$x_ring + 0.15 + 0.24}]
set rb_head [rppd_head $rb]
set x_trunk [expr {$rb_head + 0.8}]
set x_ptap [expr {[row_half $in_pair] + 0.75}]
set tri_core [core_width [dict get $triode l] [dict get $triode ng]]
set tri_pitch [expr {0.31 + $tri_core + 0.45 + 0.39 + 0.7}]
set tri_inner [expr {$x_trunk + 0.8}]
set tri_outer [expr {$tri_inner + $triodes * $tri_pitch - 0.7}]

set rs_seg [dict create w [dict get $rs w] l [expr {[dict get $rs l] / double($rs_segments)}]]
set rs_pitch [rppd_pitch $rs_seg]
set rs_slots [expr {2 * $rs_segments + 2}]
set y_rs0 0.0
set y_in [expr {$y_rs0 + ($rs_slots - 1) * $rs_pitch + 2.04 + $in_wf / 2.0}]
set y_vtune [expr {$y_in + $in_wf / 2.0 + 1.0}]
set y_tri [expr {$y_vtune + 0.29 + $tri_wf / 2.0}]
set y_load [expr {$y_tri + $tri_wf / 2.0 + 0.31 + $well_gap + 0.31 + $load_wf / 2.0}]
set y_bleed [expr {$y_load + $load_wf / 2.0 + 1.2 + $bleed_wf / 2.0}]
set y_vdd [expr {$y_bleed + $bleed_wf / 2.0 + 0.29 + 0.65}]
set nwell_bottom [expr {$y_load - $load_wf / 2.0 - 0.31}]
set nwell_top [expr {$y_vdd + 0.15 + 0.24}]

# input pair, MIN_P (A) drains outn and MIN_N (B) outp
set row_in [pair_row in_pair sg13_lv_nmos $in_pair 0 $y_in split 1]
foreach side {-1 1} {
    tap ps [expr {$side * $x_ptap - 0.15}] [expr {$y_in - $in_wf / 2.0 - 0.6}] \
        [expr {$side * $x_ptap + 0.15}] [expr {$y_in + $in_wf / 2.0 + 0.6}]
    cuts 1 [expr {$side * $x_ptap}] $y_in 2
}
bar [dict get $row_in bar_a]
bar [dict get $row_in bar_b]
label_at inp m2 [lindex [dict get $row_in bar_a] 1] [lindex [dict get $row_in bar_a] 0]
label_at inn m2 [lindex [dict get $row_in bar_b] 1] [lindex [dict get $row_in bar_b] 0]

# loads and bleeds
set row_load [pair_row load sg13_lv_pmos $load 0 $y_load stacked -1]
set row_bleed [pair_row bleed sg13_lv_pmos $bleed 0 $y_bleed common 1]
rect nwell [expr {-$well_half}] $nwell_bottom $well_half $nwell_top
foreach side {-1 1} {
    set x [expr {$side * $x_ring}]
    tap ns [expr {$x - 0.15}] [expr {$y_load - $load_wf / 2.0}] [expr {$x + 0.15}] [expr {$y_vdd + 0.15}]
}
tap ns [expr {-$x_ring - 0.15}] [expr {$y_vdd - 0.15}] [expr {$x_ring + 0.15}] [expr {$y_vdd + 0.15}]
bar [dict get $row_bleed bar_a]
label_at vb_bleed m2 [lindex [dict get $row_bleed bar_a] 1] [lindex [dict get $row_bleed bar_a] 0]

# triode branches
set drains {N {} P {}}
foreach side {-1 1} branch {N P} spec [list [dict get $row_load bar_a] [dict get $row_load bar_b]] {
    for {set i 0} {$i < $triodes} {incr i} {
        dict lappend drains $branch [triode MT_$branch$i $side [expr {$tri_inner + $i * $tri_pitch}] $y_tri [lindex $spec 0]]
    }
    hline m2 [expr {$side * ($x_trunk - 0.15)}] [expr {$side * ($tri_outer - 0.24)}] $y_tri [track_half 1]
    cut 2 [expr {$side * $x_trunk}] $y_tri
    set far [lindex [dict get $drains $branch] end]
    # M_L's gate bars at metal 2's least width: every fF on gn/gp moves the AI's zero (R20)
    bar $spec $far 0.1
    label_at [expr {$side < 0 ? "gn" : "gp"}] m2 $far [lindex $spec 0]
}
hline m2 [expr {-$tri_outer + 0.5}] [expr {$tri_outer - 0.5}] $y_vtune
label_at vtune m2 [expr {-$tri_outer + 0.6}] $y_vtune

# RB pair between the branches, lying along x: RB_N from outn (left) to gn (right), RB_P
# from gp (left) to outp (right), a dummy below and above
set rb_pitch [rppd_pitch $rb]
set y_rb0 [expr {$y_tri - 1.5 * $rb_pitch + 0.3}]
foreach slot {0 1 2 3} name {RB_dummy_bottom RB_N RB_P RB_dummy_top} {
    rppd $name $rb 0 [expr {$y_rb0 + $slot * $rb_pitch}]
}
set y_rbn [expr {$y_rb0 + $rb_pitch}]
set y_rbp [expr {$y_rb0 + 2 * $rb_pitch}]
foreach side {-1 1} y [list $y_rbn $y_rbp] {
    hline m2 [expr {$side * $rb_head}] [expr {$side * ($x_trunk + 0.15)}] $y
    cut 2 [expr {$side * $x_trunk}] $y
}
foreach x [list $rb_head [expr {-$rb_head}]] y [list $y_rbn $y_rbp] spec [list [dict get $row_load bar_a] [dict get $row_load bar_b]] {
    via 2 $x $y
    vline m3 $x $y [expr {[lindex $spec 0] + 0.15}] 0.1
    cut 2 $x [lindex $spec 0]
}
# dummies: heads joined along the body, down to the input pair's source track in metal 4
foreach slot {0 3} {
    set y [expr {$y_rb0 + $slot * $rb_pitch}]
    hline m1 [expr {-$rb_head}] $rb_head $y 0.13
    stack 1 4 0 $y
}
vline m4 0 [expr {$y_in - 0.19}] [expr {$y_rb0 + 3 * $rb_pitch + 0.19}]
stack 2 4 0 $y_in

# gate capacitors over the loads, top plates dropped onto the gate bars, bottom plates
# through a tab beyond their outer edge onto the loads' source track
set cg_def [generate cap_cmim [list w [dict get $cg w] l [dict get $cg l] doports 0]]
set probe [place $cg_def probe 0 0]
set plate [expr {[lindex $probe 2] - [lindex $probe 0]}]
delete
set top_plate [expr {[dict get $cg l] / 2.0 - 0.2}]
set y_cap [expr {[lindex [dict get $row_load bar_a] 0] + 1.0 + $plate / 2.0}]
foreach side {-1 1} name {CG_N CG_P} spec [list [dict get $row_load bar_a] [dict get $row_load bar_b]] {
    set x [expr {$side * $cap_x}]
    set y_drop [lindex $spec 0]
    place $cg_def $name $x $y_cap
    stack 2 6 $x $y_drop
    rect m6 [expr {$x - 0.82}] [expr {$y_drop - 0.82}] [expr {$x + 0.82}] [expr {$y_cap - $top_plate + 1.0}]
    set x_tab [expr {$x + $side * ($plate / 2.0 - 0.6 + $tab_gap)}]
    stack 2 5 $x_tab $y_load
    rect m5 [expr {$x + $side * ($plate / 2.0 - 0.19)}] [expr {$y_load - 0.19}] [expr {$x_tab + $side * 0.19}] [expr {$y_load + 0.19}]
}

# RS: equal segments in series, interleaved ABBA, a dummy at each end
set rs_head [rppd_head $rs_seg]
set order D
for {set i 0} {$i < 2 * $rs_segments} {incr i} {lappend order [lindex {A B B A} [expr {$i % 4}]]}
lappend order D
foreach kind $order slot [lsearch -all $order *] {
    rppd RS_$kind$slot $rs_seg 0 [expr {$y_rs0 + $slot * $rs_pitch}]
}
# each chain starts at its top segment on its own side, and ends on that side
set jumpers {}
set rs_out {}
set vcm_ends {}
foreach kind {A B} side {-1 1} port {outn outp} {
    set slots [lreverse [lsearch -all $order $kind]]
    set end $side
    for {set k 0} {$k < [llength $slots] - 1} {incr k} {
        set end [expr {-$end}]
        lappend jumpers [list $end [lindex $slots $k] [lindex $slots [expr {$k + 1}]]]
    }
    set hx [expr {$side * $rs_head}]
    set y_first [expr {$y_rs0 + [lindex $slots 0] * $rs_pitch}]
    via 2 $hx $y_first
    hline m3 $hx [expr {$side * $x_trunk}] $y_first
    dict set rs_out $port $y_first
    set y_last [expr {$y_rs0 + [lindex $slots end] * $rs_pitch}]
    stack 2 4 $hx $y_last
    lappend vcm_ends [list $hx $y_last]
}
# jumpers: a metal 3 column each, nested ones further out
set rs_reach [expr {$rs_head + 0.3}]
foreach end {-1 1} {
    set taken {}
    set mine [lsearch -all -inline -index 0 $jumpers $end]
    foreach jumper [lsort -command {apply {{a b} {expr {[span $a] - [span $b]}}}} $mine] {
        lassign $jumper - s1 s2
        set lo [expr {min($s1, $s2)}]
        set hi [expr {max($s1, $s2)}]
        set t 0
        while {[busy $taken $t $lo $hi]} {incr t}
        lappend taken [list $t $lo $hi]
        set tx [expr {$end * ($rs_head + 0.8 + $t * 0.6)}]
        set rs_reach [expr {max($rs_reach, abs($tx) + 0.15)}]
        foreach s [list $s1 $s2] {
            set sy [expr {$y_rs0 + $s * $rs_pitch}]
            hline m2 [expr {$end * $rs_head}] [expr {$tx + $end * 0.15}] $sy
            cut 2 $tx $sy
        }
        vline m3 $tx [expr {$y_rs0 + $lo * $rs_pitch - 0.15}] [expr {$y_rs0 + $hi * $rs_pitch + 0.15}]
    }
}
set y_vcm [expr {$y_rs0 - 0.9}]
foreach end $vcm_ends {
    lassign $end hx hy
    vline m4 $hx [expr {$y_vcm - 0.15}] $hy
}
hline m4 [expr {-$rs_head - 0.15}] [expr {$rs_head + 0.15}] $y_vcm
label_at vcm m4 0 $y_vcm

# drain tracks, output trunks in metal 3
set x_out [expr {max($tri_outer, $rs_reach, $well_half) + 1.0}]
row_tracks $row_in $x_trunk $x_out
row_tracks $row_load $x_trunk $x_ring
row_tracks $row_bleed $x_trunk $x_ring
foreach side {-1 1} name {outn outp} net {A B} {
    set y_top [dict get $row_bleed tracks $net]
    vline m3 [expr {$side * $x_trunk}] [expr {[dict get $rs_out $name] - 0.2}] [expr {$y_top + 0.2}] 0.2
    label_at $name m3 [expr {$side * $x_trunk}] $y_tri
}

# substrate ring and vss rail, the input pair's source track to both
set y_bot [expr {$y_vcm - 1.6}]
set y_top [expr {$y_vdd + 1.8}]
foreach {x1 y1 x2 y2} [list -$x_out $y_bot -$x_out $y_top $x_out $y_bot $x_out $y_top \
        -$x_out $y_bot $x_out $y_bot -$x_out $y_top $x_out $y_top] {
    tap ps [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}
hline m3 [expr {-$x_out - 0.3}] [expr {$x_out + 0.3}] $y_bot 1.0
for {set x [expr {-$x_out + 1.0}]} {$x < $x_out} {set x [expr {$x + 4.0}]} {stack 1 3 $x $y_bot}
foreach side {-1 1} {
    set x [expr {$side * $x_out}]
    cuts 1 $x $y_in 2
    cuts 2 $x $y_in 2
    vline m3 $x $y_bot [expr {$y_in + 0.35}] 0.3
}
label_at vss m3 0 $y_bot
foreach slot [lsearch -all $order D] {
    set y [expr {$y_rs0 + $slot * $rs_pitch}]
    foreach side {-1 1} {hline m1 [expr {$side * $rs_head}] [expr {$side * ($x_out + 0.15)}] $y 0.13}
}

# vdd rail over the well's top tap, straps down its sides to the source tracks
hline m3 [expr {-$x_out - 0.3}] [expr {$x_out + 0.3}] $y_vdd 1.0
for {set x [expr {-$x_ring + 1.0}]} {$x < $x_ring} {set x [expr {$x + 4.0}]} {stack 1 3 $x $y_vdd}
foreach side {-1 1} {
    set x [expr {$side * $x_ring}]
    foreach row [list $row_load $row_bleed] {
        cut 1 $x [dict get $row tracks S]
        cut 2 $x [dict get $row tracks S]
    }
    vline m3 $x [expr {$y_load - 0.2}] $y_vdd 0.3
}
label_at vdd m3 0 $y_vdd

select top cell
puts "gain_stage bbox [box values]"
gds write $out/gain_stage_magic.gds
quit -noprompt
