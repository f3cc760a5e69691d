# ----------------------------------------------------------------------
# div23_cml.tcl  Magic layout of the CML 2/3 divider cell
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Output and grid
# ----------------------------------------------------------------------
set root [pwd]
file mkdir build/layout
cd build/layout
set gap   1.1
set pitch 1.0

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack between metal levels; pads keep the 0.144 um2 minimum area.
proc stack {low high x y} {
    set metals {m1 m2 m3 m4 m5 m6}
    set cuts {via1 via2 via3 via4 via5}
    for {set level $low} {$level < $high} {incr level} {
        if {$level == 5} {
            pad via5 $x $y 0.31
        } else {
            pad [lindex $cuts [expr {$level - 1}]] $x $y 0.1
        }
    }
    for {set level $low} {$level <= $high} {incr level} {
        set half [expr {$level == 6 ? 0.9 : ($level == 5 ? 0.45 : 0.2)}]
        pad [lindex $metals [expr {$level - 1}]] $x $y $half
    }
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# ----------------------------------------------------------------------
# Transistor unit
# ----------------------------------------------------------------------
# Gates contacted on top and strapped in Metal1. Even diffusion columns
# drop to a Metal1 bar below the device (bottom), odd columns rise in
# Metal2 over the gate strap to a Metal2 bar above it (top). Rows stack
# so that one unit's top bar lies under the next unit's bottom bar. The
# unit is placed by the generator's own labels, since narrow devices
# grow dogbone contacts and p-devices carry their well.
proc unit {name type wf l nf x base} {
    global units
    box 0 0 0 0
    set narrow [expr {$wf < 0.45}]
    magic::gencell sg13g2::$type $name w [snap $wf] l $l nf $nf m 1 guard 0 \
        topc 1 botc 0 viadrn 0 viasrc [expr {$narrow ? 0 : 100}] viagate 0 doports 1
    set labels [expr {$nf == 1 ? {D G S} : {D0 G0 S1}}]
    lassign [label_point $name/[lindex $labels 0]] dx dy
    lassign [label_point $name/[lindex $labels 1]] gx gy
    lassign [label_point $name/[lindex $labels 2]] sx sy
    select cell $name
    lassign [box values] bx by
    set middle [expr {$base + max($wf / 2.0, 0.17)}]
    set shift_x [expr {$x + 0.15 - $dx}]
    set shift_y [expr {$middle - $dy}]
    move to [snap [expr {$bx + $shift_x}]]um [snap [expr {$by + $shift_y}]]um
    set step [expr {$sx - $dx}]
    set yg [snap [expr {$gy + $shift_y}]]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend cols [snap [expr {$x + 0.15 + $k * $step}]]
    }
    set first [lindex $cols 0]
    set last [lindex $cols end]
    # On narrow devices the generator's own via leaves Metal1 too small and
    # too close to the gate contact, so the via is drawn here, lower.
    for {set index 0} {$index <= $nf} {incr index} {
        set column [lindex $cols $index]
        if {$index % 2 == 0} {
            rect m1 [expr {$column - 0.13}] [expr {$base - 0.46}] [expr {$column + 0.13}] $middle
        } else {
            rect m2 [expr {$column - 0.1}] $middle [expr {$column + 0.1}] [expr {$yg + 0.7}]
            if {$narrow} {
                rect m1 [expr {$column - 0.2}] [expr {$middle - 0.15}] [expr {$column + 0.2}] [expr {$middle + 0.085}]
                rect via1 [expr {$column - 0.1}] [expr {$middle - 0.135}] [expr {$column + 0.1}] [expr {$middle + 0.065}]
                rect m2 [expr {$column - 0.15}] [expr {$middle - 0.14}] [expr {$column + 0.15}] [expr {$middle + 0.07}]
            }
        }
    }
    rect m1 [expr {$first - 0.13}] [expr {$base - 0.46}] [expr {$last + 0.13}] [expr {$base - 0.16}]
    rect m2 [expr {$first - 0.1}] [expr {$yg + 0.4}] [expr {$last + 0.1}] [expr {$yg + 0.7}]
    rect m1 [expr {$first + $step / 2.0 - 0.2}] [expr {$yg - 0.105}] \
        [expr {$last - $step / 2.0 + 0.2}] [expr {$yg + 0.105}]
    dict set units $name [dict create x1 $x x2 [expr {$last + 0.15}] ydb $base yg $yg \
        cols $cols next [expr {$yg + 0.9}] gate1 [expr {$first + $step / 2.0 - 0.2}] \
        gate2 [expr {$last - $step / 2.0 + 0.2}]]
    return [expr {$last + 0.15}]
}

proc label_point {label} {
    findlabel $label
    return [lrange [box values] 0 1]
}

# Fingers for a schematic device of total width w: an even count for the
# split pairs, per-finger width on the grid.
proc fingers {w ng {even 0}} {
    set count [expr {$even && $ng % 2 ? $ng + 1 : $ng}]
    return [list [snap [expr {double($w) / $count}]] $count]
}

proc width {l nf} {
    return [expr {0.3 + $nf * ($l + 0.38)}]
}

proc get {name key} {
    global units
    return [dict get $units $name $key]
}

# Gate strap carried into the gap beside the unit; returns the pad point.
proc gate_exit {name side {reach 0}} {
    global gap
    if {$reach == 0} {set reach [expr {$gap / 2.0}]}
    set yg [get $name yg]
    if {$side eq "left"} {
        set x [expr {[get $name x1] - $reach}]
        rect m1 $x [expr {$yg - 0.105}] [get $name gate1] [expr {$yg + 0.105}]
    } else {
        set x [expr {[get $name x2] + $reach}]
        rect m1 [get $name gate2] [expr {$yg - 0.105}] $x [expr {$yg + 0.105}]
    }
    return [list $x [expr {$yg - 0.1}]]
}

