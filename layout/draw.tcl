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

# via cuts alone, on wires that already enclose them; several stand in a column
proc cut {n x y} {
    set half [expr {$n == 5 ? 0.31 : 0.1}]
    rect [lindex {- via1 via2 via3 via4 via5} $n] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc cuts {n x y count} {
    for {set i 0} {$i < $count} {incr i} {cut $n $x [expr {$y + ($i - ($count - 1) / 2.0) * 0.41}]}
}
proc track_half {count} {expr {0.145 + ($count - 1) * 0.205}}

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

# mos generator geometry with the guard ring off: the poly is centred on the origin and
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

# metal 1 from a strip's contacts out to a track, and the cuts there; a wide strip
# covers its contacts too
proc strip_to {x y contacts track width count} {
    set up [expr {$track > $y ? 1 : -1}]
    set from [expr {$width > 0.26 ? $y - $up * $contacts : $y + $up * ($contacts - 0.01)}]
    set to [expr {$track + $up * ([track_half $count] + 0.005)}]
    rect m1 [expr {$x - $width / 2.0}] $from [expr {$x + $width / 2.0}] $to
    cuts 1 $x $track $count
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

# rppd lying along x (orient 90), heads at x -/+ (l/2 + 0.24) with metal 1 and 2
proc rppd {inst size x y} {
    set def [generate rppd [list w [dict get $size w] l [dict get $size l] bar 0 guard 0 doports 0]]
    place $def $inst $x $y 90
    foreach side {-1 1} {
        set hx [expr {$x + $side * [rppd_head $size]}]
        rect m2 [expr {$hx - 0.2}] [expr {$y - 0.2}] [expr {$hx + 0.2}] [expr {$y + 0.2}]
    }
}
proc rppd_head {size} {expr {[dict get $size l] / 2.0 + 0.24}}
proc rppd_pitch {size} {expr {[dict get $size w] + 0.82}}
proc rppd_reach {size} {expr {[dict get $size w] / 2.0 + 0.18}}

