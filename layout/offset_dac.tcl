# sizes as in xschem/offset_dac.sch: finger width and length in um
set unit     {w 0.3 l 2}
set half_l   4
set switch_w {4 2 3 1 2 0.5 1 0.5 0 0.5 h 0.5}
set switch_l 0.13
set inv_p    {w 1 l 0.13}
set inv_n    {w 0.5 l 0.13}

# unit array, core rows bottom up (r0..r4) and columns left to right, a ring of dummy units
# around it: each bit is point-symmetric about the centre unit (bit 0); the half cell (H)
# takes two slots beside bit 1, mirrored by a dummy of its length (D)
set core {
    {4 3 4 4 4 3 4}
    {2 3 4 4 4 3 2}
    {H H 1 0 1 D D}
    {2 3 4 4 4 3 2}
    {4 3 4 4 4 3 4}
}
set pitch_x 3.0        ;# slot pitch; unit diffusion 2.68 um and Activ spacing
set track_pitch 0.44   ;# drain and source tracks below each row, Metal2 0.22 um
set switch_order {h 1 0 2 3 4}
set idac_pitch 0.9     ;# idac pair and shields, 0.6 um gaps against their coupling
set switch_pitch 4.4   ;# NW.b1: 1.8 um between wells on different n_k
set well_width 2.57    ;# switch pair, P+ enclosure and its n+ tap