# Via1 row where a lower unit's top bar meets an upper unit's bottom bar.
proc join {lower upper} {
    set x1 [expr {max([lindex [get $lower cols] 0], [lindex [get $upper cols] 0])}]
    set x2 [expr {min([lindex [get $lower cols] end], [lindex [get $upper cols] end])}]
    set y [expr {[get $upper ydb] - 0.33}]
    rect via1 [expr {$x1 - 0.05}] [expr {$y - 0.1}] [expr {$x2 + 0.05}] [expr {$y + 0.1}]
}

proc top_bar {name} {
    set yg [get $name yg]
    return [expr {$yg + 0.55}]
}

# Odd column nearest the middle, where a riser leaves the top bar.
proc drain_x {name} {
    set cols [get $name cols]
    set middle [center $name]
    set best [lindex $cols 1]
    for {set index 1} {$index < [llength $cols]} {incr index 2} {
        set column [lindex $cols $index]
        if {abs($column - $middle) < abs($best - $middle)} {set best $column}
    }
    return $best
}

proc center {name} {
    return [expr {([get $name x1] + [get $name x2]) / 2.0}]
}

# Metal2 riser from a pin point up or down to a Metal3 track.
proc riser {x y track} {
    vwire m2 $x $y $track 0.2
    stack 2 3 $x $track
}

proc via1_row {x1 x2 y} {
    rect via1 [expr {$x1 - 0.05}] [expr {$y - 0.1}] [expr {$x2 + 0.05}] [expr {$y + 0.1}]
}

# ----------------------------------------------------------------------
# Channel tracks
# ----------------------------------------------------------------------
set channel 17.4
set tracks [dict create \
    q1p 0  m1n 1  m2n 1  mi 1  q2p 2  q1n 3  m1p 4  m2p 4  pn 4 \
    q2n 5  fa 6  qa 6  modin 7  p 8  qc 9  pl 9]
set reach [dict create]

proc track_y {net} {
    global channel pitch tracks
    return [expr {$channel + [dict get $tracks $net] * $pitch}]
}

# Riser from a pin to its net's track, remembered for the track's extent.
proc to_track {net x y} {
    global reach
    riser $x $y [track_y $net]
    dict lappend reach $net $x
}

proc draw_tracks {} {
    global reach tracks
    set spans {}
    dict for {net xs} $reach {
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        set index [dict get $tracks $net]
        foreach {other ox1 ox2 oindex} $spans {
            if {$oindex == $index && $x1 < $ox2 + 1.0 && $ox1 < $x2 + 1.0} {
                error "tracks of $net and $other overlap"
            }
        }
        lappend spans $net $x1 $x2 $index
        hwire m3 [track_y $net] $x1 $x2 0.2
    }
}

# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------
set row_tail  2.16
set tail_l    0.3

