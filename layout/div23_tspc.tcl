# ----------------------------------------------------------------------
# div23_tspc.tcl  TSPC 2/3 divider cell, placed and wired
# ----------------------------------------------------------------------
set cell div23_tspc

# ----------------------------------------------------------------------
# grid (nm)
# ----------------------------------------------------------------------
set pitch         510
set left          600
set rail          480
set nmos_top      2300
set pmos_tallest  2000
set track_count   6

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

proc track {index} {
    global tracks
    return [lindex $tracks $index]
}

# ----------------------------------------------------------------------
# devices
# ----------------------------------------------------------------------
proc place {name model width fingers first} {
    global device pitch pmos_bottom nmos_top
    set x [column $first]
    set center [expr {$x + $fingers * $pitch / 2}]
    # The generator's origin is 95 nm off the diffusion centre, towards
    # the one gate contact it draws.
    if {$model eq "pmos"} {
        set y [expr {$pmos_bottom + $width / 2 - 95}]
        set contacts {topc 0 botc 1}
    } else {
        set y [expr {$nmos_top - $width / 2 + 95}]
        set contacts {topc 1 botc 0}
    }
    set generated [magic::gencell_makecell sg13g2::sg13_lv_$model \
        w [expr {$width / 1000.0}] l 0.13 nf $fingers guard 0 doports 0 \
        {*}$contacts viasrc 0 viadrn 0 viagate 0]
    getcell $generated child 0 0 parent [um $center] [um $y]
    identify $name
    set device($name) [list $model $x $width]
}

proc stripe {name index} {
    global device pitch
    return [expr {[lindex $device($name) 1] + $index * $pitch}]
}

