# sizes as in xschem/tia_pair.sch: total width and length in um, fingers
set input   {w 48 l 0.13 ng 8}
set diode   {w 8 l 0.13 ng 2}
set load    {w 60 l 0.5 ng 12}
set rf      {w 1 l 23}
set cdum    {w 11.5 l 11.5}
set enp     {w 1 l 0.13}
set enn     {w 0.5 l 0.13}
set clamp   {w 1 l 0.13}

# drawing choices: % of each finger contacted, via cuts on each strip and track, drain
# strip width; the input and load rows carry 1.4 mA a side, so their strips are doubly cut,
# and the load's are wide where its pitch allows
set rows {
    input {cover 20 cuts 2 strip 0.26}
    diode {cover 40 cuts 1 strip 0.26}
    load  {cover 20 cuts 2 strip 0.5}
}
set cover 40           ;# power-down switches
set quad_gap 1.11      ;# inner heads of the RF quad from the axis
set x_input -9.0       ;# input row near the left edge, where pd and in_r enter
set x_diode 8.5        ;# M2 row right of the input row, clear of in_r's bar
set x_tm 13.6          ;# output trunks outside the load well, 1 um apart
set x_tr 15.0
set x_ring 16.2        ;# substrate ring
set x_drop -15.35      ;# in_r up to CDUM's top plate beside its pin, clear of the bottom plate
set x_cdum -8.4
set x_pd_plate -11.45   ;# right end of pd's plate, so that pd's wiring matches in_r's
set tab_gap 0.95       ;# bottom plate via4 from CDUM: none under a MIM (MIM.i)

set out [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out
drc off
load tia_pair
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

# dummies at both ends of a row, every terminal on the source, the gate met on the side of
# its contact; returns the outer reach of each
proc dummies {name kind wf l left right y topc botc contacts cuts} {
    set dwidth [core_width $l 1]
    set pad [expr {$topc ? 1 : -1}]
    set reach {}
    foreach end {left right} edge [list $left $right] out {-1 1} {
        set dx [expr {$edge + $out * (0.3 + $dwidth / 2.0)}]
        set dummy [mos ${name}_dummy_$end $kind $wf $l 1 $topc $botc $::cover_of($name) $dx $y]
        set outer [lindex [dict get $dummy strips] [expr {$out < 0 ? 0 : 1}]]
        set gx [lindex [dict get $dummy gates] 0]
        set y_pad [expr {$y + $pad * ($wf / 2.0 + 0.22)}]
        rect m1 [expr {$gx - $out * 0.13}] [expr {$y_pad - 0.08}] [expr {$outer + $out * 0.13}] [expr {$y_pad + 0.08}]
        rect m1 [expr {$outer - 0.13}] [expr {$y + $pad * ($contacts - 0.01)}] [expr {$outer + 0.13}] [expr {$y_pad + $pad * 0.08}]
        if {$topc && $botc} {gate_pad $gx $y $wf -1}
        foreach sx [dict get $dummy strips] {cuts 1 $sx $y $cuts}
        dict set reach $end [expr {$dx + $out * $dwidth / 2.0}]
    }
    return $reach
}

# common-centroid row at (x, y), a pair sharing its source with a dummy at each end; the A
# track runs on the side of A's gate bar (1 above, -1 below) and B's on the other, S through
# the contacts; gates split (A on side, B opposite), common (on side), or units: two-finger
# devices abutting on their sources, each contacted on its own bar's side only
proc pair_row {name kind size x y gates side} {
    dict with ::rows $name {}
    set ::cover_of($name) $cover
    set ng [dict get $size ng]
    set l [dict get $size l]
    set wf [expr {[dict get $size w] / double($ng)}]
    set nets [centroid_strips $ng]
    set nf [expr {2 * $ng}]
    set pitch [finger_pitch $l]
    set contacts [contact_half $wf $cover]
    set half [track_half $cuts]
    set offset [expr {$contacts + 0.26 + $half}]
    set track(A) [expr {$y + $side * $offset}]
    set track(S) $y
    set track(B) [expr {$y - $side * $offset}]
    if {$offset + $half > $wf / 2.0 - 0.07} {error "$name: no room for tracks beside $cover % contacts"}

    if {$gates eq "units"} {
        if {[lindex $nets 0] ne "S"} {error "$name: units need a row that starts on a source"}
        set left [expr {$x - [core_width $l $nf] / 2.0}]
        set row [dict create strips {} gates {} left $left right [expr {$left + [core_width $l $nf]}]]
        for {set k 0} {$k < $ng} {incr k} {
            set net [lindex $nets [expr {2 * $k + 1}]]
            set own [expr {$net eq "A" ? $side : -$side}]
            set ux [expr {$left + $pitch + 0.15 + $k * 2 * $pitch}]
            set unit [mos ${name}_$k $kind $wf $l 2 [expr {$own > 0}] [expr {$own < 0}] $cover $ux $y]
            dict set row strips [concat [lrange [dict get $row strips] 0 end-1] [dict get $unit strips]]
            dict lappend row gates {*}[dict get $unit gates]
        }
        set topc [expr {$side > 0}]
        set botc [expr {$side < 0}]
    } else {
        set topc [expr {$gates eq "split" || $side > 0}]
        set botc [expr {$gates eq "split" || $side < 0}]
        set row [mos $name $kind $wf $l $nf $topc $botc $cover $x $y]
    }

    foreach sx [dict get $row strips] net $nets {
        if {$net eq "S"} {cuts 1 $sx $y $cuts} else {strip_to $sx $y $contacts $track($net) $strip $cuts}
    }
    set reach [dummies $name $kind $wf $l [dict get $row left] [dict get $row right] $y $topc $botc $contacts $cuts]
    dict set row reach_left [dict get $reach left]
    dict set row reach_right [dict get $reach right]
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
        }
        units {
            foreach gx $ax {gate_via $gx $y $wf $side}
            foreach gx $bx {gate_via $gx $y $wf [expr {-$side}]}
        }
        common {
            set ax [lsort -real [concat $ax $bx]]
            foreach gx $ax {gate_via $gx $y $wf $side}
        }
    }
    dict set row bar_a [list $edge [lindex $ax 0] [lindex $ax end]]
    if {$bx ne "" && $gates ne "common"} {
        dict set row bar_b [list [expr {$y - $side * ($wf / 2.0 + 0.29)}] [lindex $bx 0] [lindex $bx end]]
    }
    return $row
}