# ----------------------------------------------------------------------
# CML latch
# ----------------------------------------------------------------------
# Tail halves under the clock pair, clock pair under the data and
# regeneration pairs. Pairs are split A-B-A about their middle unit.
# Nets: clock1 is the track (A or B) of the left clock gate, inputs and
# outputs are {positive negative} net names.
proc latch {name x0 tail clock pair load clock1 inputs outputs} {
    global gap row_tail tail_l units clock_xs
    lassign $tail tail_w tail_m
    set tail_nf [expr {$tail_m / 2}]
    lassign [fingers {*}$clock] clock_w clock_nf
    lassign [fingers {*}$pair 1] pair_w pair_nf
    lassign $inputs in_p in_n
    lassign $outputs out_p out_n
    set half [expr {$pair_nf / 2}]
    set outer [width 0.13 $half]
    set middle [width 0.13 $pair_nf]

    set x [expr {$x0 + $gap}]
    foreach part {d1a d2 d1b r1a r2 r1b} {
        set size [expr {$part in {d2 r2} ? $pair_nf : $half}]
        dict set place $part $x
        dict set counts $part $size
        set x [expr {$x + [width 0.13 $size] + $gap}]
    }
    set right $x
    set d_mid [expr {([dict get $place d1a] + [dict get $place d1b] + $outer) / 2.0}]
    set r_mid [expr {([dict get $place r1a] + [dict get $place r1b] + $outer) / 2.0}]
    set clock_width [width 0.13 $clock_nf]
    set tail_width [width $tail_l $tail_nf]

    # tail
    unit ${name}_tl sg13_lv_nmos $tail_w $tail_l $tail_nf [expr {$d_mid - $tail_width / 2.0}] $row_tail
    unit ${name}_tr sg13_lv_nmos $tail_w $tail_l $tail_nf [expr {$r_mid - $tail_width / 2.0}] $row_tail
    set yt [get ${name}_tl yg]
    rect m2 [lindex [get ${name}_tl cols] end] [expr {$yt + 0.4}] [lindex [get ${name}_tr cols] 0] [expr {$yt + 0.7}]
    to_ib {*}[gate_exit ${name}_tl left]
    to_ib {*}[gate_exit ${name}_tr right]

    # clock pair
    set row_clock [get ${name}_tl next]
    unit ${name}_c1 sg13_lv_nmos $clock_w 0.13 $clock_nf [expr {$d_mid - $clock_width / 2.0}] $row_clock
    unit ${name}_c2 sg13_lv_nmos $clock_w 0.13 $clock_nf [expr {$r_mid - $clock_width / 2.0}] $row_clock
    join ${name}_tl ${name}_c1
    join ${name}_tr ${name}_c2
    set yc [get ${name}_c1 yg]
    set clock_a [expr {$yc - 1.3}]
    set clock_b [expr {$yc + 1.0}]
    set clock2 [expr {$clock1 eq "A" ? "B" : "A"}]
    foreach device [list ${name}_c1 ${name}_c2] side {left right} track [list $clock1 $clock2] {
        lassign [gate_exit $device $side 0.8] px py
        stack 1 3 $px $py
        set ty [expr {$track eq "A" ? $clock_a : $clock_b}]
        vwire m3 $px $py $ty
        stack 3 4 $px $ty
        dict lappend clock_xs $track $px
    }

    # data and regeneration pairs
    set row_pair [get ${name}_c1 next]
    foreach part {d1a d2 d1b r1a r2 r1b} {
        unit ${name}_$part sg13_lv_nmos $pair_w 0.13 [dict get $counts $part] [dict get $place $part] $row_pair
    }
    set yb [expr {$row_pair - 0.33}]
    foreach {a b clock} [list d1a d1b c1 r1a r1b c2] {
        rect m1 [expr {[lindex [get ${name}_$a cols] 0] - 0.13}] [expr {$row_pair - 0.46}] \
            [expr {[lindex [get ${name}_$b cols] end] + 0.13}] [expr {$row_pair - 0.16}]
        via1_row [lindex [get ${name}_$clock cols] 0] [lindex [get ${name}_$clock cols] end] $yb
    }
    set gates [dict create d1a $in_n d2 $in_p d1b $in_n r1a $out_p r2 $out_n r1b $out_p]
    set drains [dict create d1a $out_n d2 $out_p d1b $out_n r1a $out_n r2 $out_p r1b $out_n]
    foreach part {d1a d2 d1b r1a r2 r1b} {
        lassign [gate_exit ${name}_$part left] px py
        stack 1 2 $px $py
        to_track [dict get $gates $part] $px $py
        to_track [dict get $drains $part] [drain_x ${name}_$part] [top_bar ${name}_$part]
    }

    # loads, reached from the d2 and r1a drain risers
    lassign $load load_w load_l
    resistor ${name}_load $load_w $load_l 2 [expr {($x0 + $right) / 2.0}] 27.6
    foreach label {R2_0 R2_1} part {d2 r1a} net [list $out_p $out_n] {
        lassign [terminal ${name}_load $label] xr yr
        set xd [drain_x ${name}_$part]
        vwire m2 $xd [track_y $net] $yr
        hwire m2 $yr $xd $xr
    }
    foreach label {R1_0 R1_1} {
        lassign [terminal ${name}_load $label] xv yv
        vwire m2 $xv $yv [vdd_rail] 0.4
    }
    return $right
}

# ----------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------
proc resistor {name w l count xcenter ybottom} {
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l m 1 nx $count bar 0
    select cell $name
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    move to [snap [expr {$xcenter - $width / 2.0}]]um [snap $ybottom]um
    return [box values]
}

proc capacitor {name w l x y} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $w l $l m 1
    select cell $name
    move to [snap $x]um [snap $y]um
    return [box values]
}

proc terminal {name label} {
    findlabel $name/$label
    return [lrange [box values] 0 1]
}

proc vdd_rail {} {
    global top
    return [expr {$top - 1.0}]
}

# ----------------------------------------------------------------------
# PMOS body: n-well and an n-tap strip over the top bar
# ----------------------------------------------------------------------
proc pmos_body {name} {
    set x1 [get $name x1]
    set x2 [get $name x2]
    set yg [get $name yg]
    set first [lindex [get $name cols] 0]
    set last [lindex [get $name cols] end]
    rect nwell [expr {$x1 - 0.6}] [expr {[get $name ydb] - 0.4}] [expr {$x2 + 0.6}] [expr {$yg + 1.75}]
    rect nsd [expr {$x1}] [expr {$yg + 0.9}] [expr {$x2}] [expr {$yg + 1.44}]
    rect nsc [expr {$x1 + 0.15}] [expr {$yg + 1.01}] [expr {$x2 - 0.15}] [expr {$yg + 1.33}]
    rect m1 [expr {$first - 0.1}] [expr {$yg + 0.96}] [expr {$last + 0.1}] [expr {$yg + 1.38}]
    rect m2 [expr {$first - 0.1}] [expr {$yg + 0.4}] [expr {$last + 0.1}] [expr {$yg + 1.38}]
    via1_row [expr {$first + 0.1}] [expr {$last - 0.1}] [expr {$yg + 1.17}]
    vwire m2 [center $name] [expr {$yg + 1.2}] [vdd_rail] 0.4
}

