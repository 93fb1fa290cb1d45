# Magic batch script: draws gain_stage from the kit's device generators and writes
# build/layout/gain_stage_magic.gds, which layout/finish.py completes.

# sizes as in xschem/gain_stage.sch: total width and length in um, fingers
set in_pair {w 20 l 0.25 ng 4}
set load    {w 50 l 0.13 ng 10}
set bleed   {w 40 l 0.5 ng 8}
set triode  {w 4 l 0.5 ng 1}
set triodes 6
set rb      {w 1 l 7.85}
set rs      {w 0.5 l 100}
set cg      {w 14 l 14}

# drawing choices
set rs_segments 4                        ;# RS as equal segments in series, interleaved
set cover {in_pair 40 bleed 30 load 30}  ;# % of each finger contacted: short drain and source metal
set triode_cover 30
set bar_gap 1.2                          ;# between the gate bars of ML_N and ML_P
set cap_gap 6.5                          ;# between the gate capacitors' bottom plates

set out [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out
drc off
load gain_stage
box 0 0 0 0

proc um {v} {format %.3f [expr {round($v / 0.005) * 0.005}]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]]um [um [expr {min($y1, $y2)}]]um \
        [um [expr {max($x1, $x2)}]]um [um [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hline {layer x1 x2 y {half 0.15}} {rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]}
proc vline {layer x y1 y2 {half 0.15}} {rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2}

proc label_at {text layer x y} {
    box [um [expr {$x - 0.1}]]um [um [expr {$y - 0.1}]]um [um [expr {$x + 0.1}]]um [um [expr {$y + 0.1}]]um
    label $text c $layer
}

# a via cut alone, on wires that already enclose it
proc cut {n x y} {
    set half [expr {$n == 5 ? 0.31 : 0.1}]
    rect [lindex {- via1 via2 via3 via4 via5} $n] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a via from metal n to metal n+1 with a pad on each, each pad at its minimum area
proc via {n x y} {
    set metals {- m1 m2 m3 m4 m5 m6}
    set pads {- 0.15 0.19 0.19 0.19 0.31 0.82}
    set lower [lindex $pads $n]
    set upper [lindex $pads [expr {$n + 1}]]
    if {$n == 4} {set upper 0.19}
    rect [lindex $metals $n] [expr {$x - $lower}] [expr {$y - $lower}] [expr {$x + $lower}] [expr {$y + $lower}]
    set m [expr {$n + 1}]
    rect [lindex $metals $m] [expr {$x - $upper}] [expr {$y - $upper}] [expr {$x + $upper}] [expr {$y + $upper}]
    cut $n $x $y
}

proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {via $n $x $y}
}

# a generator call that leaves the cell and no instance of it
proc generate {kind params} {
    box 0 0 0 0
    set name tmp[incr ::generated]
    magic::gencell sg13g2::$kind $name {*}[dict merge [sg13g2::${kind}_defaults] $params]
    select cell $name
    set def [instance list celldef $name]
    delete
    return $def
}

# a cell with its origin at x y; returns its bounding box
proc place {def inst x y {orient 0}} {
    box [um $x]um [um $y]um [um $x]um [um $y]um
    getcell $def $orient child 0 0 parent [um $x]um [um $y]um
    identify $inst
    return [box values]
}

# MOS generator geometry with the guard ring off: the poly is centred on the origin and
# the diffusion moves 0.095 um away from a single row of gate contacts
proc finger_pitch {l} {expr {$l + 0.38}}
proc core_width {l nf} {expr {$nf * [finger_pitch $l] + 0.30}}
proc activ_offset {topc botc} {expr {($botc - $topc) * 0.095}}
proc contact_half {wf cover} {expr {($wf - 0.14) * $cover / 200.0}}

proc mos {inst kind wf l nf topc botc cover x y} {
    set def [generate $kind [list w $wf l $l nf $nf topc $topc botc $botc diffcov $cover \
        guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]]
    set bbox [place $def $inst $x [expr {$y - [activ_offset $topc $botc]}]]
    set well [expr {$kind eq "sg13_lv_pmos" ? 0.62 : 0}]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0] - $well}]
    if {abs($width - [core_width $l $nf]) > 0.006} {
        error "$inst: the generator drew $width um of diffusion, not [core_width $l $nf]"
    }
    set x0 [expr {$x - [core_width $l $nf] / 2.0}]
    set strips {}
    set gates {}
    for {set j 0} {$j <= $nf} {incr j} {lappend strips [expr {$x0 + 0.15 + $j * [finger_pitch $l]}]}
    for {set j 0} {$j < $nf} {incr j} {lappend gates [expr {$x0 + 0.34 + $l / 2.0 + $j * [finger_pitch $l]}]}
    return [dict create strips $strips gates $gates left $x0 right [expr {$x0 + [core_width $l $nf]}]]
}