proc row_half {size} {
    set l [dict get $size l]
    expr {([core_width $l [expr {2 * [dict get $size ng]}]] + 2 * (0.3 + [core_width $l 1])) / 2.0}
}

# a gate bar, stretched to reach x
proc bar {spec {reach ""}} {
    lassign $spec y x1 x2
    if {$reach ne ""} {
        set x1 [expr {min($x1, $reach)}]
        set x2 [expr {max($x2, $reach)}]
    }
    hline m2 [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $y
}

# a drain track from its strips to x, with the cut to a trunk there
proc track_to {row net x {cut 1}} {
    set xs [list $x]
    foreach i [lsearch -all [dict get $row nets] $net] {lappend xs [lindex [dict get $row strips] $i]}
    set y [dict get $row tracks $net]
    hline m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $y [dict get $row half]
    if {$cut} {cuts 2 $x $y [dict get $row cuts]}
}

# single-finger switch with its gate contact above, top of its diffusion at y_top; the
# strips are met at the diffusion's centre or by metal 1 downwards
proc single {inst kind size x} {
    set w [dict get $size w]
    set y [expr {$::y_switch_top - $w / 2.0}]
    set dev [mos $inst $kind $w [dict get $size l] 1 1 0 $::cover $x $y]
    gate_pad [lindex [dict get $dev gates] 0] $y $w 1
    dict set dev y $y
    dict set dev w $w
    return $dev
}
proc strip {dev i} {lindex [dict get $dev strips] $i}
proc gate {dev} {lindex [dict get $dev gates] 0}
proc down {dev i y} {vline m1 [strip $dev $i] $y [dict get $dev y] 0.13}

# floorplan, bottom up: vss rail, power-down switches on the right, the RF quad, the input
# row with pd's bar below it and in_r's above, CDUM over the input row, the diode row on the
# right, the load row in its well under the vdd rail; inputs on the left edge, outputs on the
# right, their trunks outside the load well
set input_wf [expr {[dict get $input w] / double([dict get $input ng])}]
set diode_wf [expr {[dict get $diode w] / double([dict get $diode ng])}]
set load_wf [expr {[dict get $load w] / double([dict get $load ng])}]
set seg [dict create w [dict get $rf w] l [expr {[dict get $rf l] / 2.0}]]
set seg_pitch [rppd_pitch $seg]
set seg_head [rppd_head $seg]
set quad_x [expr {$seg_head + $quad_gap}]
set inner $quad_gap
set outer [expr {$quad_x + $seg_head}]
set x_edge [expr {$x_ring + 0.15}]

set y_bot 0.0
set y_switch_top 2.9
set y_ntap [expr {$y_bot + 1.1}]
set y_en [expr {$y_switch_top + 0.9}]
set y_seg0 [expr {$y_en + 0.9}]
set y_in [expr {$y_seg0 + 3 * $seg_pitch + 1.2 + $input_wf / 2.0 + 0.29}]
set y_diode [expr {$y_in + 5.8}]
set y_load [expr {$y_diode + 6.1}]
set y_vdd [expr {$y_load + $load_wf / 2.0 + 0.29 + 0.65}]
set y_top [expr {$y_vdd + 1.8}]
proc slot_y {slot} {expr {$::y_seg0 + $slot * $::seg_pitch}}

# RF quad: RFM (A) and RFR (B) as two segments each, cross-coupled over two columns, a dummy
# row below and above; fb_m and fb_r at the left column's outer heads, the outputs at the
# right column's
set quad {0 {D D} 1 {B A} 2 {A B} 3 {D D}}
foreach {slot kinds} $quad {
    foreach kind $kinds side {-1 1} {
        rppd RF[expr {$side < 0 ? "L" : "R"}]_$kind$slot $seg [expr {$side * $quad_x}] [slot_y $slot]
    }
}
foreach port {fb_m fb_r} slot {2 1} {
    hline m2 [expr {-$x_edge}] [expr {-$outer}] [slot_y $slot]
    label_at $port m2 [expr {-$x_edge + 0.1}] [slot_y $slot]
}
# the crossing: A in metal 2 from slot 2 down to slot 1, B in metal 3 up
hline m2 [expr {-$inner}] -0.3 [slot_y 2]
vline m2 -0.3 [expr {[slot_y 1] - 0.15}] [expr {[slot_y 2] + 0.15}]
hline m2 -0.3 $inner [slot_y 1]
foreach x [list [expr {-$inner}] $inner] slot {1 2} {via 2 $x [slot_y $slot]}
hline m3 [expr {-$inner}] 0.3 [slot_y 1]
vline m3 0.3 [expr {[slot_y 1] - 0.15}] [expr {[slot_y 2] + 0.15}]
hline m3 0.3 $inner [slot_y 2]
# outputs to their trunks, the dummies' heads to the ring
foreach x [list $x_tm $x_tr] slot {1 2} {
    hline m2 $outer [expr {$x + 0.15}] [slot_y $slot]
    cut 2 $x [slot_y $slot]
}
foreach slot {0 3} {
    foreach side {-1 1} {hline m1 [expr {$side * $inner}] [expr {$side * $x_ring}] [slot_y $slot] 0.13}
}

# input row, M1M (A) gated by pd below, M1R (B) by in_r above, each unit contacted on its
# own side only; the ring is its tie on the left
set row_in [pair_row input sg13_lv_nmos $input $x_input $y_in units -1]
set x_ptap [expr {$x_input + [row_half $input] + 0.75}]
tap ps [expr {$x_ptap - 0.15}] [expr {$y_in - $input_wf / 2.0 - 0.3}] \
    [expr {$x_ptap + 0.15}] [expr {$y_in + $input_wf / 2.0 + 0.3}]
cuts 1 $x_ptap $y_in 2
set y_pd [lindex [dict get $row_in bar_a] 0]
set y_in_r [lindex [dict get $row_in bar_b] 0]
bar [dict get $row_in bar_a] [expr {-$x_edge + 0.15}]
bar [dict get $row_in bar_b] [expr {-$x_edge + 0.15}]
label_at pd m2 [expr {-$x_edge + 0.1}] $y_pd

# pd enters through a metal 2 plate between vss in metal 1 and metal 3, over the top dummy
# and around its head: CDUM's top plate fringes about 2.6 fF onto in_r, which pd must carry
# too
set y_plate [expr {[slot_y 3] - 0.95}]
set x_head [expr {-$outer}]
rect m1 [expr {-$x_edge}] [expr {$y_plate - 0.1}] [expr {$x_head - 0.45}] [expr {$y_pd - 0.3}]
rect m1 [expr {$x_head + 0.4}] [expr {$y_plate - 0.1}] $x_pd_plate [expr {$y_pd - 0.41}]
rect m2 [expr {-$x_edge}] $y_plate [expr {$x_head - 0.45}] [expr {$y_pd + 0.15}]
rect m2 [expr {$x_head + 0.45}] $y_plate $x_pd_plate [expr {$y_pd + 0.15}]
rect m3 [expr {-$x_edge - 0.15}] [expr {$y_plate - 0.1}] [expr {$x_pd_plate + 0.1}] [expr {$y_pd + 0.25}]
label_at in_r m2 [expr {-$x_edge + 0.1}] $y_in_r
track_to $row_in A $x_edge 0
track_to $row_in B $x_edge 0
foreach x [list $x_tm $x_tr] net {A B} {cuts 2 $x [dict get $row_in tracks $net] 2}
hline m2 [expr {-$x_ring - 0.15}] [expr {$x_ring + 0.15}] $y_in [dict get $row_in half]
label_at tia_m m2 [expr {$x_edge - 0.1}] [dict get $row_in tracks A]
label_at tia_r m2 [expr {$x_edge - 0.1}] [dict get $row_in tracks B]

# CDUM over the input row, its top plate from in_r's bar, its bottom plate through a tab
# beyond each side onto the source track
set cdum_def [generate cap_cmim [list w [dict get $cdum w] l [dict get $cdum l] doports 0]]
set probe [place $cdum_def probe 0 0]
set plate [expr {[lindex $probe 2] - [lindex $probe 0]}]
delete
set top_plate [expr {[dict get $cdum w] / 2.0 - 0.2}]
set y_cdum [expr {$y_in + 0.6}]
place $cdum_def CDUM $x_cdum $y_cdum
stack 2 6 $x_drop $y_in_r
rect m6 [expr {$x_drop - 0.82}] [expr {$y_in_r - 0.82}] [expr {$x_cdum - $top_plate + 1.0}] [expr {$y_in_r + 0.82}]
foreach side {-1 1} {
    set x_tab [expr {$x_cdum + $side * ($plate / 2.0 - 0.6 + $tab_gap)}]
    stack 2 5 $x_tab $y_in
    rect m5 [expr {$x_cdum + $side * ($plate / 2.0 - 0.19)}] [expr {$y_in - 0.19}] [expr {$x_tab + $side * 0.19}] [expr {$y_in + 0.19}]
}

# diode row on the right, M2M (A) above and M2R (B) below; each bar meets its track beside
# the row and goes on to its trunk
set row_diode [pair_row diode sg13_lv_nmos $diode $x_diode $y_diode split 1]
set diode_half [row_half $diode]
set x_join [expr {$x_diode + $diode_half + 0.4}]
foreach side {-1 1} {
    set x [expr {$x_diode + $side * ($diode_half + 0.75)}]
    tap ps [expr {$x - 0.15}] [expr {$y_diode - $diode_wf / 2.0 - 0.3}] [expr {$x + 0.15}] [expr {$y_diode + $diode_wf / 2.0 + 0.3}]
    cut 1 $x $y_diode
}
foreach net {A B} spec [list [dict get $row_diode bar_a] [dict get $row_diode bar_b]] trunk [list $x_tm $x_tr] {
    track_to $row_diode $net $x_join 0
    set y_track [dict get $row_diode tracks $net]
    set y_bar [lindex $spec 0]
    vline m2 $x_join [expr {min($y_track, $y_bar) - 0.15}] [expr {max($y_track, $y_bar) + 0.15}]
    bar $spec $trunk
    cut 2 $trunk $y_bar
}
hline m2 [expr {$x_diode - $diode_half - 0.9}] [expr {$x_ring + 0.15}] $y_diode [dict get $row_diode half]

# load row, common gate vbp_tia below, in its well with an n+ tap ring on vdd
set row_load [pair_row load sg13_lv_pmos $load 0 $y_load common -1]
set load_half [row_half $load]
set x_ntap [expr {$load_half + 0.6}]
set well_half [expr {$x_ntap + 0.15 + 0.24}]
rect nwell [expr {-$well_half}] [expr {$y_load - $load_wf / 2.0 - 0.31}] $well_half [expr {$y_vdd + 0.39}]
foreach side {-1 1} {
    set x [expr {$side * $x_ntap}]
    tap ns [expr {$x - 0.15}] [expr {$y_load - $load_wf / 2.0}] [expr {$x + 0.15}] [expr {$y_vdd + 0.15}]
}
tap ns [expr {-$x_ntap - 0.15}] [expr {$y_vdd - 0.15}] [expr {$x_ntap + 0.15}] [expr {$y_vdd + 0.15}]
bar [dict get $row_load bar_a] [expr {-$x_edge + 0.15}]
label_at vbp_tia m2 [expr {-$x_edge + 0.1}] [lindex [dict get $row_load bar_a] 0]
track_to $row_load A $x_tm
track_to $row_load B $x_tr
hline m2 [expr {-$x_ntap - 0.15}] [expr {$x_ntap + 0.15}] $y_load [dict get $row_load half]

# power-down switches: MENP and MENN make en_b, MCLM and MCLR hang from the output trunks
set x_menp 9.4
set x_menn 11.2
set menp [single MENP sg13_lv_pmos $enp $x_menp]
set menn [single MENN sg13_lv_nmos $enn $x_menn]
set mclm [single MCLM sg13_lv_nmos $clamp [expr {$x_tm - 0.255}]]
set mclr [single MCLR sg13_lv_nmos $clamp [expr {$x_tr - 0.255}]]
rect nwell [expr {$x_menp - 1.0}] [expr {$y_ntap - 0.5}] [expr {$x_menp + 1.0}] [expr {$y_switch_top + 0.31}]
tap ns [expr {$x_menp - 0.7}] [expr {$y_ntap - 0.15}] [expr {$x_menp + 0.7}] [expr {$y_ntap + 0.15}]
down $menp 0 $y_ntap
foreach dev [list $menn $mclm $mclr] i {1 0 0} {down $dev $i $y_bot}
set y_gate [expr {$y_switch_top + 0.315}]
rect m1 [expr {[gate $menp] - 0.13}] [expr {$y_gate - 0.175}] [expr {[gate $menn] + 0.13}] [expr {$y_gate + 0.175}]
set x_enb [expr {$x_menn + 1.3}]
rect m1 [expr {$x_enb - 0.13}] [expr {$y_gate - 0.175}] [expr {[gate $mclr] + 0.13}] [expr {$y_gate + 0.175}]
foreach dev [list $menp $menn] i {1 0} {via 1 [strip $dev $i] [dict get $dev y]}
hline m2 [strip $menp 1] $x_enb [dict get $menp y]
vline m2 $x_enb [dict get $menp y] $y_gate
via 1 $x_enb $y_gate
foreach x [list $x_tm $x_tr] {stack 1 3 $x [dict get $mclm y]}
set x_en [expr {($x_menp + $x_menn) / 2.0}]
via 1 $x_en $y_gate
vline m2 $x_en $y_gate $y_en
hline m2 $x_en [expr {$x_edge}] $y_en
label_at en m2 [expr {$x_edge - 0.1}] $y_en

# output trunks from the switches up to the load row's tracks
vline m3 $x_tm [dict get $mclm y] [expr {[dict get $row_load tracks A] + 0.35}] 0.2
vline m3 $x_tr [dict get $mclm y] [expr {[dict get $row_load tracks B] + 0.35}] 0.2

# substrate ring, vss rail with straps up to the input row's source track
foreach {x1 y1 x2 y2} [list -$x_ring $y_bot -$x_ring $y_top $x_ring $y_bot $x_ring $y_top \
        -$x_ring $y_bot $x_ring $y_bot -$x_ring $y_top $x_ring $y_top] {
    tap ps [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}
hline m3 [expr {-$x_edge}] $x_edge $y_bot 0.5
for {set x [expr {-$x_ring + 1.5}]} {$x < $x_ring} {set x [expr {$x + 4.0}]} {stack 1 3 $x $y_bot}
foreach side {-1 1} {
    set x [expr {$side * $x_ring}]
    cuts 1 $x $y_in 2
    cuts 2 $x $y_in 2
    vline m3 $x $y_bot [expr {$y_in + 0.35}] 0.3
}
cut 1 $x_ring $y_diode
label_at vss m3 0 $y_bot

# vdd rail over the well's top tap, straps down to the load's source track; metal 4 down
# the right side to MENP's well
hline m3 [expr {-$x_edge}] $x_edge $y_vdd 0.5
for {set x [expr {-$x_ntap + 1.0}]} {$x < $x_ntap} {set x [expr {$x + 4.0}]} {stack 1 3 $x $y_vdd}
foreach side {-1 1} {
    set x [expr {$side * $x_ntap}]
    cuts 1 $x $y_load 2
    cuts 2 $x $y_load 2
    vline m3 $x [expr {$y_load - 0.35}] $y_vdd 0.3
}
set x_vdd4 15.5
stack 3 4 $x_vdd4 $y_vdd
vline m4 $x_vdd4 $y_ntap [expr {$y_vdd + 0.19}]
hline m4 [expr {$x_menp + 0.5 - 0.19}] $x_vdd4 $y_ntap
stack 1 4 [expr {$x_menp + 0.5}] $y_ntap
label_at vdd m3 0 $y_vdd

select top cell
puts "tia_pair bbox [box values]"
gds write $out/tia_pair_magic.gds
quit -noprompt