# ----------------------------------------------------------------------
# Static CMOS stages on the ground rail
# ----------------------------------------------------------------------
# Inputs share a Metal1 column in the left gap, outputs leave on the
# p-device's bottom bar into the right gap, so stages chain by abutment.
proc inverter {name x0 nmos pmos} {
    global gap row_tail
    set x [expr {$x0 + $gap}]
    lassign [fingers {*}$nmos] wn nn
    lassign [fingers {*}$pmos] wp np
    unit ${name}_n sg13_lv_nmos $wn 0.13 $nn $x $row_tail
    unit ${name}_p sg13_lv_pmos $wp 0.13 $np $x [get ${name}_n next]
    join ${name}_n ${name}_p
    pmos_body ${name}_p
    lassign [gate_exit ${name}_n left] gx gy
    gate_exit ${name}_p left
    vwire m1 $gx $gy [get ${name}_p yg]
    set yo [expr {[get ${name}_p ydb] - 0.31}]
    set xo [expr {max([get ${name}_n x2], [get ${name}_p x2]) + $gap / 2.0}]
    hwire m1 $yo [lindex [get ${name}_p cols] end] $xo
    return [list [expr {max([get ${name}_n x2], [get ${name}_p x2])}] $gx $gy $xo $yo]
}

# ----------------------------------------------------------------------
# Modulus gate: tail, p switch, modin switch, steering pair
# ----------------------------------------------------------------------
proc steering {name x0 tail switch_p switch_m pair p_net} {
    global gap row_tail tail_l
    lassign $tail tail_w tail_m
    set tail_w [expr {$tail_w / 2.0}]
    lassign [fingers {*}$switch_p] p_w p_nf
    lassign [fingers {*}$switch_m] m_w m_nf
    lassign [fingers {*}$pair 1] pair_w pair_nf
    set half [expr {$pair_nf / 2}]
    set tail_width [width $tail_l $tail_m]
    set pair_row [expr {2 * [width 0.13 $half] + [width 0.13 $pair_nf] + 2 * $gap}]
    set total [expr {max($pair_row + 3.7, 2 * $tail_width + 3 * $gap + 0.4)}]
    set right [expr {$x0 + $total}]
    set mid [expr {$x0 + $total / 2.0}]
    set x [expr {$mid - $pair_row / 2.0}]
    foreach part {w1a w2 w1b} size [list $half $pair_nf $half] {
        dict set place $part $x
        dict set counts $part $size
        set x [expr {$x + [width 0.13 $size] + $gap}]
    }

    # tail, in two halves of half-height fingers to stay under the channel
    unit ${name}_tl sg13_lv_nmos $tail_w $tail_l $tail_m [expr {$mid - $tail_width - $gap / 2.0}] $row_tail
    unit ${name}_tr sg13_lv_nmos $tail_w $tail_l $tail_m [expr {$mid + $gap / 2.0}] $row_tail
    set yt [get ${name}_tl yg]
    rect m2 [lindex [get ${name}_tl cols] end] [expr {$yt + 0.4}] [lindex [get ${name}_tr cols] 0] [expr {$yt + 0.7}]
    foreach device [list ${name}_tl ${name}_tr] side {left right} {
        to_ib {*}[gate_exit $device $side]
    }

    # p and modin switches
    set p_width [width 0.13 $p_nf]
    set m_width [width 0.13 $m_nf]
    unit ${name}_p sg13_lv_nmos $p_w 0.13 $p_nf [expr {$mid - $p_width / 2.0}] [get ${name}_tl next]
    unit ${name}_m sg13_lv_nmos $m_w 0.13 $m_nf [expr {$mid - $m_width / 2.0}] [get ${name}_p next]
    via1_row [expr {$mid - $p_width / 2.0 + 0.15}] [expr {$mid + $p_width / 2.0 - 0.15}] \
        [expr {[get ${name}_p ydb] - 0.33}]
    join ${name}_p ${name}_m
    lassign [gate_exit ${name}_p left [expr {[get ${name}_p x1] - $x0 - 1.0}]] px py
    stack 1 2 $px $py
    to_track $p_net $px $py
    lassign [gate_exit ${name}_m right [expr {$right - [get ${name}_m x2] - 0.7}]] px py
    stack 1 2 $px $py
    to_track modin $px $py

    # steering pair, Mw1 split about Mw2
    set row_pair [get ${name}_m next]
    foreach part {w1a w2 w1b} {
        unit ${name}_$part sg13_lv_nmos $pair_w 0.13 [dict get $counts $part] [dict get $place $part] $row_pair
    }
    rect m1 [expr {[lindex [get ${name}_w1a cols] 0] - 0.13}] [expr {$row_pair - 0.46}] \
        [expr {[lindex [get ${name}_w1b cols] end] + 0.13}] [expr {$row_pair - 0.16}]
    via1_row [lindex [get ${name}_m cols] 0] [lindex [get ${name}_m cols] end] [expr {$row_pair - 0.33}]
    foreach part {w1a w2 w1b} net {q2p q2n q2p} {
        lassign [gate_exit ${name}_$part left] px py
        stack 1 2 $px $py
        to_track $net $px $py
    }
    foreach part {w1a w1b} {
        to_track m1p [drain_x ${name}_$part] [top_bar ${name}_$part]
    }
    vwire m2 [drain_x ${name}_w2] [top_bar ${name}_w2] [vdd_rail] 0.4
    return $right
}