# metal 1 from a strip's contacts out to a track, and the via there
proc strip_to {x y contacts track} {
    set edge [expr {$track > $y ? $y + $contacts - 0.01 : $y - $contacts + 0.01}]
    set end [expr {$track > $y ? $track + 0.15 : $track - 0.15}]
    rect m1 [expr {$x - 0.13}] $edge [expr {$x + 0.13}] $end
    cut 1 $x $track
}

# gate contact pad grown to its minimum area; side 1 above the diffusion, -1 below
proc gate_pad {x y wf side {reach 0}} {
    set near [expr {$y + $side * ($wf / 2.0 + 0.14)}]
    set far [expr {$y + $side * ($wf / 2.0 + 0.49 + $reach)}]
    rect m1 [expr {$x - 0.13}] $near [expr {$x + 0.13}] $far
}

# the same pad holding a via up to a gate bar
proc gate_via {x y wf side {reach 0}} {
    gate_pad $x $y $wf $side $reach
    cut 1 $x [expr {$y + $side * ($wf / 2.0 + 0.29 + $reach)}]
}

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

# One common-centroid row at (x, y): a pair sharing its source, a dummy at each end.
# Tracks: A above the contacts, S through them, B below. Gates: split (A contacted
# above, B below), stacked (both above, B on the higher bar) or common (below).
proc pair_row {name kind size x y gates} {
    global bar_gap
    set cover [dict get $::cover $name]
    set ng [dict get $size ng]
    set l [dict get $size l]
    set wf [expr {[dict get $size w] / double($ng)}]
    set nets [centroid_strips $ng]
    set nf [expr {2 * $ng}]
    set topc [expr {$gates ne "common"}]
    set botc [expr {$gates ne "stacked"}]
    set row [mos $name $kind $wf $l $nf $topc $botc $cover $x $y]
    set contacts [contact_half $wf $cover]
    set track(A) [expr {$y + $contacts + 0.4}]
    set track(S) $y
    set track(B) [expr {$y - $contacts - 0.4}]
    if {$track(A) + 0.15 > $y + $wf / 2.0 - 0.07} {error "$name: no room for tracks beside $cover % contacts"}

    foreach sx [dict get $row strips] net $nets {
        if {$net eq "S"} {cut 1 $sx $y} else {strip_to $sx $y $contacts $track($net)}
    }

    # dummies, every terminal on the source
    set dwidth [core_width $l 1]
    set gap 0.3
    set pad [expr {$topc ? 1 : -1}]
    foreach side {-1 1} end {left right} {
        set dx [expr {[dict get $row $end] + $side * ($gap + $dwidth / 2.0)}]
        set dummy [mos ${name}_dummy_$end $kind $wf $l 1 $topc $botc $cover $dx $y]
        set outer [lindex [dict get $dummy strips] [expr {$side < 0 ? 0 : 1}]]
        set gx [lindex [dict get $dummy gates] 0]
        set y_pad [expr {$y + $pad * ($wf / 2.0 + 0.22)}]
        rect m1 [expr {$gx - $side * 0.13}] [expr {$y_pad - 0.08}] [expr {$outer + $side * 0.13}] [expr {$y_pad + 0.08}]
        rect m1 [expr {$outer - 0.13}] [expr {$y + $pad * ($contacts - 0.01)}] [expr {$outer + 0.13}] [expr {$y_pad + $pad * 0.08}]
        if {$topc && $botc} {gate_pad $gx $y $wf -1}
        foreach sx [dict get $dummy strips] {cut 1 $sx $y}
    }
    dict set row nets $nets
    dict set row tracks [array get track]

    # gate pads and bars
    set ax {}
    set bx {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend [expr {[finger_owner $nets $i] eq "A" ? "ax" : "bx"}] [lindex [dict get $row gates] $i]
    }
    set top [expr {$y + $wf / 2.0}]
    set bottom [expr {$y - $wf / 2.0}]
    switch $gates {
        split {
            foreach gx $ax {gate_via $gx $y $wf 1; gate_pad $gx $y $wf -1}
            foreach gx $bx {gate_via $gx $y $wf -1; gate_pad $gx $y $wf 1}
            dict set row bar_a [list [expr {$top + 0.29}] [lindex $ax 0] [lindex $ax end]]
            dict set row bar_b [list [expr {$bottom - 0.29}] [lindex $bx 0] [lindex $bx end]]
        }
        stacked {
            foreach gx $ax {gate_via $gx $y $wf 1}
            foreach gx $bx {gate_via $gx $y $wf 1 $bar_gap}
            dict set row bar_a [list [expr {$top + 0.29}] [lindex $ax 0] [lindex $ax end]]
            dict set row bar_b [list [expr {$top + 0.29 + $bar_gap}] [lindex $bx 0] [lindex $bx end]]
        }
        common {
            set all [lsort -real [concat $ax $bx]]
            foreach gx $all {gate_via $gx $y $wf -1}
            dict set row bar_a [list [expr {$bottom - 0.29}] [lindex $all 0] [lindex $all end]]
        }
    }
    return $row
}