set out [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out
drc off
load offset_dac
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# one generated device placed many times; its strips relative to its centre
proc device {kind wf l nf topc botc} {
    set def [generate $kind [list w $wf l $l nf $nf topc $topc botc $botc diffcov 100 \
        guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]]
    set x0 [expr {-[core_width $l $nf] / 2.0}]
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {lappend strips [expr {$x0 + 0.15 + $j * [finger_pitch $l]}]}
    return [dict create def $def strips $strips offset [activ_offset $topc $botc] \
        half [expr {[core_width $l $nf] / 2.0}]]
}

proc put {dev inst x y} {
    place [dict get $dev def] $inst $x [expr {$y - [dict get $dev offset]}]
    set strips {}
    foreach s [dict get $dev strips] {lappend strips [expr {$x + $s}]}
    return $strips
}

# metal 1 from a strip's contacts down to a Metal2 track, and the cut there; 0.3 um wide
# so that the shortest drop still has Metal1's minimum area
proc drop {x y track} {
    rect m1 [expr {$x - 0.15}] [expr {$track - 0.145}] [expr {$x + 0.15}] [expr {$y + 0.08}]
    cut 1 $x $track
}

# a unit-row device with every terminal on vdd: strips to the vdd track, gate pad to
# one strip
proc dummy {dev inst x y vdd_track side} {
    set strips [put $dev $inst $x $y]
    foreach s $strips {drop $s $y $vdd_track}
    set s [lindex $strips [expr {$side < 0 ? 0 : [llength $strips] - 1}]]
    set pad_end [expr {$x + $side * ([dict get $dev half] - 0.36)}]
    rect m1 [expr {min($s, $pad_end) - 0.13}] [expr {$y + 0.29}] [expr {max($s, $pad_end) + 0.13}] [expr {$y + 0.45}]
    rect m1 [expr {$s - 0.13}] $y [expr {$s + 0.13}] [expr {$y + 0.45}]
}

set unit_dev [device sg13_lv_pmos [dict get $unit w] [dict get $unit l] 1 1 0]
set half_dev [device sg13_lv_pmos [dict get $unit w] $half_l 1 1 0]
set n_rows [llength $core]
set n_cols [llength [lindex $core 0]]
set columns [expr {$n_cols + 2}]
proc slot_x {i} {expr {($i - ($::columns - 1) / 2.0) * $::pitch_x}}

# nets of each row: vdd first, then the drains met in it
set row_nets {}
foreach row $core {
    set nets vdd
    foreach b $row {
        set net [expr {$b eq "H" ? "nh" : "n$b"}]
        if {$b ne "D" && [lsearch $nets $net] < 0} {lappend nets $net}
    }
    lappend row_nets $nets
}

# floorplan across: substrate ring, the array well with its n+ tap ring, dummy columns
set x_unit_edge [expr {[slot_x [expr {$columns - 1}]] + [dict get $unit_dev half]}]
set x_ntap [expr {$x_unit_edge + 0.45}]
set x_well [expr {$x_ntap + 0.15 + 0.26}]
set x_ring [expr {$x_well + 0.24 + 0.15 + 0.01}]
set x_edge [expr {$x_ring + 0.15}]
set x_vb [expr {[slot_x 0] + $pitch_x / 2.0}]

# floorplan up: vss rail, vdd rail on the array's bottom tap, unit rows, the top tap,
# inverters, switch pairs and the idac pair; each step up makes room for the upper row's
# tracks, and is at least 1.4 um so that the pSD gap between rows is no smaller than pSD.l
set y_ring_bottom 0.4
set y_ntap_bottom 1.5
set y_well_bottom 1.05
set rows_y [list [expr {$y_ntap_bottom + 0.7}]]
set counts [list 1]
foreach nets $row_nets {lappend counts [llength $nets]}
lappend counts 1
for {set j 1} {$j < [llength $counts]} {incr j} {
    set k [lindex $counts $j]
    set step [expr {max(1.4, 0.9 + $track_pitch * ($k - 1))}]
    lappend rows_y [expr {[lindex $rows_y end] + $step}]
}
set y_ntap_top [expr {[lindex $rows_y end] + 0.8}]
set y_pmos [expr {$y_ntap_top + 1.0}]
set y_well_top [expr {$y_ntap_top + 1.85}]
set y_ptap [expr {$y_ntap_top + 2.3}]
set y_nmos [expr {$y_ntap_top + 3.05}]    ;# pSD.j: 0.3 um from the stripe's pSD
set y_switch [expr {$y_ntap_top + 4.5}]   ;# bottom of the switch diffusions
set w_max [tcl::mathfunc::max {*}[dict values $switch_w]]
set y_shield_low [expr {$y_switch + $w_max + 0.25}]
set y_idac_r [expr {$y_shield_low + $idac_pitch}]
set y_idac_m [expr {$y_idac_r + $idac_pitch}]
set y_shield_high [expr {$y_idac_m + $idac_pitch}]
set y_ring_top [expr {$y_shield_high + 0.5}]
set y_edge [expr {$y_ring_top + 0.15}]

# unit rows
set tracks {}
set gate_rows {}
foreach j [lsearch -all $counts *] y $rows_y {
    set inner [expr {$j > 0 && $j <= $n_rows}]
    set nets [expr {$inner ? [lindex $row_nets [expr {$j - 1}]] : "vdd"}]
    set track {}
    foreach net $nets t [lsearch -all $nets *] {dict set track $net [expr {$y - 0.1 - $t * $track_pitch}]}
    set reach {}
    if {!$inner} {
        for {set i 0} {$i < $columns} {incr i} {dummy $unit_dev D_${j}_$i [slot_x $i] $y [dict get $track vdd] -1}
        lappend tracks $track {}
        continue
    }
    dummy $unit_dev D_${j}_0 [slot_x 0] $y [dict get $track vdd] -1
    dummy $unit_dev D_${j}_[expr {$columns - 1}] [slot_x [expr {$columns - 1}]] $y [dict get $track vdd] 1
    set row [lindex $core [expr {$j - 1}]]
    set bar_end [expr {$x_vb + 0.13}]
    set c 0
    while {$c < $n_cols} {
        set b [lindex $row $c]
        set i [expr {$c + 1}]
        if {$b eq "H" || $b eq "D"} {
            set x [expr {([slot_x $i] + [slot_x [expr {$i + 1}]]) / 2.0}]
            if {$b eq "D"} {
                dummy $half_dev D_${j}_half $x $y [dict get $track vdd] 1
            } else {
                lassign [put $half_dev MUH $x $y] s d
                drop $s $y [dict get $track vdd]
                drop $d $y [dict get $track nh]
                dict lappend reach nh $d
                set bar_end [expr {$x + $half_l / 2.0 - 0.02}]
            }
            incr c 2
            continue
        }
        set x [slot_x $i]
        lassign [put $unit_dev MU${b}_${j}_$c $x $y] s d
        drop $s $y [dict get $track vdd]
        drop $d $y [dict get $track n$b]
        dict lappend reach n$b $d
        set bar_end [expr {$x + 0.98}]
        incr c
    }
    # gate bar from the vb_dac stack across the row's units
    rect m1 [expr {$x_vb - 0.13}] [expr {$y + 0.29}] $bar_end [expr {$y + 0.45}]
    lappend gate_rows $y
    lappend tracks $track $reach
}

# switch wells, left to right as switch_order
set switches {}
set x_left [expr {$x_vb - 1.3}]     ;# the first n_k trunk 0.9 um clear of vb_dac's
foreach k $switch_order n [lsearch -all $switch_order *] {
    set left [expr {$x_left + $n * $switch_pitch}]
    dict set switches $k [dict create xs [expr {$left + 0.97}] left $left trunk [expr {$left + 0.97 + 1.21}]]
}

# Metal2 tracks of the rows, vdd to the well's side taps; the n_k trunks in Metal3
set trunk_bottom {}
foreach {track reach} $tracks {
    dict for {net ty} $track {
        if {$net eq "vdd"} {
            hline m2 [expr {-$x_ntap - 0.15}] [expr {$x_ntap + 0.15}] $ty 0.11
            cut 1 [expr {-$x_ntap}] $ty
            cut 1 $x_ntap $ty
            continue
        }
        set k [string range $net 1 end]
        set tx [dict get $switches $k trunk]
        set xs [concat $tx [dict get $reach $net]]
        hline m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $ty 0.11
        cut 2 $tx $ty
        if {![dict exists $trunk_bottom $k]} {dict set trunk_bottom $k $ty}
    }
}

# vb_dac: a stack onto each core row's bar, a Metal3 trunk down, Metal4 across the rails
foreach y $gate_rows {
    set yv [expr {$y + 0.485}]
    rect m1 [expr {$x_vb - 0.13}] [expr {$y + 0.29}] [expr {$x_vb + 0.13}] [expr {$y + 0.68}]
    rect m2 [expr {$x_vb - 0.25}] [expr {$yv - 0.145}] [expr {$x_vb + 0.25}] [expr {$yv + 0.145}]
    cut 1 $x_vb $yv
    cut 2 $x_vb $yv
}
set y_vb_turn [expr {$y_ntap_bottom + 0.8}]
vline m3 $x_vb [expr {$y_vb_turn - 0.145}] [expr {[lindex $gate_rows end] + 0.63}]
rect m4 [expr {$x_vb - 0.15}] 0 [expr {$x_vb + 0.15}] [expr {$y_vb_turn + 0.145}]
cut 3 $x_vb $y_vb_turn
label_at vb_dac m4 $x_vb 0.15

# array well with its n+ tap ring on vdd
rect nwell [expr {-$x_well}] $y_well_bottom $x_well $y_well_top
foreach {x1 y1 x2 y2} [list -$x_ntap $y_ntap_bottom -$x_ntap $y_ntap_top $x_ntap $y_ntap_bottom $x_ntap $y_ntap_top \
        -$x_ntap $y_ntap_bottom $x_ntap $y_ntap_bottom -$x_ntap $y_ntap_top $x_ntap $y_ntap_top] {
    tap ns [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}

# inverters and switch pairs, one slice a bit: the code line on the left gate (g_m), its
# complement on the right (g_r); for the half cell the roles swap
set p_dev [device sg13_lv_pmos [dict get $inv_p w] [dict get $inv_p l] 1 1 0]
set n_dev [device sg13_lv_nmos [dict get $inv_n w] [dict get $inv_n l] 1 1 0]
foreach k $switch_order {
    dict with switches $k {}
    set w [dict get $switch_w $k]
    set yc [expr {$y_switch + $w / 2.0}]
    set g_m [expr {$xs - 0.255}]
    set g_r [expr {$xs + 0.255}]
    set in [expr {$k eq "h" ? $g_r : $g_m}]
    set out_x [expr {$k eq "h" ? $g_m : $g_r}]
    set tag [expr {$k eq "h" ? "H" : $k}]

    # switch pair: D_m, n_k, D_r strips; gates below
    set sw [device sg13_lv_pmos $w $switch_l 2 0 1]
    lassign [put $sw MS$tag $xs $yc] d_m s d_r
    foreach gx [list $g_m $g_r] {gate_via $gx $yc $w -1}
    set tap_top [expr {$y_switch + max($w, 0.6)}]
    tap ns [expr {$trunk - 0.15}] $y_switch [expr {$trunk + 0.15}] $tap_top
    rect nwell $left [expr {$y_switch - 0.5}] [expr {$left + $well_width}] [expr {$tap_top + 0.31}]
    cut 1 $s $yc
    hline m2 [expr {$s - 0.13}] [expr {$trunk + 0.15}] $yc 0.145
    cut 1 $trunk $yc
    cut 2 $trunk $yc
    vline m3 $trunk [expr {[dict get $trunk_bottom $k] - 0.15}] [expr {$yc + 0.15}]
    foreach dx [list $d_m $d_r] ty [list $y_idac_m $y_idac_r] {
        rect m1 [expr {$dx - 0.13}] [expr {$y_switch + $w - 0.2}] [expr {$dx + 0.13}] [expr {$ty + 0.15}]
        stack 1 3 $dx $ty
    }

    # inverter: sources on the input side, drains under the output line
    foreach dev [list $p_dev $n_dev] size [list $inv_p $inv_n] y [list $y_pmos $y_nmos] name [list MPI$tag MNI$tag] \
            rail [list $y_ntap_top $y_ptap] {
        set half_w [expr {[dict get $size w] / 2.0}]
        lassign [put $dev $name $xs $y] left_strip right_strip
        set source [expr {$in == $g_m ? $left_strip : $right_strip}]
        set drain [expr {$in == $g_m ? $right_strip : $left_strip}]
        rect m1 [expr {$source - 0.13}] $rail [expr {$source + 0.13}] [expr {$y - $half_w + 0.1}]
        cut 1 $drain $y
        set yp [expr {$y + $half_w + 0.30}]
        rect m1 [expr {min($in, $xs) - 0.13}] [expr {$yp - 0.145}] [expr {max($in, $xs) + 0.13}] [expr {$yp + 0.145}]
        cut 1 $in $yp
    }
    set y_gate [expr {$y_switch - 0.29}]
    vline m2 $in [expr {$y_pmos + [dict get $inv_p w] / 2.0 + 0.30 - 0.145}] [expr {$y_gate + 0.145}] 0.13
    vline m2 $out_x [expr {$y_pmos - 0.145}] [expr {$y_gate + 0.145}] 0.13
    dict set switches $k in $in
}

# substrate ties: a ring, and a stripe between the inverters on vss
foreach {x1 y1 x2 y2} [list -$x_ring $y_ring_bottom -$x_ring $y_ring_top $x_ring $y_ring_bottom $x_ring $y_ring_top \
        -$x_ring $y_ring_bottom $x_ring $y_ring_bottom -$x_ring $y_ring_top $x_ring $y_ring_top \
        -$x_ring $y_ptap $x_ring $y_ptap] {
    tap ps [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}

# code lines in Metal4 from the left edge, each down to its slice's input line
set pins {4 3 2 1 0 h}
foreach k $pins n [lsearch -all $pins *] {
    set y [expr {$y_ntap_top + 4.05 - $n * 0.42}]
    set x [dict get $switches $k in]
    hline m4 [expr {-$x_edge}] [expr {$x + 0.15}] $y 0.1
    rect m3 [expr {$x - 0.13}] [expr {$y - 0.28}] [expr {$x + 0.13}] [expr {$y + 0.28}]
    cut 2 $x $y
    cut 3 $x $y
    label_at [expr {$k eq "h" ? "half" : "code$k"}] m4 [expr {-$x_edge + 0.15}] $y
}

# idac pair: equal Metal3 routes, idac_r out on the left and idac_m on the right, each
# between its partner and a vss shield
set x_first [expr {[dict get $switches [lindex $switch_order 0] xs] - 0.51}]
set x_last [expr {[dict get $switches [lindex $switch_order end] xs] + 0.51}]
set x_exit_r [expr {$x_first - 0.7}]
set x_exit_m [expr {$x_last + 0.7 + ($y_idac_m - $y_idac_r)}]
hline m3 [expr {$x_exit_r - 0.15}] [expr {$x_last + 0.19}] $y_idac_r
hline m3 [expr {$x_first - 0.19}] [expr {$x_exit_m + 0.15}] $y_idac_m
vline m3 $x_exit_r $y_idac_r $y_edge
vline m3 $x_exit_m $y_idac_m $y_edge
label_at idac_r m3 $x_exit_r [expr {$y_edge - 0.15}]
label_at idac_m m3 $x_exit_m [expr {$y_edge - 0.15}]
hline m3 [expr {$x_first - 0.19}] [expr {$x_last + 0.19}] $y_shield_high
vline m3 0 $y_shield_high $y_ring_top 0.19
stack 1 3 0 $y_ring_top
hline m3 [expr {-$x_ring}] $x_ring $y_shield_low
foreach side {-1 1} {stack 1 3 [expr {$side * $x_ring}] $y_shield_low}

# rails: vss on the ring's bottom side, vdd on the array's bottom tap
hline m3 [expr {-$x_edge}] $x_edge $y_ring_bottom 0.4
hline m3 [expr {-$x_edge}] $x_edge $y_ntap_bottom 0.4
for {set x [expr {-$x_ntap + 0.6}]} {$x < $x_ntap - 0.6} {set x [expr {$x + 3.0}]} {
    stack 1 3 $x $y_ring_bottom
    stack 1 3 $x $y_ntap_bottom
}
label_at vss m3 0 $y_ring_bottom
label_at vdd m3 0 $y_ntap_bottom

select top cell
puts "offset_dac bbox [box values]"
gds write $out/offset_dac_magic.gds
quit -noprompt