# ----------------------------------------------------------------------
# CML to CMOS converter: tail, input pair, PMOS mirror
# ----------------------------------------------------------------------
# Returns the right edge and the output point on the mirror's drain.
proc converter {name x0 tail pair load inputs} {
    global gap row_tail tail_l
    lassign $inputs in_p in_n
    lassign $tail tail_w tail_m
    set tail_count [expr {$tail_m % 2 ? 1 : 2}]
    set tail_nf [expr {$tail_m / $tail_count}]
    lassign [fingers {*}$pair] pair_w pair_nf
    lassign [fingers {*}$load] load_w load_nf
    set pair_width [expr {max([width 0.13 $pair_nf], [width 0.13 $load_nf])}]
    set tail_width [width $tail_l $tail_nf]
    set xa [expr {$x0 + $gap + max(0, ($tail_width - $pair_width) / 2.0)}]
    set xb [expr {$xa + max($pair_width, $tail_width) + $gap}]
    set right [expr {$xb + $pair_width + 2.0}]

    # tail
    if {$tail_count == 2} {
        unit ${name}_tl sg13_lv_nmos $tail_w $tail_l $tail_nf [expr {$xa + $pair_width / 2.0 - $tail_width / 2.0}] $row_tail
        unit ${name}_tr sg13_lv_nmos $tail_w $tail_l $tail_nf [expr {$xb + $pair_width / 2.0 - $tail_width / 2.0}] $row_tail
        set yt [get ${name}_tl yg]
        rect m2 [lindex [get ${name}_tl cols] end] [expr {$yt + 0.4}] [lindex [get ${name}_tr cols] 0] [expr {$yt + 0.7}]
        set tails [list ${name}_tl left ${name}_tr right]
    } else {
        set mid [expr {($xa + $xb + $pair_width) / 2.0}]
        unit ${name}_tl sg13_lv_nmos $tail_w $tail_l $tail_nf [expr {$mid - $tail_width / 2.0}] $row_tail
        set tails [list ${name}_tl left]
    }
    foreach {device side} $tails {
        to_ib {*}[gate_exit $device $side]
    }

    # input pair on one source bar
    set row_pair [get ${name}_tl next]
    unit ${name}_a sg13_lv_nmos $pair_w 0.13 $pair_nf $xa $row_pair
    unit ${name}_b sg13_lv_nmos $pair_w 0.13 $pair_nf $xb $row_pair
    rect m1 [expr {[lindex [get ${name}_a cols] 0] - 0.13}] [expr {$row_pair - 0.46}] \
        [expr {[lindex [get ${name}_b cols] end] + 0.13}] [expr {$row_pair - 0.16}]
    foreach {device side} $tails {
        set low [expr {max([lindex [get $device cols] 0], [lindex [get ${name}_a cols] 0])}]
        set high [expr {min([lindex [get $device cols] end], [lindex [get ${name}_b cols] end])}]
        via1_row $low $high [expr {$row_pair - 0.33}]
    }
    lassign [gate_exit ${name}_a left] px py
    stack 1 2 $px $py
    to_track $in_p $px $py
    set reach [expr {$xb + $pair_width - [get ${name}_b x2] + $gap / 2.0}]
    lassign [gate_exit ${name}_b right $reach] px py
    stack 1 2 $px $py
    to_track $in_n $px $py

    # PMOS mirror, diode on the left
    set row_load [get ${name}_a next]
    unit ${name}_c sg13_lv_pmos $load_w 0.13 $load_nf $xa $row_load
    unit ${name}_d sg13_lv_pmos $load_w 0.13 $load_nf $xb $row_load
    join ${name}_a ${name}_c
    join ${name}_b ${name}_d
    pmos_body ${name}_c
    pmos_body ${name}_d
    rect nwell [get ${name}_c x2] [expr {$row_load - 0.4}] [get ${name}_d x1] [expr {[get ${name}_c yg] + 1.75}]
    set middle_reach [expr {([get ${name}_d x1] - [get ${name}_c x2]) / 2.0}]
    lassign [gate_exit ${name}_c right $middle_reach] gx gy
    gate_exit ${name}_d left $middle_reach
    set yb [expr {$row_load - 0.31}]
    vwire m1 $gx $gy $yb
    hwire m1 $yb [lindex [get ${name}_c cols] end] $gx
    set xo [expr {$xb + $pair_width + 1.4}]
    hwire m1 $yb [lindex [get ${name}_d cols] end] $xo
    return [list $right $xo $yb]
}

proc to_ib {x y} {
    global ib_xs
    stack 1 3 $x $y
    vwire m3 $x $y [ib_line]
    lappend ib_xs $x
}

proc ib_line {} {
    global row_tail
    return [expr {$row_tail + 8.0 + 0.22 - 0.1}]
}

# ----------------------------------------------------------------------
# NAND of qb and modin: series NMOS, parallel PMOS
# ----------------------------------------------------------------------
# qb enters in the left gap and modin in the right gap. qc leaves upward
# from the gap between the two PMOS devices.
proc nand {name x0 wn wp} {
    global gap row_tail
    set x [expr {$x0 + $gap}]
    set pmos_width [width 0.13 1]
    unit ${name}_n2 sg13_lv_nmos $wn 0.13 1 $x $row_tail
    unit ${name}_n1 sg13_lv_nmos $wn 0.13 1 $x [get ${name}_n2 next]
    join ${name}_n2 ${name}_n1
    set row_load [get ${name}_n1 next]
    set xb [expr {$x + $pmos_width + $gap}]
    unit ${name}_p1 sg13_lv_pmos $wp 0.13 1 $x $row_load
    unit ${name}_p2 sg13_lv_pmos $wp 0.13 1 $xb $row_load
    join ${name}_n1 ${name}_p1
    pmos_body ${name}_p1
    pmos_body ${name}_p2
    rect nwell [get ${name}_p1 x2] [expr {$row_load - 0.4}] [get ${name}_p2 x1] [expr {[get ${name}_p1 yg] + 1.75}]
    set yb [expr {$row_load - 0.31}]
    hwire m1 $yb [lindex [get ${name}_p1 cols] end] [lindex [get ${name}_p2 cols] 0]

    lassign [gate_exit ${name}_n1 left] gx gy
    gate_exit ${name}_p1 left
    vwire m1 $gx $gy [get ${name}_p1 yg]
    set qb [list $gx $gy]

    set reach [expr {[get ${name}_p2 x2] - [get ${name}_n2 x2] + $gap / 2.0}]
    lassign [gate_exit ${name}_n2 right $reach] mx my
    gate_exit ${name}_p2 right
    vwire m1 $mx $my [get ${name}_p2 yg]
    set top [expr {[get ${name}_p2 yg] + 0.1}]
    stack 1 2 $mx $top
    to_track modin $mx $top

    set xq [expr {[get ${name}_p1 x2] + $gap / 2.0}]
    stack 1 2 $xq $yb
    to_track qc $xq $yb
    return [list [expr {[get ${name}_p2 x2] + $gap}] {*}$qb]
}