proc bar {spec {reach ""}} {
    lassign $spec y x1 x2
    if {$reach ne ""} {
        set x1 [expr {min($x1, $reach)}]
        set x2 [expr {max($x2, $reach)}]
    }
    hline m2 [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $y
}

# tap stripe: p+ on the substrate (ps) or n+ in a well (ns), contacts and metal 1
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}d $x1 $y1 $x2 $y2
    set contact ${kind}c
    if {$x2 - $x1 < $y2 - $y1} {
        set cx [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$cx - 0.08}] [expr {$y1 + 0.07}] [expr {$cx + 0.08}] [expr {$y2 - 0.07}]
        rect m1 [expr {$cx - 0.13}] [expr {$y1 + 0.02}] [expr {$cx + 0.13}] [expr {$y2 - 0.02}]
    } else {
        set cy [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.07}] [expr {$cy - 0.08}] [expr {$x2 - 0.07}] [expr {$cy + 0.08}]
        rect m1 [expr {$x1 + 0.02}] [expr {$cy - 0.13}] [expr {$x2 - 0.02}] [expr {$cy + 0.13}]
    }
}

proc ring {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 [expr {$x1 + 0.3}] $y2
    tap $kind [expr {$x2 - 0.3}] $y1 $x2 $y2
    tap $kind $x1 $y1 $x2 [expr {$y1 + 0.3}]
    tap $kind $x1 [expr {$y2 - 0.3}] $x2 $y2
}

# rppd lying along x (orient 90), heads at x -/+ (l/2 + 0.24) with metal 1 and 2
proc rppd {inst size x y} {
    set def [generate rppd [list w [dict get $size w] l [dict get $size l] bar 0 guard 0 doports 0]]
    place $def $inst $x $y 90
    foreach side {-1 1} {
        set hx [expr {$side * [rppd_head $size]}]
        rect m2 [expr {$hx - 0.2}] [expr {$y - 0.2}] [expr {$hx + 0.2}] [expr {$y + 0.2}]
    }
}
proc rppd_head {size} {expr {[dict get $size l] / 2.0 + 0.24}}
proc rppd_pitch {size} {expr {[dict get $size w] + 0.82}}
proc rppd_reach {size} {expr {[dict get $size w] / 2.0 + 0.18}}

# jumper columns of the RS array: a jumper's slot span, and whether a column is taken there
proc span {jumper} {expr {abs([lindex $jumper 1] - [lindex $jumper 2])}}
proc busy {taken t lo hi} {
    foreach other $taken {
        lassign $other ot olo ohi
        if {$ot == $t && $olo <= $hi && $ohi >= $lo} {return 1}
    }
    return 0
}

# ---- floorplan ----
set in_wf [expr {[dict get $in_pair w] / double([dict get $in_pair ng])}]
set load_wf [expr {[dict get $load w] / double([dict get $load ng])}]
set bleed_wf [expr {[dict get $bleed w] / double([dict get $bleed ng])}]
set tri_wf [expr {[dict get $triode w] / double([dict get $triode ng])}]

set half_core 0
foreach size [list $in_pair $load $bleed] {
    set l [dict get $size l]
    set width [expr {[core_width $l [expr {2 * [dict get $size ng]}]] + 2 * (0.3 + [core_width $l 1])}]
    set half_core [expr {max($half_core, $width / 2.0)}]
}
set x_trunk [expr {$half_core + 0.6}]
set x_ring [expr {$x_trunk + 0.8}]
set well_half [expr {$x_ring + 0.15 + 0.24}]

