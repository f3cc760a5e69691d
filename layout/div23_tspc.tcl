# ----------------------------------------------------------------------
# div23_tspc.tcl  TSPC 2/3 divider cell, placed and wired
# ----------------------------------------------------------------------
set cell div23_tspc

# ----------------------------------------------------------------------
# grid (nm)
# ----------------------------------------------------------------------
set pitch         510
set left          800
set rail          800
set nmos_tallest  2000
set pmos_tallest  2500
set track_count   7
set nmos_top      [expr {$rail + 320 + $nmos_tallest}]

# Stubs end at least 480 nm from their via so that every metal2 and metal4
# stub meets the 0.144 um2 area rule without a pad.
set nmos_gate     [expr {$nmos_top + 220}]
set nmos_stack    [expr {$nmos_top - 300}]
set tracks        {}
for {set index 0} {$index < $track_count} {incr index} {
    lappend tracks [expr {$nmos_gate + 90 + 480 + 420 * $index}]
}
set pmos_bottom   [expr {[lindex $tracks end] + 480 + 310}]
set pmos_gate     [expr {$pmos_bottom - 220}]
set pmos_stack    [expr {$pmos_bottom + 300}]
set vdd_bottom    [expr {$pmos_bottom + $pmos_tallest + 320}]
set top           [expr {$vdd_bottom + $rail + 400}]