# ----------------------------------------------------------------------
# Stacked columns of static logic
# ----------------------------------------------------------------------
# Rows are {type w ng}, bottom up; p-rows share one n-well and the top
# p-row carries the n-tap and the supply strap.
proc column {name x rows} {
    global row_tail
    set base $row_tail
    set names {}
    set right $x
    foreach row $rows {
        lassign $row type w ng
        lassign [fingers $w $ng] wf nf
        set unit ${name}[llength $names]
        set right [expr {max($right, [unit $unit sg13_lv_$type $wf 0.13 $nf $x $base])}]
        if {[llength $names]} {join [lindex $names end] $unit}
        lappend names $unit
        set base [get $unit next]
    }
    set pmos [lsearch -all -inline -glob $rows pmos*]
    if {[llength $pmos]} {
        set low [lindex $names [expr {[llength $rows] - [llength $pmos]}]]
        set high [lindex $names end]
        pmos_body $high
        rect nwell [expr {$x - 0.6}] [expr {[get $low ydb] - 0.4}] [expr {$right + 0.6}] [expr {[get $high yg] + 1.75}]
    }
    return $names
}

# Gate or junction carried sideways to a lane, then up to its track.
proc lane_gate {unit lane net} {
    set yg [get $unit yg]
    if {$lane < [get $unit x1]} {
        rect m1 [expr {$lane - 0.2}] [expr {$yg - 0.105}] [get $unit gate1] [expr {$yg + 0.105}]
    } else {
        rect m1 [get $unit gate2] [expr {$yg - 0.105}] [expr {$lane + 0.2}] [expr {$yg + 0.105}]
    }
    stack 1 2 $lane [expr {$yg - 0.1}]
    to_track $net $lane [expr {$yg - 0.1}]
}

proc lane_bar {unit lane net} {
    set y [expr {[get $unit ydb] - 0.31}]
    set cols [get $unit cols]
    hwire m1 $y [expr {$lane < [get $unit x1] ? [lindex $cols 0] : [lindex $cols end]}] $lane
    stack 1 2 $lane $y
    to_track $net $lane $y
}

# ----------------------------------------------------------------------
# P latch: p taken while modin is low, held while it is high
# ----------------------------------------------------------------------
# Columns: modin inverter, clocked inverter of p, clocked inverter of pl,
# output inverter. Gates and junctions meet their tracks in lanes between
# the columns. A lane carries one net, and a connection crosses only lanes
# that have no pad at its height.
proc platch {name x0 sizes} {
    set lane 0.7
    set edge 0.6
    set columns [list \
        i [list [list nmos {*}[dict get $sizes Ml2]] [list pmos {*}[dict get $sizes Ml1]]] 2 \
        a [list [list nmos {*}[dict get $sizes Ml6]] [list nmos {*}[dict get $sizes Ml5]] \
               [list pmos {*}[dict get $sizes Ml4]] [list pmos {*}[dict get $sizes Ml3]]] 2 \
        b [list [list nmos {*}[dict get $sizes Ml10]] [list nmos {*}[dict get $sizes Ml9]] \
               [list pmos {*}[dict get $sizes Ml8]] [list pmos {*}[dict get $sizes Ml7]]] 3 \
        o [list [list nmos {*}[dict get $sizes Ml12]] [list pmos {*}[dict get $sizes Ml11]]] 1]

    # lanes left of each column, the last set right of the output inverter
    set x [expr {$x0 + $edge}]
    set lanes [list $x]
    set x [expr {$x + $edge}]
    foreach {column rows count} $columns {
        set units [column ${name}_$column $x $rows]
        foreach unit $units {set x [expr {max($x, [get $unit x2])}]}
        set x [expr {$x + $edge}]
        for {set k 0} {$k < $count} {incr k} {
            lappend lanes [expr {$x + $k * $lane}]
        }
        set x [expr {$x + ($count - 1) * $lane + $edge}]
    }
    lassign $lanes g0 g1_mi g1_p g2_pn g2_modin g3_pl g3_mi g3_pn g4_pl

    # modin inverter: modin in, mi out on its p-device's bottom bar
    lane_gate ${name}_i0 $g0 modin
    lane_gate ${name}_i1 $g0 modin
    lane_bar ${name}_i1 $g1_mi mi

    # clocked inverter of p, pn on the bar between its n and p halves
    lane_gate ${name}_a0 $g1_p p
    lane_gate ${name}_a3 $g1_p p
    lane_gate ${name}_a1 $g1_mi mi
    lane_gate ${name}_a2 $g2_modin modin
    lane_bar ${name}_a2 $g2_pn pn

    # clocked feedback inverter of pl
    lane_gate ${name}_b0 $g3_pl pl
    lane_gate ${name}_b3 $g3_pl pl
    lane_gate ${name}_b1 $g2_modin modin
    lane_gate ${name}_b2 $g3_mi mi
    lane_bar ${name}_b2 $g2_pn pn

    # output inverter: pn in, pl out
    lane_gate ${name}_o0 $g3_pn pn
    lane_gate ${name}_o1 $g3_pn pn
    lane_bar ${name}_o1 $g4_pl pl
    return $x
}