# bottom up: RS array, input pair, bleeds and loads in one well, RB pair, gate capacitors
set rs_seg [dict create w [dict get $rs w] l [expr {[dict get $rs l] / double($rs_segments)}]]
set rs_pitch [rppd_pitch $rs_seg]
set rs_slots [expr {2 * $rs_segments + 2}]
set y_rs0 0.0
set y_in [expr {$y_rs0 + ($rs_slots - 1) * $rs_pitch + 1.6 + 0.44 + $in_wf / 2.0}]
set nwell_bottom [expr {$y_in + $in_wf / 2.0 + 0.44 + 0.8}]
set y_bleed [expr {$nwell_bottom + 0.24 + 0.3 + 0.6 + 0.44 + $bleed_wf / 2.0}]
set y_load [expr {$y_bleed + $bleed_wf / 2.0 + 1.2 + $load_wf / 2.0}]
set y_gn [expr {$y_load + $load_wf / 2.0 + 0.29}]
set y_gp [expr {$y_gn + $bar_gap}]
set ring_top [expr {$y_gp + 0.8}]
set nwell_top [expr {$ring_top + 0.3 + 0.24}]

# ---- input pair: MIN_P drains outn (A), MIN_N drains outp (B) ----
set row_in [pair_row in_pair sg13_lv_nmos $in_pair 0 $y_in split]
# ---- bleeds ----
set row_bleed [pair_row bleed sg13_lv_pmos $bleed 0 $y_bleed common]
# ---- loads: ML_N gate gn (A), ML_P gate gp (B) ----
set row_load [pair_row load sg13_lv_pmos $load 0 $y_load stacked]

# tracks: A to the left trunk, B to the right one, S to the tap stripes
foreach row [list $row_in $row_bleed $row_load] {
    set strips [dict get $row strips]
    set nets [dict get $row nets]
    set a_last [lindex $strips [lindex [lsearch -all $nets A] end]]
    set b_first [lindex $strips [lindex [lsearch -all $nets B] 0]]
    set tracks [dict get $row tracks]
    set ty [dict get $tracks A]
    hline m2 [expr {-$x_trunk - 0.15}] [expr {$a_last + 0.15}] $ty 0.14
    cut 2 [expr {-$x_trunk}] $ty
    set ty [dict get $tracks B]
    hline m2 [expr {$b_first - 0.15}] [expr {$x_trunk + 0.15}] $ty 0.14
    cut 2 $x_trunk $ty
    set ty [dict get $tracks S]
    hline m2 [expr {-$x_ring - 0.15}] [expr {$x_ring + 0.15}] $ty 0.14
    cut 1 [expr {-$x_ring}] $ty
    cut 1 $x_ring $ty
}

# input pair: substrate stripes beside the row, strapped out to the outer ring
foreach side {-1 1} {
    tap ps [expr {$side * $x_ring - 0.15}] [expr {$y_in - $in_wf / 2.0 - 0.6}] \
        [expr {$side * $x_ring + 0.15}] [expr {$y_in + $in_wf / 2.0 + 0.6}]
}
bar [dict get $row_in bar_a]
bar [dict get $row_in bar_b]
label_at inp m2 [lindex [dict get $row_in bar_a] 1] [lindex [dict get $row_in bar_a] 0]
label_at inn m2 [lindex [dict get $row_in bar_b] 1] [lindex [dict get $row_in bar_b] 0]

# ---- the well of bleeds and loads, its tap ring on vdd ----
rect nwell [expr {-$well_half}] $nwell_bottom $well_half $nwell_top
ring ns [expr {-$x_ring - 0.15}] [expr {$nwell_bottom + 0.24}] [expr {$x_ring + 0.15}] [expr {$nwell_top - 0.24}]
label_at vdd m1 0 [expr {$nwell_bottom + 0.39}]
bar [dict get $row_bleed bar_a]
label_at vb_bleed m2 [lindex [dict get $row_bleed bar_a] 1] [lindex [dict get $row_bleed bar_a] 0]

