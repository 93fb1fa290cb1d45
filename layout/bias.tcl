# sizes as in xschem/bias.sch; the layout splits some devices into fingers of equal total width
set track_pitch 0.6    ;# Metal2 tracks, 0.3 um wide
set track_first 0.6    ;# first strip track from the diffusion edge
set gate_first 0.85    ;# first gate track from the far edge of the tallest device
set rail_gap 1.0       ;# a 1 um rail to its neighbour tracks
set unit_gap 0.3       ;# diffusions side by side
set tap_gap 0.6        ;# a tap stripe to the diffusions beside it

# resistors in segments along x, total length as in the schematic
set rp_seg {w 0.5 l 37.2}     ;# RP, five in series
set rc_seg {w 0.5 l 37.0}     ;# RC, two
set rz_seg {w 0.5 l 33.34}    ;# RZ, three
set rq {w 0.5 l 5.0}
set rref {w 0.5 l 5.6}

# capacitors: area in um^2 as in the schematic, drawn as plates 75 um wide; CX (2 x 75 x 54 in
# the schematic, each under the kit's 5625 um^2 for one MIM) is three plates of the same total
set plate_w 75.0
set cap_area {CI 400 CTIA 400 CDAC 400 CB 900 CT 900 CC 2500 CX 8100}
set cap_gap 1.8        ;# bottom plates 0.6 apart (M5.f)
set cap_gap_top 1.3    ;# one bottom plate, top plates 1.64 apart (TM1.b)
set drop_gap 1.25      ;# top plate drop (via4, TopVia1) from its MIM
set tab_gap 0.95       ;# bottom plate via4 from its MIM: none under a MIM (MIM.i)

set out [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out
drc off
load bias
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# wires are painted with their net and recorded, so that two nets that touch or come too close
# in Metal1 to Metal5 stop the script
set wires {}
set spacing {m1 0.18 m2 0.21 m3 0.21 m4 0.21 m5 0.6}
proc wire {layer net x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    lappend ::wires [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}
proc hwire {layer net x1 x2 y {half 0.15}} {wire $layer $net $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]}
proc vwire {layer net x y1 y2 {half 0.15}} {wire $layer $net [expr {$x - $half}] $y1 [expr {$x + $half}] $y2}
proc pad {layer net x y half} {wire $layer $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}

proc check_wires {} {
    foreach layer [dict keys $::spacing] {
        set gap [dict get $::spacing $layer]
        set mine [lsort -real -index 2 [lsearch -all -inline -index 0 $::wires $layer]]
        set n [llength $mine]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $mine $i] - net ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $mine $j] - other bx1 by1 bx2 by2
                if {$bx1 >= $ax2 + $gap} break
                if {$net eq $other} continue
                if {$by1 < $ay2 + $gap - 1e-6 && $ay1 < $by2 + $gap - 1e-6 && $bx1 < $ax2 + $gap - 1e-6} {
                    error "$layer: $net at ($ax1 $ay1 $ax2 $ay2) against $other at ($bx1 $by1 $bx2 $by2)"
                }
            }
        }
    }
}

# a via stack from metal `from` to metal `to`, each pad recorded on the net
proc tower {net from to x y} {
    set pads {- 0.15 0.19 0.19 0.19 0.31 0.82}
    set metals {- m1 m2 m3 m4 m5 m6}
    for {set n $from} {$n <= $to} {incr n} {
        set half [lindex $pads $n]
        if {$n == 5 && $from <= 4 && $to == 5} {set half 0.19}
        if {$n == 5 && $to == 6} {set half 0.31}
        if {$n <= 5} {pad [lindex $metals $n] $net $x $y $half} else {rect m6 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}
    }
    for {set n $from} {$n < $to} {incr n} {cut $n $x $y}
}

# rows: devices side by side with their diffusion edges on one line; the strip tracks lie
# beyond that edge (side 1: above), the gate tracks beyond the far edge of the deepest device,
# and the rail is the outermost strip track
proc row {name kind side edge depth strip_nets gate_nets rail} {
    global track_pitch track_first gate_first rail_gap
    set tracks {}
    foreach net $strip_nets i [lsearch -all $strip_nets *] {
        dict set tracks $net [expr {$edge + $side * ($track_first + $i * $track_pitch)}]
    }
    # two rows share a rail, each with its cuts on its own half
    set last [expr {$track_first + ([llength $strip_nets] - 1) * $track_pitch}]
    set rail_y [expr {$edge + $side * ($last + $rail_gap)}]
    dict set tracks $rail [expr {$rail_y - $side * 0.25}]
    set gates {}
    foreach net $gate_nets i [lsearch -all $gate_nets *] {
        dict set gates $net [expr {$edge - $side * ($depth + $gate_first + $i * $track_pitch)}]
    }
    set ::rows($name) [dict create kind $kind side $side edge $edge depth $depth rail $rail \
        tracks $tracks gates $gates rail_y $rail_y]
}
# a row's height from its gate tracks to its rail, for the floorplan
proc row_reach {depth strips gates} {
    global track_pitch track_first gate_first rail_gap
    list [expr {$depth + $gate_first + ($gates - 1) * $track_pitch}] \
        [expr {$track_first + ($strips - 1) * $track_pitch + $rail_gap}]
}
proc rget {name key} {dict get $::rows($name) $key}
proc track {name net} {dict get $::rows($name) tracks $net}
proc gtrack {name net} {dict get $::rows($name) gates $net}
proc on_track {name net x} {lappend ::taps($name,tracks,$net) $x}
proc on_gtrack {name net x} {lappend ::taps($name,gates,$net) $x}