# Series chain of resistor segments; returns its two end terminals.
proc chain {name w l count x ybottom} {
    global units
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l m 1 nx $count bar 0
    select cell $name
    move to [snap $x]um [snap $ybottom]um
    set bounds [box values]
    for {set k 0} {$k < $count - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? "R2" : "R1"}]
        lassign [terminal $name ${end}_$k] xa ya
        lassign [terminal $name ${end}_[expr {$k + 1}]] xb yb
        hwire m2 $ya $xa $xb
    }
    set last [expr {$count - 1}]
    set end [expr {$last % 2 == 0 ? "R2" : "R1"}]
    return [list [lindex $bounds 2] [terminal $name R1_0] [terminal $name ${end}_$last]]
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------
# Sizes are the schematic's: {w m} for tails, {w ng} for the others, w
# in um as the total of all fingers, and {w l} for the rppd loads.
set top 41.0
cellname create div23_cml
load div23_cml
set units [dict create]

# input bias: Mb mirror diode, vck divider, clock bias resistors
unit mb sg13_lv_nmos 8 $tail_l 1 1.2 $row_tail
set ib_xs {}
to_ib {*}[gate_exit mb right]
set x [drain_x mb]
stack 2 3 $x [top_bar mb]
vwire m3 $x [top_bar mb] [ib_line] 0.4
lappend ib_xs $x

set res_y 2.8
lassign [chain rb1 0.5 12.0 2 3.4 $res_y] x vdd_end vck_a
lassign [chain rb2 0.5 14.0 5 [expr {$x + 0.6}] $res_y] x vck_b vss_end
lassign $vdd_end xv yv
vwire m2 $xv $yv [vdd_rail] 0.4
lassign $vss_end xv yv
vwire m2 $xv $yv 1.0 0.4

# bias filter capacitor over the divider, vck on its top plate
set bounds [capacitor cb 20 20 [expr {max(3.0, $x - 20.8)}] 2.6]
lassign $bounds cx1 cy1 cx2 cy2
set strap_x [expr {$cx1 + 2.0}]
rect m6 [expr {$strap_x - 0.9}] [expr {$cy2 - 2.0}] [expr {$strap_x + 0.9}] [expr {$cy2 + 2.6}]
stack 3 6 $strap_x [expr {$cy2 + 1.7}]
set vck_y 20.3
vwire m3 $strap_x [expr {$cy2 + 1.7}] $vck_y
rect m5 [expr {$cx2 - 2.0}] 0.6 [expr {$cx2 - 0.6}] [expr {$cy1 + 1.0}]
stack 1 5 [expr {$cx2 - 1.3}] 1.0

# input coupling capacitors, each over its clock bias resistor
set clock_a 11.66
set clock_b 13.96
set ci1 [capacitor ci1 12 12 [expr {$cx2 + 1.5}] 7.0]
lassign [chain ri1 0.5 12.665 3 [expr {[lindex $ci1 0] + 1.0}] $res_y] x vck_c ckp_end
set ci2 [capacitor ci2 12 12 [expr {[lindex $ci1 2] + 1.5}] 7.0]
lassign [chain ri2 0.5 12.665 3 [expr {[lindex $ci2 0] + 1.0}] $res_y] x vck_d ckn_end
set vck_xs [list $strap_x]
foreach point [list $vck_a $vck_b $vck_c $vck_d] {
    lassign $point xv yv
    vwire m2 $xv $yv $vck_y
    stack 2 3 $xv $vck_y
    lappend vck_xs $xv
}
hwire m3 $vck_y [tcl::mathfunc::min {*}$vck_xs] [tcl::mathfunc::max {*}$vck_xs]
set clock_xs [dict create A {} B {}]
stack 4 5 [expr {[lindex $ci1 0] + 6.6}] $clock_b
stack 4 5 [expr {[lindex $ci2 0] + 6.6}] $clock_a
dict lappend clock_xs B [expr {[lindex $ci1 0] + 6.6}]
dict lappend clock_xs A [expr {[lindex $ci2 0] + 6.6}]
foreach point [list $ckp_end $ckn_end] track {B A} {
    lassign $point xv yv
    stack 2 4 $xv $yv
    vwire m4 $xv $yv [expr {$track eq "A" ? $clock_a : $clock_b}]
    dict lappend clock_xs $track $xv
}
set x [expr {[lindex $ci2 2] + 1.0}]

# modulus output chain: converter, inverter, NAND with modin, inverter
lassign [converter qc $x {8 1} {4 3} {4 3} {q2n q2p}] x xo yo
stack 1 2 $xo $yo
to_track qa $xo $yo
lassign [inverter mq1 $x {0.5 1} {1 1}] x gx gy xo yo
set top_gate [expr {[get mq1_p yg] + 0.1}]
vwire m1 $gx $gy $top_gate
stack 1 2 $gx $top_gate
to_track qa $gx $top_gate
lassign [nand mq2 $x 0.5 0.5] x gx gy
vwire m1 $xo $yo $gy
lassign [inverter mq3 $x {0.5 1} {1 1}] x gx gy xo yo
set top_gate [expr {[get mq3_p yg] + 0.1}]
stack 1 2 $gx $top_gate
to_track qc $gx $top_gate
set modout_point [list $xo $yo]
set x [expr {$x + 1.0}]