# ---- triode branches: one well each, tied to its source (the output) ----
# The gate bar of the loads runs on as the drain track; the source track and the
# well tap sit below the contacts, away from it.
set tri_l [dict get $triode l]
set tri_nf [dict get $triode ng]
set tri_core [core_width $tri_l $tri_nf]
set tri_contacts [contact_half $tri_wf $triode_cover]
set tri_pitch [expr {0.31 + $tri_core + 0.3 + 0.3 + 0.24 + 0.7}]
set tri_inner [expr {$well_half + 1.8}]
set tri_outer [expr {$tri_inner + $triodes * $tri_pitch - 0.7}]
set vtune_ends {}
foreach side {-1 1} bar_y [list $y_gn $y_gp] branch {N P} {
    set yt [expr {$bar_y - $tri_wf / 2.0 + 0.45}]
    set y_out [expr {max($yt - $tri_contacts - 0.4, $yt - $tri_wf / 2.0 + 0.3)}]
    if {$bar_y - $y_out < 0.55} {error "triode fingers too short for two tracks"}
    set d_far 0
    for {set i 0} {$i < $triodes} {incr i} {
        set inner [expr {$tri_inner + $i * $tri_pitch}]
        set dev [mos MT_$branch$i sg13_lv_pmos $tri_wf $tri_l $tri_nf 0 1 $triode_cover \
            [expr {$side * ($inner + 0.31 + $tri_core / 2.0)}] $yt]
        set tap_x [expr {$side * ($inner + 0.31 + $tri_core + 0.45)}]
        tap ns [expr {$tap_x - 0.15}] [expr {$y_out - 0.4}] [expr {$tap_x + 0.15}] [expr {$y_out + 0.4}]
        cut 1 $tap_x $y_out
        rect nwell [expr {$side * $inner}] [expr {min($yt - $tri_wf / 2.0 - 0.31, $y_out - 0.64)}] \
            [expr {$tap_x + $side * 0.39}] [expr {$yt + $tri_wf / 2.0 + 0.31}]
        # strips counted from the tap: source, drain, source ...
        set strips [dict get $dev strips]
        if {$side > 0} {set strips [lreverse $strips]}
        foreach sx $strips j [lsearch -all $strips *] {
            if {$j % 2 == 0} {
                strip_to $sx $yt $tri_contacts $y_out
            } else {
                strip_to $sx $yt $tri_contacts $bar_y
                if {$side * $sx > $side * $d_far} {set d_far $sx}
            }
        }
        foreach gx [dict get $dev gates] {gate_via $gx $yt $tri_wf -1 0.5}
    }
    set spec [dict get $row_load [expr {$side < 0 ? "bar_a" : "bar_b"}]]
    bar $spec $d_far
    label_at [expr {$side < 0 ? "gn" : "gp"}] m2 [lindex $spec [expr {$side < 0 ? 1 : 2}]] $bar_y
    # sources and taps to the trunk in metal 3
    set join_x [expr {$side * ($tri_inner - 0.6)}]
    hline m2 [expr {$side * ($tri_outer - 0.24)}] [expr {$join_x - $side * 0.15}] $y_out 0.14
    cut 2 $join_x $y_out
    hline m3 [expr {$join_x + $side * 0.15}] [expr {$side * ($x_trunk - 0.15)}] $y_out
    # vtune bar under the triodes, on to the other side in metal 4
    set y_vt [expr {$yt - $tri_wf / 2.0 - 0.79}]
    hline m2 [expr {$side * ($tri_outer - 0.5)}] $join_x $y_vt
    stack 2 4 $join_x $y_vt
    lappend vtune_ends [list $join_x $y_vt]
}
# across in the gap between bleeds and loads, clear of the output tracks
set y_cross [expr {$y_load - $load_wf / 2.0 - 0.6}]
foreach end $vtune_ends {vline m4 [lindex $end 0] [expr {$y_cross - 0.15}] [expr {[lindex $end 1] + 0.15}]}
hline m4 [expr {[lindex $vtune_ends 0 0] - 0.15}] [expr {[lindex $vtune_ends 1 0] + 0.15}] $y_cross
label_at vtune m2 [expr {[lindex $vtune_ends 0 0] - 0.6}] [lindex $vtune_ends 0 1]