# ----------------------------------------------------------------------
# drawing helpers
# ----------------------------------------------------------------------
proc um {value} {format %.3f [expr {$value / 1000.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc column {index} {
    global pitch left
    return [expr {round($left + $index * $pitch)}]
}

# First stripe of a device: a column, "^N" for N pitches into the current
# group, "@NAME" to share the last stripe of NAME, "+NAME" to start one
# pitch after it.
proc start {where} {
    global device pitch group_x
    set name [string range $where 1 end]
    switch -- [string index $where 0] {
        ^ {return [expr {$group_x + $pitch * ([string length $name] ? $name : 0)}]}
        @ {return [last_stripe $name]}
        + {return [expr {[last_stripe $name] + $pitch}]}
        default {return [column $where]}
    }
}

# Next group starts one pitch right of every device placed so far.
proc group {} {
    global device pitch group_x left
    set group_x $left
    foreach name [array names device] {
        set group_x [expr {max($group_x, [last_stripe $name] + $pitch)}]
    }
}

proc last_stripe {name} {
    global device
    return [stripe $name [lindex $device($name) 3]]
}

proc track {index} {
    global tracks
    return [lindex $tracks $index]
}

# ----------------------------------------------------------------------
# devices
# ----------------------------------------------------------------------
# Stripes sit l/2 + 190 nm from their gate, 30 nm more on a device narrower
# than its contacts (dogbone). Every device is aligned on its gate contact,
# 370 nm beyond the generator's poly pad, whatever its width.
proc place {name model width fingers first {length 130}} {
    global device pmos_bottom nmos_top
    set x [start $first]
    set reach [expr {$length / 2 + 190 + ($width < 300 ? 30 : 0)}]
    set center [expr {$x + $fingers * $reach}]
    if {$model eq "pmos"} {
        set contacts {topc 0 botc 1}
    } else {
        set contacts {topc 1 botc 0}
    }
    set generated [magic::gencell_makecell sg13g2::sg13_lv_$model \
        w [expr {$width / 1000.0}] l [expr {$length / 1000.0}] nf $fingers \
        guard 0 doports 0 {*}$contacts viasrc 0 viadrn 0 viagate 0]

    getcell $generated child 0 0 parent [um $center] 0
    identify $name
    select cell $name
    lassign [box values] box_left box_bottom box_right box_top
    delete
    if {$model eq "pmos"} {
        set y [expr {$pmos_bottom - 370 - round($box_bottom * 1000)}]
    } else {
        set y [expr {$nmos_top + 370 - round($box_top * 1000)}]
    }
    getcell $generated child 0 0 parent [um $center] [um $y]
    identify $name
    set device($name) [list $model $x $reach $fingers]

    # Stripes shorter than 0.35 um get metal1 for the area rule.
    if {$width < 420} {
        for {set index 0} {$index <= $fingers} {incr index} {
            set stripe_x [stripe $name $index]
            if {$model eq "pmos"} {
                rect metal1 [expr {$stripe_x - 130}] [expr {$pmos_bottom + 70}] \
                    [expr {$stripe_x + 130}] [expr {$pmos_bottom + 420}]
            } else {
                rect metal1 [expr {$stripe_x - 130}] [expr {$nmos_top - 420}] \
                    [expr {$stripe_x + 130}] [expr {$nmos_top - 70}]
            }
        }
    }
}

proc stripe {name index} {
    global device
    lassign $device($name) model x reach
    return [expr {$x + 2 * $index * $reach}]
}

proc gate_x {name finger} {
    global device
    lassign $device($name) model x reach
    return [expr {$x + $reach + 2 * $finger * $reach}]
}

proc is_pmos {name} {
    global device
    return [expr {[lindex $device($name) 0] eq "pmos"}]
}

# ----------------------------------------------------------------------
# vias (cut 0.19 um, pads sized for enclosure and area)
# ----------------------------------------------------------------------
proc cut {layer x y} {
    rect $layer [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
}

# Stacked via on a source or drain stripe; its pads grow away from the gates.
proc stack {name index} {
    global nmos_stack pmos_stack
    set x [stripe $name $index]
    if {[is_pmos $name]} {
        set y $pmos_stack
        set far 570
        set near -150
    } else {
        set y $nmos_stack
        set far -570
        set near 150
    }
    rect metal1 [expr {$x - 130}] [expr {$y - 150}] [expr {$x + 130}] [expr {$y + 150}]
    cut via1 $x $y
    rect metal2 [expr {$x - 100}] [expr {$y + $near}] [expr {$x + 100}] [expr {$y + $far}]
    cut via2 $x $y
    rect metal3 [expr {$x - 100}] [expr {$y + $near}] [expr {$x + 100}] [expr {$y + $far}]
    cut via3 $x $y
    return [list $x $y]
}

# Via on a gate contact, with the metal1 pad stretched for area.
proc gate_via {name finger} {
    global nmos_gate pmos_gate
    set x [gate_x $name $finger]
    if {[is_pmos $name]} {
        set sign -1
        set contact $pmos_gate
    } else {
        set sign 1
        set contact $nmos_gate
    }
    rect metal1 [expr {$x - 130}] [expr {$contact - 80 * $sign}] \
        [expr {$x + 130}] [expr {$contact + 270 * $sign}]
    set y [expr {$contact + 90 * $sign}]
    cut via1 $x $y
    return [list $x $y $sign]
}

# ----------------------------------------------------------------------
# wiring
# ----------------------------------------------------------------------
# Gate to channel track: metal2 stub, via2 with a horizontal pad.
proc gate {name finger y} {
    lassign [gate_via $name $finger] x from sign
    rect metal2 [expr {$x - 100}] [expr {$from - 145 * $sign}] [expr {$x + 100}] $y
    rect metal2 [expr {$x - 145}] [expr {$y - 100}] [expr {$x + 145}] [expr {$y + 100}]
    cut via2 $x $y
    return $x
}

# Stripe to channel track: stacked via, metal4 riser, via3 with a horizontal pad.
proc riser {name index y} {
    lassign [stack $name $index] x from
    set sign [expr {[is_pmos $name] ? 1 : -1}]
    rect metal4 [expr {$x - 100}] [expr {$from + 145 * $sign}] [expr {$x + 100}] $y
    rect metal4 [expr {$x - 145}] [expr {$y - 100}] [expr {$x + 145}] [expr {$y + 100}]
    cut via3 $x $y
    return $x
}

# Channel track through every tap of one net.
proc net {name index args} {
    set y [track $index]
    set xs {}
    foreach tap $args {
        lappend xs [{*}[lindex $tap 0] {*}[lrange $tap 1 end] $y]
    }
    set low [expr {[tcl::mathfunc::min {*}$xs] - 145}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 145}]
    if {$high - $low < 720} {
        set grow [expr {(720 - ($high - $low)) / 2}]
        set low [expr {$low - $grow}]
        set high [expr {$high + $grow}]
    }
    if {[llength [lsort -unique $xs]] > 1} {
        rect metal3 $low [expr {$y - 100}] $high [expr {$y + 100}]
    }
}

# Stripes of one row joined on metal2, level nm into the devices from the
# stacked vias, so that it clears their pads.
proc jumper {level args} {
    global nmos_stack pmos_stack
    set xs {}
    foreach {name index} $args {
        set x [stripe $name $index]
        if {[is_pmos $name]} {
            set y [expr {$pmos_stack + $level}]
        } else {
            set y [expr {$nmos_stack - $level}]
        }
        rect metal1 [expr {$x - 130}] [expr {$y - 150}] [expr {$x + 130}] [expr {$y + 150}]
        cut via1 $x $y
        lappend xs $x
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 145}] [expr {$y - 100}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 145}] [expr {$y + 100}]
}

# A pmos stripe straight down to the nmos stripe below it.
proc drop {pmos pmos_index nmos nmos_index} {
    lassign [stack $pmos $pmos_index] x y1
    lassign [stack $nmos $nmos_index] x2 y2
    rect metal4 [expr {$x - 100}] [expr {$y1 + 145}] [expr {$x + 100}] [expr {$y2 - 145}]
}

# A pmos gate straight down to the nmos gate below it.
proc gate_link {pmos pmos_finger nmos nmos_finger} {
    lassign [gate_via $pmos $pmos_finger] x y1
    lassign [gate_via $nmos $nmos_finger] x2 y2
    rect metal2 [expr {$x - 100}] [expr {$y1 + 145}] [expr {$x + 100}] [expr {$y2 - 145}]
}

# Track onto a drop already drawn: via3 with a horizontal pad.
proc spine {name index y} {
    set x [stripe $name $index]
    rect metal4 [expr {$x - 145}] [expr {$y - 100}] [expr {$x + 145}] [expr {$y + 100}]
    cut via3 $x $y
    return $x
}

# Source stripes to their rail on metal1.
proc supply {args} {
    global pmos_bottom nmos_top vdd_bottom rail
    foreach {name index} $args {
        set x [stripe $name $index]
        if {[is_pmos $name]} {
            rect metal1 [expr {$x - 130}] [expr {$pmos_bottom + 70}] [expr {$x + 130}] $vdd_bottom
        } else {
            rect metal1 [expr {$x - 130}] $rail [expr {$x + 130}] [expr {$nmos_top - 70}]
        }
    }
}

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------
# start
# ----------------------------------------------------------------------
file mkdir build/layout
load ${cell}_parts -force
set group_x [column 0]

# ----------------------------------------------------------------------
# placement, left to right
# ----------------------------------------------------------------------
# modout = not mb
# M58 is drawn as two 1.25 um fingers (one in the schematic) to keep the nmos
# row 2 um tall, because LVS adds the widths of parallel devices.
place M57  pmos 2500 2 ^
place M58  nmos 1250 2 ^

# mb = nand(q2, modin)
group
place M53  pmos 2000 1 ^
place M54  pmos 2000 1 @M53
place M55  nmos 2000 1 ^
place M56  nmos 2000 1 @M55

# P latch, clocked stacks
group
place M1   pmos 500  1 ^
place M2   pmos 500  1 @M1
place M4   nmos 300  1 ^
place M3   nmos 300  1 @M4

# P latch, keeper stacks
group
place M5   pmos 150  1 ^
place M6   pmos 150  1 @M5
place M8   nmos 150  1 ^
place M7   nmos 150  1 @M8

# pl = not pn, sb = nand(pl, modin)
group
place M9   pmos 500  1 ^
place M12  pmos 500  1 @M9
place M11  pmos 500  1 @M12
place M10  nmos 300  1 ^
place M14  nmos 500  1 +M10
place M13  nmos 500  1 @M14

# s = not sb
group
place M15  pmos 600  1 ^
place M16  nmos 300  1 ^

# x1, pull-up stripes a1 vdd a1 vdd a1 b1 x1 b1 a1
group
place M17a pmos 2000 1 ^
place M18a pmos 2000 1 @M17a
place M18b pmos 2000 1 @M18a
place M17b pmos 2000 1 @M18b
place M19a pmos 2000 1 @M17b
place M20a pmos 2000 1 @M19a
place M20b pmos 2000 1 @M20a
place M19b pmos 2000 1 @M20b
place M22  nmos 1500 1 ^
place M23  nmos 1500 1 @M22
place M21  nmos 1000 1 ^4

# y1, pull-down stripes vss d1 y1 d1 vss
group
place M24  pmos 1500 2 ^
place M27  pmos 150  1 +M24
place M26a nmos 2000 1 ^
place M25a nmos 2000 1 @M26a
place M25b nmos 2000 1 @M25a
place M26b nmos 2000 1 @M25b

# q1, pull-down stripes vss e1 q1 e1 vss
group
place M28  pmos 2000 3 ^
place M30a nmos 2000 1 ^
place M29a nmos 2000 1 @M30a
place M29b nmos 2000 1 @M29a
place M30b nmos 2000 1 @M29b

# q1b and fo
group
place M49  pmos 2000 1 ^
place M51  pmos 2000 3 +M49
place M50  nmos 1000 1 ^
place M52  nmos 1500 2 +M50

# q1i = not q1, weak q1 = not q1i
group
place M33  pmos 1500 2 ^
place M31  pmos 150  1 +M33
place M34  nmos 1500 1 ^
place M32  nmos 150  1 ^3

# x2, pull-up stripes vdd a2 x2 a2 vdd
group
place M35a pmos 2000 1 ^
place M36a pmos 2000 1 @M35a
place M36b pmos 2000 1 @M36a
place M35b pmos 2000 1 @M36b
place M37  nmos 1000 1 ^

# y2, pull-down stripes vss d2 y2 d2 vss
group
place M38  pmos 2000 1 ^1
place M41  pmos 150  1 +M38
place M40a nmos 1500 1 ^
place M39a nmos 1500 1 @M40a
place M39b nmos 1500 1 @M39a
place M40b nmos 1500 1 @M39b

# q2, pull-down stripes vss e2 q2 under pull-up vdd q2 vdd
group
place M42  pmos 1500 2 ^1
place M44  nmos 2000 1 ^
place M43  nmos 2000 1 @M44

# q2n = not q2, weak q2 = not q2n
group
place M45  pmos 500  1 ^
place M47  pmos 150  1 +M45
place M46  nmos 300  1 ^
place M48  nmos 150  1 +M46

group
set right [expr {$group_x + 290}]

# ----------------------------------------------------------------------
# supplies
# ----------------------------------------------------------------------
supply M57 0  M57 2  M53 1  M1 0  M5 0  M9 1  M11 1  M15 0  M17a 1  M18b 1 \
       M24 0  M24 2  M27 1  M28 0  M28 2  M49 0  M51 0  M51 2  M33 0  M33 2 \
       M31 0  M35a 0  M35b 1  M38 0  M41 1  M42 0  M42 2  M45 0  M47 0
supply M58 0  M58 2  M56 1  M4 0  M8 0  M10 1  M14 0  M16 0  M23 1  M21 0 \
       M26a 0  M26b 1  M30a 0  M30b 1  M50 0  M52 0  M52 2  M34 0  M32 0 \
       M37 0  M40a 0  M40b 1  M44 0  M46 0  M48 0

# ptap under vss and up both sides, ntap under vdd
set guard_top [expr {$pmos_bottom - 310 - 240 - 70}]
foreach x [list 0 [expr {$right - 500}]] {
    rect metal1 [expr {$x + 120}] 0 [expr {$x + 380}] $guard_top
    rect psd    [expr {$x + 100}] 90 [expr {$x + 400}] $guard_top
    rect psc    [expr {$x + 170}] 160 [expr {$x + 330}] [expr {$guard_top - 70}]
}
set vss_tap  [expr {$rail / 2}]
set vdd_tap  [expr {$vdd_bottom + $rail / 2}]
rect metal1 0 0 $right $rail
rect psd    100 [expr {$vss_tap - 150}] [expr {$right - 100}] [expr {$vss_tap + 150}]
rect psc    170 [expr {$vss_tap - 80}] [expr {$right - 170}] [expr {$vss_tap + 80}]
rect metal1 0 $vdd_bottom $right [expr {$vdd_bottom + $rail}]
rect nsd    300 [expr {$vdd_tap - 150}] [expr {$right - 300}] [expr {$vdd_tap + 150}]
rect nsc    370 [expr {$vdd_tap - 80}] [expr {$right - 370}] [expr {$vdd_tap + 80}]
rect nwell  0 [expr {$pmos_bottom - 310}] $right $top

# ----------------------------------------------------------------------
# drops, links and jumpers
# ----------------------------------------------------------------------
drop      M57 1  M58 1
drop      M53 0  M55 0
drop      M2 1   M3 1
drop      M6 1   M7 1
drop      M9 0   M10 0
drop      M15 1  M16 1
drop      M49 1  M50 1
drop      M51 1  M52 1
drop      M33 1  M34 1
drop      M38 1  M39a 1
drop      M42 1  M43 1
drop      M31 1  M32 1
drop      M45 1  M46 1
drop      M47 1  M48 1
gate_link M1 0   M4 0
jumper    900    M17a 0  M18a 1  M17b 1  M19b 1
jumper    1320   M19a 1  M20b 1
jumper    900    M26a 1  M26b 0
jumper    900    M28 1  M28 3
jumper    900    M30a 1  M30b 0
jumper    900    M51 1  M51 3
jumper    900    M35a 1  M35b 0
jumper    900    M40a 1  M40b 0

# ----------------------------------------------------------------------
# channel tracks, 0 lowest
# ----------------------------------------------------------------------
# Where a pmos and an nmos gate of two nets share a column, the pmos gate's
# net takes the higher track. modout needs two tracks because of it: its
# pmos gate sits over mb in the clocked stacks and its nmos gate under mb
# in the keeper stacks.
net modout 0 {spine M57 1} {gate M7 0}
net modout 2 {spine M57 1} {gate M2 0}
net mb     1 {gate M57 0} {gate M57 1} {gate M58 0} {gate M58 1} {spine M53 0} {riser M54 1} \
              {gate M3 0} {gate M6 0}
net pn     3 {spine M2 1} {spine M6 1} {gate M9 0} {gate M10 0}
net pl     5 {gate M5 0} {gate M8 0} {spine M9 0} {gate M11 0} {gate M13 0}
net modin  4 {gate M54 0} {gate M56 0} {gate M12 0} {gate M14 0}
net sb     0 {riser M12 1} {riser M13 1} {gate M15 0} {gate M16 0}
net s      1 {spine M15 1} {gate M18a 0} {gate M18b 0} {gate M23 0}
net q2     6 {gate M53 0} {gate M55 0} {gate M17a 0} {gate M17b 0} {gate M22 0} \
              {gate M41 0} {spine M42 1} {gate M45 0} {gate M46 0} \
              {spine M47 1}
net fi     1 {gate M20a 0} {gate M20b 0} {gate M24 0} {gate M24 1} {gate M26a 0} \
              {gate M26b 0} {gate M29a 0} {gate M29b 0} {gate M36a 0} {gate M36b 0} \
              {gate M38 0} {gate M40a 0} {gate M40b 0} {gate M43 0}
net x1     0 {riser M22 0} {riser M21 1} {riser M20a 1} {gate M25a 0} {gate M25b 0}
net q1     4 {gate M19a 0} {gate M19b 0} {gate M21 0} {gate M27 0} {riser M28 1} \
              {riser M29a 1} {gate M49 0} {gate M50 0} {gate M33 0} {gate M33 1} \
              {gate M34 0} {spine M31 1}
net y1     3 {riser M24 1} {riser M27 0} {riser M25a 1} {gate M28 0} {gate M28 1} \
              {gate M28 2} {gate M30a 0} {gate M30b 0}
net q1b    0 {spine M49 1} {gate M51 0} {gate M51 1} {gate M51 2} {gate M52 0} {gate M52 1}
net q1i    3 {spine M33 1} {gate M31 0} {gate M32 0} {gate M35a 0} {gate M35b 0} {gate M37 0}
net x2     0 {riser M36a 1} {riser M37 1} {gate M39a 0} {gate M39b 0}
net y2     3 {spine M38 1} {riser M41 0} {gate M42 0} {gate M42 1} {gate M44 0}
net q2n    0 {spine M45 1} {gate M47 0} {gate M48 0}

# ----------------------------------------------------------------------
# flatten, ports, write
# ----------------------------------------------------------------------
flatten $cell
load $cell
pin vdd    metal1 300 [expr {$vdd_bottom + $rail - 60}]
pin vss    metal1 300 [expr {$rail - 60}]
pin fi     metal3 [expr {[gate_x M20a 0] + 255}] [track 1]
pin modin  metal3 [expr {[gate_x M54 0] + 255}] [track 4]
pin p      metal2 [gate_x M1 0] [track 3]
pin fo     metal4 [stripe M51 1] [track 3]
pin modout metal4 [stripe M57 1] [track 3]
gds write build/layout/$cell.gds
quit -noprompt