# latches and modulus gate
set x [latch m2 $x {8 4} {3 2} {4 3} {1 7.7} A {q1n q1p} {m2p m2n}]
set x [latch s2 $x {8 4} {3 2} {4 3} {1 7.7} B {m2n m2p} {q2p q2n}]
set x [platch pl $x [dict create \
    Ml1 {0.5 1}  Ml2 {0.3 1}  Ml3 {0.5 1}  Ml4 {0.5 1}  Ml5 {0.3 1}  Ml6 {0.3 1} \
    Ml7 {0.15 1} Ml8 {0.15 1} Ml9 {0.15 1} Ml10 {0.15 1} Ml11 {1 1} Ml12 {0.5 1}]]
set x [steering w $x {8 12} {8 5} {8 5} {12 8} pl]
set x [latch m1 $x {8 10} {5 3} {5 3} {1 4.5} A {q1p q1n} {m1p m1n}]
set x [latch s1 $x {8 10} {5 3} {5 3} {1 4.5} B {m1n m1p} {q1p q1n}]

# divided output chain
lassign [converter oc $x {8 8} {3 2} {5 3} {q1p q1n}] x xo yo
stack 1 2 $xo $yo
to_track fa $xo $yo
lassign [inverter mo1 $x {1.5 1} {3 2}] x gx gy xo yo
set top_gate [expr {[get mo1_p yg] + 0.1}]
stack 1 2 $gx $top_gate
to_track fa $gx $top_gate
lassign [inverter mo2 $x {4 3} {8 5}] x gx gy xo2 yo2
vwire m1 $xo $yo $gy
set right [expr {$x + 2.0}]

# ----------------------------------------------------------------------
# Rails, tracks and lines
# ----------------------------------------------------------------------
rect m1 0 0 $right 2.0
rect m2 0 0 $right 1.6
foreach layer {m1 m2} {
    rect $layer 0 [expr {$top - 2.0}] $right $top
}
rect via1 0.3 0.3 [expr {$right - 0.3}] 0.6
rect via1 0.3 [expr {$top - 0.6}] [expr {$right - 0.3}] [expr {$top - 0.3}]

# substrate ring: ground rail strip, both sides, and a strip above the
# supply rail joined to the sides in Metal3
foreach {x1 y1 x2 y2} [list 0.2 0.7 [expr {$right - 0.2}] 1.3 \
        0.2 0.7 0.8 [expr {$top - 2.4}] \
        [expr {$right - 0.8}] 0.7 [expr {$right - 0.2}] [expr {$top - 2.4}] \
        0.2 [expr {$top + 0.4}] [expr {$right - 0.2}] [expr {$top + 1.0}]] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect m1 $x1 [expr {max(0, $y1)}] $x2 $y2
}
rect m1 0.2 0 0.8 0.7
rect m1 [expr {$right - 0.8}] 0 [expr {$right - 0.2}] 0.7
foreach x [list 0.5 [expr {$right - 0.5}]] {
    stack 1 3 $x [expr {$top - 2.7}]
    stack 1 3 $x [expr {$top + 0.7}]
    vwire m3 $x [expr {$top - 2.7}] [expr {$top + 0.7}] 0.4
}

draw_tracks
hwire m3 [ib_line] [tcl::mathfunc::min {*}$ib_xs] [tcl::mathfunc::max {*}$ib_xs] 0.5
hwire m4 $clock_a [tcl::mathfunc::min {*}[dict get $clock_xs A]] [tcl::mathfunc::max {*}[dict get $clock_xs A]]
hwire m4 $clock_b [tcl::mathfunc::min {*}[dict get $clock_xs B]] [tcl::mathfunc::max {*}[dict get $clock_xs B]]

# ----------------------------------------------------------------------
# Ports, in the schematic's order
# ----------------------------------------------------------------------
pin vdd m2 0 [expr {$top - 2.0}] 2.0 $top
pin vss m2 0 0 2.0 1.6
pin inp m6 [expr {[lindex $ci1 0] + 5.7}] [expr {[lindex $ci1 1] + 5.7}] \
    [expr {[lindex $ci1 0] + 7.5}] [expr {[lindex $ci1 1] + 7.5}]
pin inn m6 [expr {[lindex $ci2 0] + 5.7}] [expr {[lindex $ci2 1] + 5.7}] \
    [expr {[lindex $ci2 0] + 7.5}] [expr {[lindex $ci2 1] + 7.5}]
foreach net {modin p} {
    set x [tcl::mathfunc::min {*}[dict get $reach $net]]
    set y [track_y $net]
    pin $net m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
set x [tcl::mathfunc::min {*}$ib_xs]
pin ib m3 [expr {$x - 0.15}] [expr {[ib_line] - 0.15}] [expr {$x + 0.15}] [expr {[ib_line] + 0.15}]
pin fo m1 [expr {$xo2 - 0.15}] [expr {$yo2 - 0.15}] [expr {$xo2 + 0.15}] [expr {$yo2 + 0.15}]
lassign $modout_point xm ym
pin modout m1 [expr {$xm - 0.15}] [expr {$ym - 0.15}] [expr {$xm + 0.15}] [expr {$ym + 0.15}]

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------
select top cell
puts "div23_cml bounds [box values]"
writeall force
gds write div23_cml.gds
quit -noprompt