# ---- RB pair over the well, lying along x: RB_N from outn (left) to gn (right),
# RB_P from gp (left) to outp (right), a dummy below and above ----
set rb_head [rppd_head $rb]
set rb_pitch [rppd_pitch $rb]
set rb_y0 [expr {$nwell_top + 0.6 + [rppd_reach $rb]}]
foreach slot {0 1 2 3} name {RB_dummy_bottom RB_N RB_P RB_dummy_top} {
    rppd $name $rb 0 [expr {$rb_y0 + $slot * $rb_pitch}]
}
set y_rbn [expr {$rb_y0 + $rb_pitch}]
set y_rbp [expr {$rb_y0 + 2 * $rb_pitch}]
foreach {x y target} [list $rb_head $y_rbn $y_gn [expr {-$rb_head}] $y_rbp $y_gp] {
    via 2 $x $y
    vline m3 $x $y [expr {$target - 0.15}]
    cut 2 $x $target
}
hline m2 [expr {-$rb_head}] [expr {-$x_trunk - 0.15}] $y_rbn
cut 2 [expr {-$x_trunk}] $y_rbn
hline m2 $rb_head [expr {$x_trunk + 0.15}] $y_rbp
cut 2 $x_trunk $y_rbp
# dummies: heads joined along the body, to vss by metal 4 at the centre
foreach slot {0 3} {
    set y [expr {$rb_y0 + $slot * $rb_pitch}]
    hline m1 [expr {-$rb_head}] $rb_head $y 0.13
    stack 1 4 0 $y
}
set rb_top [expr {$rb_y0 + 3 * $rb_pitch + [rppd_reach $rb]}]

# ---- gate capacitors side by side over the RB pair, top plates to the load gates ----
set cg_def [generate cap_cmim [list w [dict get $cg w] l [dict get $cg l] doports 0]]
set probe [place $cg_def probe 0 0]
set plate [expr {[lindex $probe 2] - [lindex $probe 0]}]
delete
set top_plate [expr {[dict get $cg l] / 2.0 - 0.2}]
set cap_bottom [expr {$y_gp + 0.31 + 0.6}]
set cap_y [expr {$cap_bottom + $plate / 2.0}]
set x_land [expr {$cap_gap / 2.0 + ($plate - 2 * $top_plate) / 2.0 + 0.82}]
foreach side {-1 1} name {CG_N CG_P} bar_y [list $y_gn $y_gp] {
    place $cg_def $name [expr {$side * ($cap_gap + $plate) / 2.0}] $cap_y
    set x [expr {$side * $x_land}]
    stack 2 6 $x $bar_y
    rect m6 [expr {$x - 0.82}] [expr {$bar_y - 0.82}] [expr {$x + 0.82}] [expr {$cap_y - $top_plate + 1.0}]
    # bottom plate down to the tap ring
    set vx [expr {$side * ($x_ring - 1.6)}]
    rect m5 [expr {$vx - 0.31}] $ring_top [expr {$vx + 0.31}] [expr {$cap_bottom + 0.5}]
    stack 1 5 $vx [expr {$ring_top + 0.15}]
}
set cap_top [expr {$cap_y + $plate / 2.0}]

# ---- RS: equal segments in series, interleaved ABBA, a dummy at each end ----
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
    hline m3 $hx [expr {$side * ($x_trunk - 0.15)}] $y_first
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

# ---- output trunks in metal 3 ----
foreach side {-1 1} name {outn outp} y_top [list $y_rbn $y_rbp] {
    vline m3 [expr {$side * $x_trunk}] [expr {[dict get $rs_out $name] - 0.15}] [expr {$y_top + 0.15}]
    label_at $name m3 [expr {$side * $x_trunk}] $y_in
}

# ---- outer substrate ring on vss ----
set x_out [expr {max($tri_outer, $rs_reach, $cap_gap / 2.0 + $plate) + 1.0}]
set y_bot [expr {$y_vcm - 1.2}]
set y_top [expr {max($cap_top, $rb_top) + 1.0}]
ring ps [expr {-$x_out - 0.3}] [expr {$y_bot - 0.3}] [expr {$x_out + 0.3}] [expr {$y_top + 0.3}]
label_at vss m1 0 [expr {$y_bot - 0.15}]
foreach slot [lsearch -all $order D] {
    set y [expr {$y_rs0 + $slot * $rs_pitch}]
    foreach side {-1 1} {hline m1 [expr {$side * $rs_head}] [expr {$side * ($x_out + 0.15)}] $y 0.13}
}
foreach side {-1 1} {hline m1 [expr {$side * $x_ring}] [expr {$side * ($x_out + 0.15)}] $y_in 0.13}
vline m4 0 [expr {$rb_y0 - 0.15}] [expr {$y_top + 0.15}]
stack 1 4 0 [expr {$y_top + 0.15}]

select top cell
puts "gain_stage bbox [box values]"
gds write $out/gain_stage_magic.gds
quit -noprompt