# one generator device in a row, its diffusion's left end at x; every strip goes to its net's
# track in Metal1, every gate to its net's gate track; returns the right end
proc unit {name inst wf l nf x strips gates {cover 100}} {
    set s [rget $name side]
    set kind [expr {[rget $name kind] eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set yc [expr {[rget $name edge] - $s * $wf / 2.0}]
    if {[llength $strips] != $nf + 1 || [llength $gates] != $nf} {error "$inst: $nf fingers need [expr {$nf + 1}] strips and $nf gates"}
    set dev [mos $inst $kind $wf $l $nf [expr {$s < 0}] [expr {$s > 0}] $cover [expr {$x + [core_width $l $nf] / 2.0}] $yc]
    foreach sx [dict get $dev strips] net $strips {
        set ty [track $name $net]
        vwire m1 $net $sx $yc [expr {$ty + $s * 0.15}] 0.13
        cut 1 $sx $ty
        on_track $name $net $sx
    }
    foreach gx [dict get $dev gates] net $gates {
        set gy [gtrack $name $net]
        vwire m1 $net $gx [expr {$yc - $s * ($wf / 2.0 + 0.14)}] [expr {$gy - $s * 0.15}] 0.13
        cut 1 $gx $gy
        on_gtrack $name $net $gx
    }
    lappend ::placed [list $name $inst $x [dict get $dev right]]
    return [dict get $dev right]
}

# a one-finger dummy with every terminal on net (the rail unless given)
proc dummy {name inst wf l x {net ""}} {
    if {$net eq ""} {set net [rget $name rail]}
    set s [rget $name side]
    set kind [expr {[rget $name kind] eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set yc [expr {[rget $name edge] - $s * $wf / 2.0}]
    set dev [mos $inst $kind $wf $l 1 [expr {$s < 0}] [expr {$s > 0}] 100 [expr {$x + [core_width $l 1] / 2.0}] $yc]
    foreach sx [dict get $dev strips] {
        set ty [track $name $net]
        vwire m1 $net $sx $yc [expr {$ty + $s * 0.15}] 0.13
        cut 1 $sx $ty
        on_track $name $net $sx
    }
    lassign [dict get $dev strips] outer
    set gx [lindex [dict get $dev gates] 0]
    set y_pad [expr {$yc - $s * ($wf / 2.0 + 0.22)}]
    wire m1 $net [expr {$outer - 0.13}] [expr {$y_pad - 0.08}] [expr {$gx + 0.13}] [expr {$y_pad + 0.08}]
    vwire m1 $net $outer $yc [expr {$y_pad - $s * 0.08}] 0.13
    return [dict get $dev right]
}

# tap stripe across the row's diffusion band, its Metal1 on to the rail or to net's track
proc row_tap {name x {net ""}} {
    if {$net eq ""} {set net [rget $name rail]}
    set s [rget $name side]
    set edge [rget $name edge]
    set far [expr {$edge - $s * [rget $name depth]}]
    set type [expr {[rget $name kind] eq "p" ? "ns" : "ps"}]
    tap $type [expr {$x - 0.15}] [expr {min($edge, $far)}] [expr {$x + 0.15}] [expr {max($edge, $far)}]
    set ty [track $name $net]
    vwire m1 $net $x [expr {$edge - $s * 0.3}] [expr {$ty + $s * 0.15}] 0.13
    cut 1 $x $ty
    on_track $name $net $x
    return [expr {$x + 0.15 + $::tap_gap}]
}

# n-well over part of a row, from its gate side to just beyond its diffusion edge
proc row_well {name x1 x2} {
    set s [rget $name side]
    set edge [rget $name edge]
    rect nwell $x1 [expr {$edge + $s * 0.31}] $x2 [expr {$edge - $s * ([rget $name depth] + 0.31)}]
}

# Metal2 tracks over the span of their taps
proc row_finish {name} {
    foreach key {tracks gates} {
        dict for {net y} [rget $name $key] {
            if {![info exists ::taps($name,$key,$net)]} continue
            set xs $::taps($name,$key,$net)
            set half 0.15
            if {$net eq [rget $name rail] && $key eq "tracks"} {
                set half 0.5
                set y [rget $name rail_y]
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.5)}]
            hwire m2 $net $x1 $x2 $y $half
        }
    }
}

# Metal3 riser at x through the named tracks: {row strip|gate} pairs or plain y values
proc riser {net x args} {
    set ys {}
    foreach end $args {
        if {[llength $end] == 1} {lappend ys $end; continue}
        lassign $end name which
        if {$which eq "gate"} {
            lappend ys [gtrack $name $net]
            on_gtrack $name $net $x
        } else {
            lappend ys [track $name $net]
            on_track $name $net $x
        }
        cut 2 $x [lindex $ys end]
    }
    vwire m3 $net $x [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# common-centroid drains of a pair over 2 ng fingers (A, B), S for the source; as in gain_stage
proc centroid_strips {ng} {
    if {$ng % 4 == 0} {
        set strips S
        for {set i 0} {$i < $ng} {incr i} {lappend strips [lindex {A B B A} [expr {$i % 4}]] S}
        return $strips
    }
    set half {}
    for {set i 0} {$i < ($ng - 2) / 2} {incr i} {lappend half [lindex {B A A B} [expr {$i % 4}]]}
    set strips {}
    foreach d [concat A $half B [lreverse $half] A] {lappend strips $d S}
    return [lrange $strips 0 end-1]
}
proc finger_nets {strips a b} {
    set gates {}
    for {set i 0} {$i < [llength $strips] - 1} {incr i} {
        set left [lindex $strips $i]
        lappend gates [expr {($left eq "S" ? [lindex $strips [expr {$i + 1}]] : $left) eq "A" ? $a : $b}]
    }
    return $gates
}
proc repeat {n item} {lrepeat $n $item}

# floorplan, bottom up: the resistor array, NMOS rows R1 and R2 sharing a vss rail, PMOS rows
# R3 and R4 sharing a vdd rail; the capacitor plates over all of it
set x0 4.0
set y_base 20.0

set r1_strips {ibias vbp_tia p1 vrep vb_bleed vbt dt de nr vb_dac x vtune en_b}
set r1_gates {ibias nr en_b en}
set r2_strips {yp ir yq vrep g3 d1 xc yr x vb_bleed oa ob vtune}
set r2_gates {g3 xc d1 yr x oa ob}
set r3_strips {d1 g3 p1 ir nr vbt tl vtune vb_dac vbp_tia vb_bleed vrep vcm en_b}
set r3_gates {p1 ir vbt vb_dac vbp_tia vb_bleed en}
set r4_strips {vrep yr x oa ob tl dt}
set r4_gates {vrep vcm de dt vtune_fb}

lassign [row_reach 2.1 [llength $r1_strips] [llength $r1_gates]] below above
set e1 [expr {$y_base + $below}]
set y_vss [expr {$e1 + $above}]
lassign [row_reach 4 [llength $r2_strips] [llength $r2_gates]] below above
set e2 [expr {$y_vss + $above}]
set y_r2_top [expr {$e2 + $below}]
lassign [row_reach 4 [llength $r3_strips] [llength $r3_gates]] below above
set e3 [expr {$y_r2_top + 1.2 + $below}]
set y_vdd [expr {$e3 + $above}]
lassign [row_reach 10 [llength $r4_strips] [llength $r4_gates]] below above
set e4 [expr {$y_vdd + $above}]
set y_r4_top [expr {$e4 + $below}]

row R1 n 1 $e1 2.1 $r1_strips $r1_gates vss
row R2 n -1 $e2 4 $r2_strips $r2_gates vss
row R3 p 1 $e3 4 $r3_strips $r3_gates vdd
row R4 p -1 $e4 10 $r4_strips $r4_gates vdd

# R1: the ibias mirrors, N0 and N1 interleaved by fingers, the small ones beside; N4/N5 and
# NR1/NR2 common-centroid; the power-down switches
set x [row_tap R1 $x0]
set x [expr {[dummy R1 D1a 2 1 $x] + $unit_gap}]
foreach {inst wf drain} {N6 0.4 vbt N7 0.5 vb_bleed NS1 1 p1} {
    set x [expr {[unit R1 $inst $wf 1 1 $x [list vss $drain] ibias] + $unit_gap}]
}
foreach who {A B B A A B B A A B} i {0 1 2 3 4 5 6 7 8 9} {
    if {$who eq "A"} {
        set x [expr {[unit R1 N0_$i 2 1 1 $x {vss ibias} ibias] + $unit_gap}]
    } else {
        set x [expr {[unit R1 N1_$i 2.1 1 1 $x {vss vbp_tia} ibias] + $unit_gap}]
    }
}
set x [expr {[unit R1 N3 1.6 1 1 $x {vss vrep} ibias] + $unit_gap}]
set x [expr {[dummy R1 D1b 2 1 $x] + $tap_gap + 0.15}]
set x [row_tap R1 $x]
set x [expr {[dummy R1 D1c 2 4 $x] + $unit_gap}]
set x [expr {[unit R1 N45 2 4 4 $x {dt vss de vss dt} [repeat 4 ibias]] + $unit_gap}]
set x [expr {[dummy R1 D1d 2 4 $x] + $tap_gap + 0.15}]
set x [row_tap R1 $x]
set x [expr {[dummy R1 D1e 2 4 $x] + $unit_gap}]
set x [expr {[unit R1 NR 2 4 4 $x {nr vss vb_dac vss nr} [repeat 4 nr]] + $unit_gap}]
set x [expr {[dummy R1 D1f 2 4 $x] + $tap_gap + 0.15}]
set x [row_tap R1 $x]
set x [expr {[unit R1 NOFF 2 0.13 1 $x {vss ibias} en_b] + $unit_gap}]
set x [expr {[unit R1 NOFXT 1 0.13 2 $x {x vss vtune} {en_b en_b}] + $unit_gap}]
set x [expr {[unit R1 MENN 0.5 0.13 1 $x {vss en_b} en] + $tap_gap + 0.15}]
set x_r1_end [row_tap R1 $x]

# R2: M3 between M4 and M5 pairs, each pair on its own source; M1 and M2; ND/NM sharing their
# source; NX; N2S split about NA and NB
set x [row_tap R2 $x0]
set x [expr {[dummy R2 D2a 4 1 $x] + $unit_gap}]
foreach kind {4 5 4 5 3 5 4 5 4} i {0 1 2 3 4 5 6 7 8} {
    switch $kind {
        3 {set x [unit R2 M3 4 1 1 $x {vss g3} g3]}
        4 {set x [unit R2 M4_$i 4 1 2 $x {yp ir yp} {g3 g3}]}
        5 {set x [unit R2 M5_$i 4 1 2 $x {yq vrep yq} {g3 g3}]}
    }
    set x [expr {$x + $unit_gap}]
}
set x [expr {[dummy R2 D2b 4 1 $x] + $tap_gap + 0.15}]
set x [row_tap R2 $x]
set x [expr {[unit R2 M1 2 2 1 $x {vss d1} xc] + $unit_gap}]
set x [expr {[unit R2 M2 4 1 1 $x {xc ir} d1] + $tap_gap + 0.15}]
set x [row_tap R2 $x]
# NDM's diffusion is 33 um long between two taps: dummies of 1.5 um keep its middle within the
# kit's 20 um of a tap (LU.b as the rule reads; 2 um dummies left 0.22 um of it beyond)
set x [expr {[dummy R2 D2c 4 1.5 $x] + $unit_gap}]
set x [expr {[unit R2 NDM 4 16 2 $x {yr vss x} {yr yr}] + $unit_gap}]
set x [expr {[dummy R2 D2d 4 1.5 $x] + $tap_gap + 0.15}]
set x [row_tap R2 $x]
set x [expr {[unit R2 NX 4 1 2 $x {vss vb_bleed vss} {x x}] + $tap_gap + 0.15}]
set x [row_tap R2 $x]
set x [expr {[dummy R2 D2e 2 5 $x] + $unit_gap}]
foreach {inst strips gate} {N2S_a {vtune vss} ob NA {vss oa} oa NB {ob vss} oa N2S_b {vss vtune} ob} {
    set x [expr {[unit R2 $inst 2 5 1 $x $strips $gate] + $unit_gap}]
}
set x [expr {[dummy R2 D2f 2 5 $x] + $tap_gap + 0.15}]
set x_r2_end [row_tap R2 $x]

# R3, one vdd well: PS2/PS3/PS1 about the centre, PR1/PR2 and PTD/PT/P2S common-centroid, PDAC
# in two halves about a tap, PTIA, MBD and the power-down switches
set x [row_tap R3 $x0]
set x [expr {[dummy R3 D3a 0.5 2 $x] + $unit_gap}]
set x [expr {[unit R3 PS 0.5 2 12 $x {vdd d1 vdd g3 vdd p1 vdd p1 vdd g3 vdd d1 vdd} [repeat 12 p1]] + $unit_gap}]
set x [expr {[dummy R3 D3b 0.5 2 $x] + $tap_gap + 0.15}]
set x [row_tap R3 $x]
set x [expr {[dummy R3 D3c 4 1 $x] + $unit_gap}]
set x [expr {[unit R3 PR 4 1 8 $x {vdd ir vdd nr vdd nr vdd ir vdd} [repeat 8 ir]] + $unit_gap}]
set x [expr {[dummy R3 D3d 4 1 $x] + $tap_gap + 0.15}]
set x [row_tap R3 $x]
set x [expr {[dummy R3 D3e 4 1 $x] + $unit_gap}]
set x [expr {[unit R3 PT 4 1 12 $x {vdd vbt vdd tl vdd vtune vdd vtune vdd tl vdd vbt vdd} [repeat 12 vbt]] + $unit_gap}]
set x [expr {[dummy R3 D3f 4 1 $x] + $tap_gap + 0.15}]
set x [row_tap R3 $x]
set pdac_strips [concat [lrepeat 5 vdd vb_dac] vdd]
set x [expr {[dummy R3 D3g 0.3 2 $x] + $unit_gap}]
set x [expr {[unit R3 PDAC_a 0.3 2 10 $x $pdac_strips [repeat 10 vb_dac]] + $tap_gap + 0.15}]
set x [row_tap R3 $x]
set x [expr {[unit R3 PDAC_b 0.3 2 10 $x $pdac_strips [repeat 10 vb_dac]] + $unit_gap}]
set x [expr {[dummy R3 D3h 0.3 2 $x] + $tap_gap + 0.15}]
set x [row_tap R3 $x]
set x [expr {[unit R3 PTIA 2 0.5 1 $x {vdd vbp_tia} vbp_tia] + $unit_gap}]
set x [expr {[unit R3 MBD 1 0.5 1 $x {vdd vb_bleed} vb_bleed] + $tap_gap + 0.15}]
set x [row_tap R3 $x]
foreach {inst strips} {POF12 {p1 vdd ir} POF34 {vbp_tia vdd vb_dac} POF56 {vb_bleed vdd vbt} POF78 {vrep vdd vcm}} {
    set x [expr {[unit R3 $inst 1 0.13 2 $x $strips {en en}] + $unit_gap}]
}
set x [expr {[unit R3 MENP 1 0.13 1 $x {vdd en_b} en] + $tap_gap + 0.15}]
set x_r3_end [row_tap R3 $x]
row_well R3 [expr {$x0 - 0.6}] [expr {$x_r3_end - $tap_gap + 0.24}]

# R4: MREP with M_L's fingers and MCA/MCB in the vdd well; PA/PB in their own well on tl; MT
# in its own well on vrep, with the triode branches' fingers
set x [row_tap R4 $x0]
set x [expr {[dummy R4 D4a 10 0.3 $x] + $unit_gap}]
set x [expr {[unit R4 MREP 10 0.3 8 $x [concat [lrepeat 4 vdd vrep] vdd] [repeat 8 vrep] 20] + $unit_gap}]
set x [expr {[dummy R4 D4b 10 0.3 $x] + $tap_gap + 0.15}]
set x [row_tap R4 $x]
set x [expr {[dummy R4 D4c 2 4 $x] + $unit_gap}]
set x [expr {[unit R4 MCAB 2 4 4 $x {yr vdd x vdd yr} {vrep vcm vcm vrep}] + $unit_gap}]
set x [expr {[dummy R4 D4d 2 4 $x] + $tap_gap + 0.15}]
set x [row_tap R4 $x]
set x_well_vdd [expr {$x - $tap_gap + 0.24}]
row_well R4 [expr {$x0 - 0.6}] $x_well_vdd

set x [expr {$x_well_vdd + 1.8 + 0.24 + 0.15}]
set x_well_tl [expr {$x - 0.15 - 0.24}]
set x [row_tap R4 $x tl]
set pair_strips {}
foreach d [centroid_strips 10] {lappend pair_strips [dict get {A oa B ob S tl} $d]}
set x [expr {[dummy R4 D4e 10 0.4 $x tl] + $unit_gap}]
set x [expr {[unit R4 PAB 10 0.4 20 $x $pair_strips [finger_nets [centroid_strips 10] de dt] 40] + $unit_gap}]
set x [expr {[dummy R4 D4f 10 0.4 $x tl] + $tap_gap + 0.15}]
set x [row_tap R4 $x tl]
set x_tl_end [expr {$x - $tap_gap + 0.24}]
row_well R4 $x_well_tl $x_tl_end

set x [expr {$x - $tap_gap + 0.24 + 1.8 + 0.24 + 0.15}]
set x_well_rep [expr {$x - 0.15 - 0.24}]
set x [row_tap R4 $x vrep]
set x [expr {[unit R4 MT 6 0.3 6 $x [concat [lrepeat 3 vrep dt] vrep] [repeat 6 vtune_fb] 20] + $tap_gap + 0.15}]
set x [row_tap R4 $x vrep]
set x_r4_end [expr {$x - $tap_gap + 0.24}]
row_well R4 $x_well_rep $x_r4_end

foreach p $::placed {puts "unit $p"}
puts "bias rows end at x [list $x_r1_end $x_r2_end $x_r3_end $x_r4_end]"

# capacitor field, two columns of plates over the rows, the resistors and the wiring, each
# bottom to top: CI and two CX plates in column 1; CC, a third CX plate, then the vdd-topped
# CB, CT, CTIA and CDAC in column 2; CX's split makes both columns equally tall
proc plate_h {area} {expr {round($area / $::plate_w / 0.01) * 0.01}}
set h_cx [expr {[dict get $cap_area CX] / $plate_w}]
set fixed1 [expr {0.6 + [plate_h 400] + $cap_gap_top + 0.6 + 0.6}]
set fixed2 [expr {0.6 + [plate_h 2500] + [plate_h 400] * 2 + [plate_h 900] * 2 + 5 * $cap_gap + 0.6}]
set h_cx1 [expr {round(($h_cx + $fixed2 - $fixed1) / 4.0 / 0.01) * 0.01}]
set h_cx3 [expr {round(($h_cx - 2 * $h_cx1) / 0.01) * 0.01}]
set column1 [list CI [plate_h 400] 0 CX_1 $h_cx1 $cap_gap_top CX_2 $h_cx1 0.6]
set column2 [list CC [plate_h 2500] 0 CX_3 $h_cx3 $cap_gap CB [plate_h 900] $cap_gap CT [plate_h 900] $cap_gap \
    CTIA [plate_h 400] $cap_gap CDAC [plate_h 400] $cap_gap]
set plates {CI {ibias vss} CX_1 {x vss} CX_2 {x vss} CX_3 {x vss} CC {vtune cz}
    CB {vdd vb_bleed} CT {vdd vtune} CTIA {vdd vbp_tia} CDAC {vdd vb_dac}}
set x_col1 2.07
set x_col2 [expr {$x_col1 + $plate_w + $cap_gap}]
set mims {}
set y_top 0
foreach x [list $x_col1 $x_col2] column [list $column1 $column2] {
    set y 0.6
    foreach {name h gap} $column {
        set y [expr {$y + $gap}]
        dict set mims $name [list $x $y [expr {$x + $plate_w}] [expr {$y + $h}]]
        set y [expr {$y + $h}]
    }
    set y_top [expr {max($y_top, $y + 0.6)}]
}
proc mim {name} {dict get $::mims $name}
proc mim_y {name} {lassign [mim $name] - y1 - y2; expr {($y1 + $y2) / 2.0}}

# bottom plates, a shared one across any gap; then the MIM, its contact and the top plate,
# whose gap to a neighbour on the same net is filled too
foreach column [list $column1 $column2] {
    set prev ""
    foreach {name h gap} $column {
        lassign [mim $name] x1 y1 x2 y2
        rect m5 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
        if {$prev ne "" && [lindex [dict get $plates $prev] 1] eq [lindex [dict get $plates $name] 1]} {
            rect m5 [expr {$x1 - 0.6}] [lindex [mim $prev] 3] [expr {$x2 + 0.6}] $y1
        }
        set prev $name
    }
}
lassign [mim CX_3] - y_bridge1 - y_bridge2
set y_bridge1 [expr {$y_bridge1 + 2.0}]
set y_bridge2 [expr {$y_bridge2 - 2.0}]
rect m5 [expr {$x_col1 + $plate_w + 0.6}] $y_bridge1 [expr {$x_col2 - 0.6}] $y_bridge2
dict for {name box} $mims {
    lassign $box x1 y1 x2 y2
    rect mimcap $x1 $y1 $x2 $y2
    rect mimcc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m6 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
foreach column [list $column1 $column2] {
    set prev ""
    foreach {name h gap} $column {
        if {$prev ne "" && [lindex [dict get $plates $prev] 0] eq [lindex [dict get $plates $name] 0]} {
            lassign [mim $name] x1 y1 x2 y2
            rect m6 [expr {$x1 + 0.2}] [expr {[lindex [mim $prev] 3] - 0.2}] [expr {$x2 - 0.2}] [expr {$y1 + 0.2}]
        }
        set prev $name
    }
}
rect m6 [expr {$x_col1 + $plate_w - 0.2}] $y_bridge1 [expr {$x_col2 + 0.2}] $y_bridge2

# top plate drops beside their column, a TopMetal1 strip into the plate; bottom plate tabs
set x_drop_left [expr {$x_col1 - $drop_gap}]
set x_drop_right [expr {$x_col2 + $plate_w + $drop_gap}]
set x_tab_left [expr {$x_col1 - $tab_gap}]
set x_tab_right [expr {$x_col2 + $plate_w + $tab_gap}]
proc drop {net from x y} {
    tower $net $from 6 $x $y
    set inner [expr {$x < $::x_col2 ? $::x_col1 + 1.2 : $::x_col2 + $::plate_w - 1.2}]
    rect m6 [expr {min($x - 0.82, $inner)}] [expr {$y - 0.82}] [expr {max($x + 0.82, $inner)}] [expr {$y + 0.82}]
}
proc tab {net from x y} {
    tower $net $from 5 $x $y
    set rim [expr {$x < $::x_col2 ? $::x_col1 - 0.6 : $::x_col2 + $::plate_w + 0.6}]
    rect m5 [expr {min($x, $rim) - 0.19}] [expr {$y - 0.19}] [expr {max($x, $rim) + 0.19}] [expr {$y + 0.19}]
}

# riser columns in metal 3, each near its net's devices
set columns {
    ibias 2.0 p1 11.5 g3 21.0 d1 37.0 ir 42.0 xc 44.4 yp 45.0 x 46.2 vrep 47.6 yr 50.0
    de 56.4 yq 57.0 vbt 58.4 tl 62.0 vtune_fb 64.0 dt 66.0 nr 70.5 vcm 75.5 oa 78.0
    vb_bleed 80.5 vtune 92.0 ob 99.4 en 100.0 en_b 100.8 vb_dac 110.0 vbp_tia 136.0
}
proc col {net} {dict get $::columns $net}

# resistor array below R1: RP (P) and RC (C) interleaved between dummies, RREF and RQ beside
# them; jumpers in metal 3 beside the heads; vss ends and dummies to the rail at the centres
set res_pitch [rppd_pitch $rp_seg]
set y_res 7.5
proc res_y {slot} {expr {$::y_res + $slot * $::res_pitch}}
set x_res_a 24.0
set x_res_b 52.0
set order {D P C P P P C P D}
foreach kind $order slot [lsearch -all $order *] {
    rppd R${kind}_$slot [expr {$kind eq "C" ? $rc_seg : $rp_seg}] $x_res_a [res_y $slot]
}
proc head {slot side} {
    set size [expr {[lindex $::order $slot] eq "C" ? $::rc_seg : $::rp_seg}]
    expr {$::x_res_a + $side * [rppd_head $size]}
}
proc stub {net slot side x} {
    set hx [head $slot $side]
    hwire m2 $net [expr {min($hx, $x) - ($x < $hx ? 0.15 : 0)}] [expr {max($hx, $x) + ($x > $hx ? 0.15 : 0)}] [res_y $slot]
    cut 2 $x [res_y $slot]
}
proc jumper {net side s1 s2 x} {
    stub $net $s1 $side $x
    stub $net $s2 $side $x
    vwire m3 $net $x [expr {[res_y $s1] - 0.15}] [expr {[res_y $s2] + 0.15}]
}
set x_left [expr {[head 1 -1] - 0.8}]
set x_right [expr {[head 1 1] + 0.8}]
jumper rp_a -1 1 3 $x_left
jumper rp_c -1 4 5 $x_left
jumper rc_a -1 2 6 [expr {$x_left - 0.6}]
jumper rp_b 1 3 4 $x_right
jumper rp_d 1 5 7 $x_right
stub vss 7 -1 $x_res_a
stub vss 6 1 $x_res_a
foreach slot {0 8} {
    hline m1 [head $slot -1] [head $slot 1] [res_y $slot] 0.13
    tower vss 1 3 $x_res_a [res_y $slot]
}
stub yp 1 1 [col yp]
stub xc 2 1 [col xc]

foreach kind {D F Q D} slot {3 4 5 6} {
    set size [expr {$kind eq "Q" ? $rq : $rref}]
    rppd R${kind}_b$slot $size $x_res_b [res_y $slot]
    set left($slot) [expr {$x_res_b - [rppd_head $size]}]
    set right($slot) [expr {$x_res_b + [rppd_head $size]}]
}
foreach slot {3 6} {
    hline m1 $left($slot) $right($slot) [res_y $slot] 0.13
    tower vss 1 3 $x_res_b [res_y $slot]
}
foreach {net slot from to} [list vrep 4 $left(4) [col vrep] de 4 $right(4) [col de] vss 5 $left(5) $x_res_b \
        yq 5 $right(5) [col yq]] {
    hwire m2 $net [expr {min($from, $to) - 0.15}] [expr {max($from, $to) + 0.15}] [res_y $slot]
    cut 2 $to [res_y $slot]
}

# RZ under CC, ob at the top segment's left head, cz at the bottom one's right head
set y_rz 8.0
set x_rz 118.0
set rz_head [rppd_head $rz_seg]
foreach slot {0 1 2} {rppd RZ_$slot $rz_seg $x_rz [expr {$y_rz + $slot * $res_pitch}]}
foreach {net side s1 s2} {rz_a -1 0 1 rz_b 1 1 2} {
    set hx [expr {$x_rz + $side * $rz_head}]
    set cx [expr {$hx + $side * 0.8}]
    foreach s [list $s1 $s2] {
        set y [expr {$y_rz + $s * $res_pitch}]
        hwire m2 $net [expr {min($hx, $cx) - 0.15}] [expr {max($hx, $cx) + 0.15}] $y
        cut 2 $cx $y
    }
    vwire m3 $net $cx [expr {$y_rz + $s1 * $res_pitch - 0.15}] [expr {$y_rz + $s2 * $res_pitch + 0.15}]
}
set y_ob [expr {$y_rz + 2 * $res_pitch}]
hwire m2 ob [expr {[col ob] - 0.15}] [expr {$x_rz - $rz_head}] $y_ob
cut 2 [col ob] $y_ob
hwire m2 cz [expr {$x_rz + $rz_head}] [expr {$x_tab_right + 0.15}] $y_rz
tab cz 2 $x_tab_right $y_rz

# risers through the rows' tracks; pins run on to the top edge, capacitor plates join on metal 4
set y_pin [expr {$y_top - 0.15}]
set y_ci [mim_y CI]
set y_cc 17.0
set y_cx 60.0
set risers [list \
    ibias {{R1 strip} {R1 gate} $y_ci $y_pin} \
    vbp_tia {{R1 strip} {R3 gate} {R3 strip} $y_pin} \
    p1 {{R1 strip} {R3 gate} {R3 strip}} \
    vrep {[res_y 4] {R1 strip} {R2 strip} {R3 strip} {R4 strip} {R4 gate}} \
    vb_bleed {{R1 strip} {R2 strip} {R3 gate} {R3 strip} $y_pin} \
    vbt {{R1 strip} {R3 gate} {R3 strip}} \
    dt {{R1 strip} {R4 strip} {R4 gate}} \
    de {[res_y 4] {R1 strip} {R4 gate}} \
    nr {{R1 gate} {R1 strip} {R3 strip}} \
    vb_dac {{R1 strip} {R3 gate} {R3 strip} $y_pin} \
    x {{R1 strip} {R2 strip} {R2 gate} {R4 strip} $y_cx} \
    vtune {$y_cc {R1 strip} {R2 strip} {R3 strip} $y_pin} \
    en_b {{R1 gate} {R1 strip} {R3 strip}} \
    en {{R1 gate} {R3 gate} $y_pin} \
    yp {[res_y 1] {R2 strip}} \
    ir {{R2 strip} {R3 gate} {R3 strip}} \
    yq {[res_y 5] {R2 strip}} \
    g3 {{R2 strip} {R2 gate} {R3 strip}} \
    d1 {{R2 strip} {R2 gate} {R3 strip}} \
    xc {[res_y 2] {R2 strip} {R2 gate}} \
    yr {{R2 strip} {R2 gate} {R4 strip}} \
    oa {{R2 strip} {R2 gate} {R4 strip}} \
    ob {$y_ob {R2 strip} {R2 gate} {R4 strip}} \
    tl {{R3 strip} {R4 strip}} \
    vcm {{R3 strip} {R4 gate} $y_pin} \
    vtune_fb {{R4 gate} $y_pin}]
foreach {net ends} $risers {riser $net [col $net] {*}[subst $ends]}
riser vss $x_res_a [res_y 0] {R1 strip}
riser vss $x_res_b [res_y 3] {R1 strip}

foreach {net y} [list ibias $y_ci x $y_cx] {
    drop $net 4 $x_drop_left $y
    hwire m4 $net $x_drop_left [expr {[col $net] + 0.15}] $y
    cut 3 [col $net] $y
}
drop vtune 4 $x_drop_right $y_cc
hwire m4 vtune [expr {[col vtune] - 0.15}] $x_drop_right $y_cc
cut 3 [col vtune] $y_cc
foreach {net cap} {vb_bleed CB vtune CT vbp_tia CTIA vb_dac CDAC} {
    set y [mim_y $cap]
    tab $net 4 $x_tab_right $y
    hwire m4 $net [expr {[col $net] - 0.15}] $x_tab_right $y
    cut 3 [col $net] $y
}

# rails to the left edge for the pins; vss up to the column 1 plate, vdd on metal 3 down the
# right edge to the drop of the vdd-topped plates
set y_vss [rget R1 rail_y]
set y_vdd [rget R3 rail_y]
on_track R1 vss 0.15
on_track R3 vdd 0.15
on_track R3 vdd $x_drop_right
tab vss 2 $x_tab_left $y_vss
set y_vdd_drop [expr {[lindex [mim CT] 1] + 2.5}]
vwire m3 vdd $x_drop_right [expr {min($y_vdd, $y_vdd_drop) - 0.15}] [expr {max($y_vdd, $y_vdd_drop) + 0.15}]
cut 2 $x_drop_right $y_vdd
drop vdd 3 $x_drop_right $y_vdd_drop

foreach name {R1 R2 R3 R4} {row_finish $name}

# pins
foreach net {ibias vbp_tia vb_bleed vb_dac vtune en vcm vtune_fb} {
    label_at $net m3 [col $net] [expr {$y_top - 0.1}]
}
foreach net {vss vdd} y [list $y_vss $y_vdd] {
    hwire m3 $net 0 0.6 $y
    cut 2 0.3 $y
    label_at $net m3 0.1 $y
}
check_wires

# wells on signal nets, for their junction estimates
foreach {net x1 x2} [list tl $x_well_tl $x_tl_end vrep $x_well_rep $x_r4_end] {
    puts "well $net x $x1 $x2 y [expr {$e4 - 0.31}] [expr {$e4 + [rget R4 depth] + 0.31}]"
}

dict for {name box} $mims {
    lassign $box x1 y1 x2 y2
    puts "mim $name [dict get $plates $name] w [format %.2f [expr {$x2 - $x1}]] l [format %.2f [expr {$y2 - $y1}]]"
}
select top cell
set bbox [box values]
puts "bias bbox $bbox"
puts "bias area [format %.0f [expr {([lindex $bbox 2] - [lindex $bbox 0]) * ([lindex $bbox 3] - [lindex $bbox 1])}]] um^2"
gds write $out/bias_magic.gds
quit -noprompt