proc gate_x {name finger} {
    global device pitch
    return [expr {[lindex $device($name) 1] + $pitch / 2 + $finger * $pitch}]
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
proc stack {name index levels} {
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
    if {$levels > 2} {
        cut via3 $x $y
    }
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
    lassign [stack $name $index 3] x from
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

# Two stripes of one row joined on metal3 over the devices.
proc jumper {name index other other_index} {
    lassign [stack $name $index 2] x1 y
    lassign [stack $other $other_index 2] x2
    rect metal3 $x1 [expr {$y - 100}] $x2 [expr {$y + 100}]
}

# A pmos stripe straight down to the nmos stripe below it.
proc drop {pmos pmos_index nmos nmos_index} {
    lassign [stack $pmos $pmos_index 3] x y1
    lassign [stack $nmos $nmos_index 3] x2 y2
    rect metal4 [expr {$x - 100}] [expr {$y1 + 145}] [expr {$x + 100}] [expr {$y2 - 145}]
}

# A pmos gate straight down to the nmos gate below it.
proc gate_link {pmos pmos_finger nmos nmos_finger} {
    lassign [gate_via $pmos $pmos_finger] x y1
    lassign [gate_via $nmos $nmos_finger] x2 y2
    rect metal2 [expr {$x - 100}] [expr {$y1 + 145}] [expr {$x + 100}] [expr {$y2 - 145}]
}

# Source stripe to its rail on metal1.
proc supply {name index} {
    global pmos_bottom nmos_top vdd_bottom rail
    set x [stripe $name $index]
    if {[is_pmos $name]} {
        rect metal1 [expr {$x - 130}] [expr {$pmos_bottom + 70}] [expr {$x + 130}] $vdd_bottom
    } else {
        rect metal1 [expr {$x - 130}] $rail [expr {$x + 130}] [expr {$nmos_top - 70}]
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

# ----------------------------------------------------------------------
# placement (stripe columns)
# ----------------------------------------------------------------------
# sb = nand(p, modin), s = not sb
place M2  pmos 500  1 0
place M1  pmos 500  1 1
place M4  nmos 500  1 0
place M3  nmos 500  1 1
place M5  pmos 600  1 3
place M6  nmos 300  1 3

# first latch, x1
place M7  pmos 2000 1 5
place M8  pmos 2000 1 6
place M9  pmos 2000 1 7
place M10 pmos 2000 1 8
place M12 nmos 1000 1 5
place M13 nmos 1000 1 6
place M11 nmos 500  1 8

# y1 and q1
place M14 pmos 1000 1 10
place M17 pmos 1500 1 12
place M15 nmos 1000 1 10
place M16 nmos 1000 1 11
place M19 nmos 1000 1 12
place M18 nmos 1000 1 13

# q1b and output buffer
place M29 pmos 1000 1 15
place M30 nmos 500  1 15
place M31 pmos 1500 2 17
place M32 nmos 1500 1 17

# second latch, x2 y2 q2
place M20 pmos 1500 1 19
place M21 pmos 1500 1 20
place M22 nmos 500  1 19
place M23 pmos 1000 1 22
place M26 pmos 1000 1 23
place M24 nmos 1000 1 21
place M25 nmos 1000 1 22
place M28 nmos 600  1 24
place M27 nmos 600  1 25

# mb = nand(q2, modin), modout = not mb
place M33 pmos 1000 1 27
place M34 pmos 1000 1 28
place M35 nmos 1000 1 27
place M36 nmos 1000 1 28
place M37 pmos 1500 2 30
place M38 nmos 1500 1 30

set last_column 32
set right [expr {[column $last_column] + 600}]

# ----------------------------------------------------------------------
# supplies
# ----------------------------------------------------------------------
foreach {name index} {
    M2 0  M1 1  M5 0  M8 0  M14 0  M17 0  M29 0  M31 0  M31 2
    M23 1  M33 1  M37 0  M37 2
    M4 0  M6 0  M13 1  M11 0  M16 1  M30 0  M32 0  M22 0  M25 1
    M28 0  M36 1  M38 0
} {
    supply $name $index
}

rect metal1 0 0 $right $rail
rect psd    100 90 [expr {$right - 100}] 390
rect psc    170 160 [expr {$right - 170}] 320
rect metal1 0 $vdd_bottom $right [expr {$vdd_bottom + $rail}]
rect nsd    300 [expr {$vdd_bottom + 90}] [expr {$right - 300}] [expr {$vdd_bottom + 390}]
rect nsc    370 [expr {$vdd_bottom + 160}] [expr {$right - 370}] [expr {$vdd_bottom + 320}]
rect nwell  0 [expr {$pmos_bottom - 310}] $right $top

# ----------------------------------------------------------------------
# signal nets
# ----------------------------------------------------------------------
gate_link M1 0 M3 0
net sb     0 {riser M1 0} {riser M3 1} {gate M5 0} {gate M6 0}
net s      1 {riser M5 1} {riser M6 1} {gate M8 0} {gate M13 0}
jumper M7 0 M9 0
net x1     0 {riser M10 1} {riser M11 1} {riser M12 0} {gate M15 0}
net q1     1 {gate M9 0} {gate M11 0} {riser M17 1} {riser M18 1} {gate M29 0} {gate M30 0}
net fi     2 {gate M10 0} {gate M14 0} {gate M16 0} {gate M18 0} {gate M21 0} \
              {gate M23 0} {gate M25 0} {gate M27 0}
net y1     5 {riser M14 1} {riser M15 0} {gate M17 0} {gate M19 0}
net q1b    0 {riser M29 1} {riser M30 1} {gate M31 0} {gate M31 1} {gate M32 0} \
              {gate M20 0} {gate M22 0}
drop M31 1 M32 1
net x2     1 {riser M21 1} {riser M22 1} {gate M24 0}
net y2     0 {riser M23 0} {riser M24 0} {gate M26 0} {gate M28 0}
net q2     3 {gate M7 0} {gate M12 0} {riser M26 1} {riser M27 1} {gate M33 0} {gate M35 0}
net modin  4 {gate M2 0} {gate M4 0} {gate M34 0} {gate M36 0}
net mb     1 {riser M33 0} {riser M35 0} {riser M34 1} {gate M37 0} {gate M37 1} {gate M38 0}
drop M37 1 M38 1

# ----------------------------------------------------------------------
# flatten, ports, write
# ----------------------------------------------------------------------
flatten $cell
load $cell
pin vdd    metal1 300 [expr {$vdd_bottom + $rail - 60}]
pin vss    metal1 300 [expr {$rail - 60}]
pin fi     metal3 [expr {[gate_x M10 0] + 255}] [track 2]
pin modin  metal3 [expr {[gate_x M2 0] + 255}] [track 4]
pin p      metal2 [gate_x M1 0] [track 2]
pin fo     metal4 [stripe M31 1] [track 2]
pin modout metal4 [stripe M37 1] [track 2]
gds write build/layout/$cell.gds
quit -noprompt
