# ---------------------------------------------------------------------------
#  mudgm_core.tcl    Magic layout of the beta-multiplier core
# ---------------------------------------------------------------------------

set cell    mudgm_core
set gdsfile build/layout/mudgm_core.gds

cellname rename (UNNAMED) $cell
units microns
snap internal

# ---------------------------------------------------------------------------
#  Drawing helpers
# ---------------------------------------------------------------------------

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1   $x $y 0.15
    square m2   $x $y 0.21
    square via1 $x $y 0.10
}

proc via2 {x y} {
    square m2   $x $y 0.21
    square m3   $x $y 0.21
    square via2 $x $y 0.10
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc hbus {y x0 x1 {width 0.8}} {
    rect m2 $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc trunk {x y0 y1} {
    rect m3 [expr {$x - 0.25}] [expr {$y0 - 0.21}] [expr {$x + 0.25}] [expr {$y1 + 0.21}]
}

proc ptap {x0 x1 y} {
    rect psd $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect m1  $x0 [expr {$y - 0.20}] $x1 [expr {$y + 0.20}]
    rect psc [expr {$x0 + 0.2}] [expr {$y - 0.08}] [expr {$x1 - 0.2}] [expr {$y + 0.08}]
}

proc ntap {x0 x1 y} {
    rect nsd $x0 [expr {$y - 0.50}] $x1 [expr {$y + 0.50}]
    rect m1  $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect nsc [expr {$x0 + 0.2}] [expr {$y - 0.08}] [expr {$x1 - 0.2}] [expr {$y + 0.08}]
}

proc pin {name index layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------------------
#  Device helpers
# ---------------------------------------------------------------------------
# One PCell definition for each parameter set, placed by its origin, which
# is the centre of the device when gate contacts are on both sides.

proc unit {type args} {
    global units
    set key [list $type {*}$args]
    if {![info exists units($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$type scratch {*}$args
        set units($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $units($key)
}

proc place {name def x y {orient 0}} {
    box values 0 0 0 0
    if {$orient == 0} {
        getcell $def child 0 0 parent [grid $x] [grid $y]
    } else {
        getcell $def $orient child 0 0 parent [grid $x] [grid $y]
    }
    identify $name
    select clear
}

# MOS with its left diffusion edge at x0, returning its right edge
proc mos {name type w l nf x0 row} {
    global device rowy
    set pitch [expr {$l + 0.38}]
    set half  [expr {$nf * $pitch / 2.0 + 0.15}]
    set def   [unit $type w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0]
    set cx    [expr {$x0 + $half}]
    place $name $def $cx $rowy($row)
    set device($name) [list $cx $rowy($row) $w $l $nf $row]
    return [expr {$x0 + 2.0 * $half}]
}

proc contact_x {name i} {
    global device
    lassign $device($name) cx cy w l nf
    return [expr {$cx + ($i - $nf / 2.0) * ($l + 0.38)}]
}

# Source and drain contacts onto their row's buses, each list cycled
proc taps {name even odd} {
    global device bus
    lassign $device($name) cx cy w l nf row
    set counts {0 0}
    for {set i 0} {$i <= $nf} {incr i} {
        set nets [expr {$i % 2 ? $odd : $even}]
        set k    [lindex $counts [expr {$i % 2}]]
        set net  [lindex $nets [expr {$k % [llength $nets]}]]
        lset counts [expr {$i % 2}] [expr {$k + 1}]
        via1 [contact_x $name $i] [expr {$cy + $bus($row,$net)}]
    }
}

# Gate straps above and below the fingers of one or more devices in a row
proc strap {first last {margin 0.0}} {
    global device
    lassign $device($first) cx cy w
    set nf [lindex $device($last) 4]
    set x0 [expr {[contact_x $first 0] - $margin}]
    set x1 [expr {[contact_x $last $nf] + $margin}]
    set edge [expr {$w / 2.0}]
    rect m1 $x0 [expr {$cy + $edge + 0.14}] $x1 [expr {$cy + $edge + 0.44}]
    rect m1 $x0 [expr {$cy - $edge - 0.44}] $x1 [expr {$cy - $edge - 0.14}]
}

proc strap_y {name side} {
    global device
    lassign $device($name) cx cy w
    return [expr {$cy + $side * ($w / 2.0 + 0.29)}]
}

# Dummy gates strapped to the outer source strip
proc dummy {name} {
    global device
    lassign $device($name) cx cy w
    strap $name $name 0.13
    set x [contact_x $name 0]
    rect m1 [expr {$x - 0.13}] [expr {$cy + $w / 2.0 - 0.3}] [expr {$x + 0.13}] [expr {$cy + $w / 2.0 + 0.2}]
}

# A via array: the cut layer over the box, both metals 0.05 um beyond it
proc cuts {kind x0 y0 x1 y1} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3}} $kind]
    foreach metal $metals {
        rect $metal [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    }
    rect $kind $x0 $y0 $x1 $y1
}

# A column of Via1 cuts along strip i, between offsets from the row centre
proc column {name i y0 y1} {
    global device
    lassign $device($name) cx cy
    set x [contact_x $name $i]
    cuts via1 [expr {$x - 0.1}] [expr {$cy + $y0}] [expr {$x + 0.1}] [expr {$cy + $y1}]
}

# Strips of one device onto bands, the even and odd lists cycled
proc columns {name even odd} {
    global device band
    lassign $device($name) cx cy w l nf row
    set counts {0 0}
    for {set i 0} {$i <= $nf} {incr i} {
        set nets [expr {$i % 2 ? $odd : $even}]
        set k    [lindex $counts [expr {$i % 2}]]
        set net  [lindex $nets [expr {$k % [llength $nets]}]]
        lset counts [expr {$i % 2}] [expr {$k + 1}]
        lassign $band($row,$net) y0 y1
        column $name $i [expr {$y0 + 0.05}] [expr {$y1 - 0.05}]
    }
}

# A dummy device under one Metal1 plate, run down to the tie row at y
proc plate {name y} {
    global device
    lassign $device($name) cx cy w l nf
    set half [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
    rect m1 [expr {$cx - $half}] [expr {$y - 0.2}] [expr {$cx + $half}] [expr {$cy + $w / 2.0 + 0.44}]
}

# One end gate of a finger row tied over its pad to the outer strip
proc end_gate {name side} {
    global device
    lassign $device($name) cx cy w l nf
    set outer [contact_x $name [expr {$side < 0 ? 0 : $nf}]]
    set inner [expr {$outer - $side * ($l + 0.19)}]
    foreach edge {1 -1} {
        set y [expr {$cy + $edge * ($w / 2.0 + 0.29)}]
        rect m1 [expr {min($outer, $inner) - 0.13}] [expr {$y - 0.15}] \
            [expr {max($outer, $inner) + 0.13}] [expr {$y + 0.15}]
        rect m1 [expr {$outer - 0.13}] [expr {min($y, $cy + $edge * ($w / 2.0 - 0.3))}] \
            [expr {$outer + 0.13}] [expr {max($y, $cy + $edge * ($w / 2.0 - 0.3))}]
    }
}

# ---------------------------------------------------------------------------
#  Floor plan
# ---------------------------------------------------------------------------
# From the bottom: trim switches, the two rows of Rs, the K = 4 pair in two
# rows, the NMOS cascodes, then the PMOS cascodes and mirror in one n-well.
# Buses run on Metal2 along the rows, trunks on Metal3 between them.

set centre  38.1
set right   76.2
set left    0.3
set vssl    0.8
set vssr    [expr {$right - 0.8}]

set ties    {1.0 31.0 43.4 56.0 69.8}

array set rowy {
    SW 9.9
    L  21.0
    U  27.2
    NB 37.2
    NA 49.6
    N2 62.7
    P2 78.6
    P1 97.2
}

set well_bottom 70.7
set top         111.1

# Bands of the pair rows and the switches, offsets from the row centre
array set band {
    NB,g  {3.4 4.4}    NB,c  {1.5 2.9}    NB,v1 {-0.8 1.0}   NB,s {-4.4 -1.6}
    NA,g  {3.4 4.4}    NA,c  {1.5 2.9}    NA,v1 {-0.8 1.0}   NA,s {-4.4 -1.6}
    NB,v1x {-3.1 1.0}  NB,sx {-4.4 -3.6}
    NA,v1x {-3.1 1.0}  NA,sx {-4.4 -3.6}
    SW,a  {0.25 7.3}   SW,b  {-7.3 -0.25}
}

array set bus {
    N2,vn  3.0   N2,g   1.0   N2,vp -1.0   N2,c  -3.0
    P2,a   3.6   P2,b   1.2   P2,vn -1.2   P2,vp -3.6
    P1,vdd 6.0   P1,a   2.0   P1,b  -2.0
}

set trunkx(g)   28.1
set trunkx(c)   30.1
set trunkx(vn)  32.1
set trunkx(vp)  34.1
set trunkx(vcp) 36.1
set trunkx(a)   40.1
set trunkx(b)   42.1
set trunkx(vdd) 44.1

# ---------------------------------------------------------------------------
#  Substrate and well ties
# ---------------------------------------------------------------------------

foreach y $ties {
    ptap $left [expr {$right - $left}] $y
}

# The n-well runs 4 um beyond the diffusion ends of both PMOS rows, with a
# tie row under and over them.
rect nwell 16.2 $well_bottom 60.0 $top
set ntap_low  [expr {$well_bottom + 1.2}]
set ntap_high [expr {$top - 1.4}]
ntap 17.2 59.0 $ntap_low
ntap 17.2 59.0 $ntap_high

# ---------------------------------------------------------------------------
#  K = 4 pair, two rows of ten 20u/2u units between dummies
# ---------------------------------------------------------------------------
# MN1 takes columns 2 and 7 of the lower row and 1 and 8 of the upper row,
# so the four MN1 units and the sixteen MN2 units share a centroid in both
# directions. Every unit has its own diffusion.

set pitch 6.06
set first [expr {$centre - 6 * $pitch + 0.5}]
array set mn1 {NB {2 7} NA {1 8}}

foreach row {NB NA} tie {31.0 43.4} {
    for {set unit 0} {$unit < 12} {incr unit} {
        set x [expr {$first + $unit * $pitch}]
        set column [expr {$unit - 1}]
        if {$unit == 0 || $unit == 11} {
            set name D${row}$unit
            mos $name sg13_lv_nmos 10 2 2 $x $row
            plate $name $tie
        } elseif {$column in $mn1($row)} {
            set name MN1_${row}$column
            mos $name sg13_lv_nmos 10 2 2 $x $row
            columns $name v1x g
        } else {
            set name MN2_${row}$column
            mos $name sg13_lv_nmos 10 2 2 $x $row
            columns $name s c
        }
        set pair($row,$column) $name
    }
    strap $pair($row,0) $pair($row,9)

    set x0 [expr {$first + $pitch}]
    set x1 [expr {$first + 10 * $pitch + 5.06}]
    foreach net {g c} {
        lassign $band($row,$net) y0 y1
        rect m2 $x0 [expr {$rowy($row) + $y0}] $x1 [expr {$rowy($row) + $y1}]
    }

    # Over each MN1 unit the s band narrows so that the v1 band reaches
    # down and the MN1 source strips take more Via1 cuts.
    lassign $band($row,sx) y0 y1
    rect m2 $x0 [expr {$rowy($row) + $y0}] $x1 [expr {$rowy($row) + $y1}]
    set edges [list $x0]
    foreach column $mn1($row) {
        set cx [lindex $device($pair($row,$column)) 0]
        lappend edges [expr {$cx - 3.2}] [expr {$cx + 3.2}]
        lassign $band($row,v1x) y0 y1
        rect m2 [expr {$cx - 2.6}] [expr {$rowy($row) + $y0}] [expr {$cx + 2.6}] [expr {$rowy($row) + $y1}]
    }
    lappend edges $x1
    lassign $band($row,s) y0 y1
    foreach {e0 e1} $edges {
        rect m2 $e0 [expr {$rowy($row) + $y0}] $e1 [expr {$rowy($row) + $y1}]
    }
    lassign $mn1($row) low high
    lassign $device($pair($row,$low)) xl
    lassign $device($pair($row,$high)) xh
    lassign $band($row,v1) y0 y1
    rect m2 [expr {$xl - 2.53}] [expr {$rowy($row) + $y0}] [expr {$xh + 2.53}] [expr {$rowy($row) + $y1}]

    # The g band reaches over the upper gate strap
    set ys [strap_y $pair($row,0) 1]
    rect m2 $x0 [expr {$rowy($row) + 4.4}] $x1 [expr {$ys + 0.15}]
    cuts via1 [expr {$x0 + 0.3}] [expr {$ys - 0.1}] [expr {$x1 - 0.3}] [expr {$ys + 0.1}]
}

# ---------------------------------------------------------------------------
#  NMOS cascodes, MNC2 in two halves round MNC1
# ---------------------------------------------------------------------------

set x 24.75
set x [mos MNC2A sg13_lv_nmos 10 2 4 $x N2]
set x [mos MNC1  sg13_lv_nmos 10 2 2 [expr {$x + 1.0}] N2]
set x [mos MNC2B sg13_lv_nmos 10 2 4 [expr {$x + 1.0}] N2]

taps MNC2A c vp
taps MNC1  g vn
taps MNC2B c vp

strap MNC2A MNC2B

foreach net {vn g vp c} {
    hbus [expr {$rowy(N2) + $bus(N2,$net)}] 22.1 54.1
}

# ---------------------------------------------------------------------------
#  PMOS cascodes, MPC1 (A) and MPC2 (B) as ABBAABBAAB between dummies
# ---------------------------------------------------------------------------

set x 20.24
set order {DPC0 MPC1_0 MPC2_0 MPC2_1 MPC1_1 MPC1_2 MPC2_2 MPC2_3 MPC1_3 MPC1_4 MPC2_4 DPC1}
foreach name $order {
    set x [expr {[mos $name sg13_lv_pmos 11 0.5 2 $x P2] + 1.0}]
}

foreach name {DPC0 DPC1} {
    plate $name $ntap_low
}
foreach name {MPC1_0 MPC1_1 MPC1_2 MPC1_3 MPC1_4} {
    taps $name a vn
}
foreach name {MPC2_0 MPC2_1 MPC2_2 MPC2_3 MPC2_4} {
    taps $name b vp
}

strap MPC1_0 MPC2_4

foreach net {a b vn vp} {
    hbus [expr {$rowy(P2) + $bus(P2,$net)}] 22.1 54.1
}

# ---------------------------------------------------------------------------
#  PMOS mirror, MP1 (A) and MP2 (B) in one diffusion, drains ABBAABBA
# ---------------------------------------------------------------------------
# The end fingers are dummy gates on vdd, so that both devices see the same
# diffusion on each side.

mos MP sg13_lv_pmos 20.5 1.5 18 21.03 P1
taps MP {vdd a b b a a b b a vdd} vdd

set x0 [expr {[contact_x MP 1] + 0.19}]
set x1 [expr {[contact_x MP 17] - 0.19}]
foreach side {1 -1} {
    set y [strap_y MP $side]
    rect m1 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}
end_gate MP -1
end_gate MP 1

hbus [expr {$rowy(P1) + $bus(P1,vdd)}] 20.9 55.3 1.0
hbus [expr {$rowy(P1) + $bus(P1,a)}]   20.9 55.3
hbus [expr {$rowy(P1) + $bus(P1,b)}]   20.9 55.3

# ---------------------------------------------------------------------------
#  Rs, 56 rppd units in two rows of 28 with a dummy at each end
# ---------------------------------------------------------------------------
# Units are turned so that each row runs along x, 1.9 um apart, close
# enough for their pSD to merge. The string runs as a ring from s at the
# middle of the upper row, right along it, down at the right end, left
# along the lower row, up at the left end, and back to the middle, where
# its last unit ends beside s. The lower row holds the trim segments, each
# with its switch right under it.

set rpitch 1.9
set rdef   [unit rppd w 5 l 0.73 bar 0 guard 0 vias 0]
set rleft  [expr {$centre - 15 * $rpitch}]

proc slot_x {slot} {
    global rpitch rleft
    return [expr {$rleft + $rpitch * ($slot + 0.5)}]
}

proc joint_x {joint} {
    global rpitch rleft
    return [expr {$rleft + $rpitch * $joint}]
}

foreach row {L U} {
    for {set slot 0} {$slot < 30} {incr slot} {
        place RS$row$slot $rdef [slot_x $slot] $rowy($row) 90
    }
}

proc joint {row joint} {
    global rowy
    set x [joint_x $joint]
    rect m1 [expr {$x - 0.385}] [expr {$rowy($row) - 2.48}] [expr {$x + 0.385}] [expr {$rowy($row) + 2.48}]
}

# A tap joint on a 1.4 um pad with a Via1 array, over both bodies
proc tap {row joint} {
    global rowy
    set x [joint_x $joint]
    set y $rowy($row)
    rect m1 [expr {$x - 0.7}] [expr {$y - 2.48}] [expr {$x + 0.7}] [expr {$y + 2.48}]
    cuts via1 [expr {$x - 0.65}] [expr {$y - 2.43}] [expr {$x + 0.65}] [expr {$y + 2.43}]
}

# An end of the string on a pad over its own unit, side -1 for the left
# terminal, returning the pad's edges
proc end_pad {row slot side} {
    global rowy
    set x [slot_x $slot]
    set y $rowy($row)
    if {$side < 0} {
        set x0 [expr {$x - 0.795}]
        set x1 [expr {$x + 0.33}]
    } else {
        set x0 [expr {$x - 0.33}]
        set x1 [expr {$x + 0.795}]
    }
    rect m1 $x0 [expr {$y - 2.48}] $x1 [expr {$y + 2.48}]
    cuts via1 [expr {$x0 + 0.05}] [expr {$y - 2.43}] [expr {$x1 - 0.05}] [expr {$y + 2.43}]
    return [list $x0 $x1]
}

set taps_a {r8l fold r4l 11 r2l 19 r1l 26}
set taps_b {r8h 9 r4h 15 r2h 21 r1h 27}
set tapped [dict values [dict merge $taps_a $taps_b]]

for {set j 2} {$j <= 28} {incr j} {
    if {$j in $tapped} {
        tap L $j
    } else {
        joint L $j
    }
    if {$j != 15} {
        joint U $j
    }
}

# Folds at both ends, Metal1 and Metal2 in parallel
foreach {slot side} {1 -1 28 1} {
    lassign [end_pad L $slot $side] x0 x1
    end_pad U $slot $side
    rect m1 $x0 $rowy(L) $x1 $rowy(U)
    cuts via1 [expr {$x0 + 0.05}] $rowy(L) [expr {$x1 - 0.05}] $rowy(U)
    set fold($side) [list $x0 $x1]
}

# Dummies shorted over their bodies and tied to vss
foreach row {L U} {
    rect m1 [expr {$vssl - 0.25}] [expr {$rowy($row) - 2.48}] [expr {[slot_x 0] + 0.795}] [expr {$rowy($row) + 2.48}]
    rect m1 [expr {[slot_x 29] - 0.795}] [expr {$rowy($row) - 2.48}] [expr {$vssr + 0.25}] [expr {$rowy($row) + 2.48}]
}

# Magic's GDS output leaves out EXTBlock (111/0), and the kit's deck does
# not report its absence, so one rectangle is drawn through the cell's mask
# hints over both rows' poly grown by 0.18 um.
property MASKHINTS_EXTBLOCK [join [list [grid [expr {[slot_x 0] - 0.975}]] [grid [expr {$rowy(L) - 2.68}]] \
    [grid [expr {[slot_x 29] + 0.975}]] [grid [expr {$rowy(U) + 2.68}]]]]

# ---------------------------------------------------------------------------
#  Trim switches under the lower row
# ---------------------------------------------------------------------------
# Each switch sits under its segment's left tap (odd strips, upper band)
# and just left of its right tap (even strips, lower band), so both taps
# come down on Metal2 without a crossing. The right tap also runs on a
# Metal3 plate over the switch, with Via2 arrays at both ends.

set segments {SW3 r8l r8h SW2 r4l r4h SW1 r2l r2h SW0 r1l r1h}

foreach {name net_a net_b} $segments {
    set jb [dict get $taps_b $net_b]
    set xb [joint_x $jb]
    set ja [dict get $taps_a $net_a]
    if {$ja eq "fold"} {
        lassign $fold(-1) x0 x1
        set xa0 $x0
        set xa1 $x1
    } else {
        set xa0 [expr {[joint_x $ja] - 0.8}]
        set xa1 [expr {[joint_x $ja] + 0.8}]
    }

    set x0 [expr {$xb - 8.95}]
    mos $name sg13_lv_nmos 15 0.13 16 $x0 SW
    columns $name b a
    strap $name $name

    set ys $rowy(SW)
    set yl [expr {$rowy(L) + 2.48}]
    lassign $band(SW,a) a0 a1
    lassign $band(SW,b) b0 b1
    rect m2 [expr {min($x0 + 0.51, $xa0)}] [expr {$ys + $a0}] [expr {$x0 + 7.95}] [expr {$ys + $a1}]
    rect m2 $x0 [expr {$ys + $b0}] [expr {$xb + 0.9}] [expr {$ys + $b1}]
    rect m2 $xa0 [expr {$ys + $a0}] $xa1 $yl
    rect m2 [expr {$xb - 0.7}] [expr {$ys + $b0}] [expr {$xb + 0.9}] $yl

    set yp [expr {$rowy(L) - 2.6}]
    rect m3 [expr {$x0 + 0.5}] [expr {$ys + $b0}] [expr {$xb + 0.9}] $yp
    rect m3 [expr {$xb - 0.7}] $yp [expr {$xb + 0.9}] $yl
    cuts via2 [expr {$xb - 0.65}] [expr {$rowy(L) - 2.43}] [expr {$xb + 0.65}] [expr {$rowy(L) + 2.43}]
    cuts via2 [expr {$x0 + 0.55}] [expr {$ys + $b0 + 0.05}] [expr {$xb + 0.65}] [expr {$ys + $b1 - 0.05}]
}

# ---------------------------------------------------------------------------
#  Ends of Rs, s and the MN1 sources
# ---------------------------------------------------------------------------
# s comes up on Metal2 to the lower row's s band and on a Metal3 trunk to
# the upper one, both at the centre. The last unit's end (v1) runs on its
# own Metal3 trunk to both MN1 source bands and meets the vss ties at one
# point, so MN1's sources and the bottom of Rs share that point.

lassign [end_pad U 15 -1] x0 x1
set yu [expr {$rowy(U) + 2.48}]
lassign $band(NB,s) s0 s1
rect m2 $x0 [expr {$rowy(U) - 2.48}] $x1 [expr {$yu + 0.5}]
rect m2 37.2 [expr {$yu + 0.3}] 40.8 [expr {$rowy(NB) + $s1}]
rect m3 37.2 [expr {$rowy(NB) + $s0}] 39.6 [expr {$rowy(NA) + $s1}]
cuts via2 37.25 [expr {$rowy(NB) + $s0 + 0.05}] 39.55 [expr {$rowy(NB) + $s1 - 0.05}]
cuts via2 37.25 [expr {$rowy(NA) + $s0 + 0.05}] 39.55 [expr {$rowy(NA) + $s1 - 0.05}]

lassign [end_pad U 14 1] x0 x1
set yb [expr {$rowy(L) + 2.48 + 0.25}]
rect m1 $x0 $yb $x1 [expr {$rowy(U) - 2.48}]
cuts via1 [expr {$x0 + 0.05}] [expr {$yb + 0.05}] [expr {$x1 - 0.05}] [expr {$rowy(U) - 2.43}]
rect m2 30.7 $yb $x1 $yu
cuts via2 30.75 [expr {$yb + 0.05}] [expr {$x1 - 0.05}] [expr {$yu - 0.05}]
lassign $band(NA,v1) v0 v1
rect m3 30.7 $yb $x1 [expr {$yu + 0.8}]
rect m3 30.7 [expr {$rowy(U) + 0.5}] 36.9 [expr {$rowy(NA) + $v1}]
# Each v1 band is doubled on Metal3 with Via2 along its length, broken
# where the s trunk (lower row) or the g and c trunks (upper row) cross it.
array set crossing {
    NB {37.2 39.6}
    NA {27.85 28.35 29.85 30.35}
}
foreach row {NB NA} {
    lassign $mn1($row) low high
    set xl [expr {[lindex $device($pair($row,$low)) 0] - 2.53}]
    set xh [expr {[lindex $device($pair($row,$high)) 0] + 2.53}]
    set edges [list $xl]
    foreach {c0 c1} $crossing($row) {
        lappend edges [expr {$c0 - 0.3}] [expr {$c1 + 0.3}]
    }
    lappend edges $xh
    foreach {x0 x1} $edges {
        set y0 [expr {$rowy($row) + $v0}]
        set y1 [expr {$rowy($row) + $v1}]
        rect m3 $x0 $y0 $x1 $y1
        cuts via2 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    }
}

set star [lindex $ties 1]
cuts via2 34.6 [expr {$star - 0.15}] 36.8 [expr {$star + 0.15}]
cuts via1 34.6 [expr {$star - 0.15}] 36.8 [expr {$star + 0.15}]

# ---------------------------------------------------------------------------
#  vss trunks at both sides
# ---------------------------------------------------------------------------

foreach x [list $vssl $vssr] {
    trunk $x [lindex $ties 0] [lindex $ties end]
    foreach y $ties {
        stack $x $y
    }
    stack $x $rowy(L)
    stack $x $rowy(U)
}

# ---------------------------------------------------------------------------
#  Core nets between rows
# ---------------------------------------------------------------------------

# g from both pair rows up to the MNC1 source
set x $trunkx(g)
trunk $x [expr {$rowy(NB) + 3.9}] [expr {$rowy(N2) + $bus(N2,g)}]
via2  $x [expr {$rowy(NB) + 3.9}]
via2  $x [expr {$rowy(NA) + 3.9}]
via2  $x [expr {$rowy(N2) + $bus(N2,g)}]

# c from both pair rows up to the MNC2 source
set x $trunkx(c)
trunk $x [expr {$rowy(NB) + 2.2}] [expr {$rowy(N2) + $bus(N2,c)}]
via2  $x [expr {$rowy(NB) + 2.2}]
via2  $x [expr {$rowy(NA) + 2.2}]
via2  $x [expr {$rowy(N2) + $bus(N2,c)}]

# vn from the MNC1 drain and NMOS cascode gates to the MPC1 drain
set x $trunkx(vn)
trunk $x [expr {$rowy(N2) + $bus(N2,vn)}] $top
via2  $x [expr {$rowy(N2) + $bus(N2,vn)}]
stack $x [strap_y MNC1 1]
via2  $x [expr {$rowy(P2) + $bus(P2,vn)}]

# vp from the MNC2 drain to the MPC2 drain and MP gates
set x $trunkx(vp)
trunk $x [expr {$rowy(N2) + $bus(N2,vp)}] $top
via2  $x [expr {$rowy(N2) + $bus(N2,vp)}]
via2  $x [expr {$rowy(P2) + $bus(P2,vp)}]
stack $x [strap_y MP -1]

# vcp from the PMOS cascode gates
set x $trunkx(vcp)
trunk $x [strap_y MPC1_2 -1] $top
stack $x [strap_y MPC1_2 -1]

# a and b from the MP drains down to the cascode sources
foreach net {a b} {
    set x $trunkx($net)
    trunk $x [expr {$rowy(P2) + $bus(P2,$net)}] [expr {$rowy(P1) + $bus(P1,$net)}]
    via2  $x [expr {$rowy(P2) + $bus(P2,$net)}]
    via2  $x [expr {$rowy(P1) + $bus(P1,$net)}]
}

# vdd from the MP sources to both well ties
set x $trunkx(vdd)
trunk $x $ntap_low $ntap_high
stack $x $ntap_low
via2  $x [expr {$rowy(P1) + $bus(P1,vdd)}]
stack $x $ntap_high

# ---------------------------------------------------------------------------
#  Power-down parks
# ---------------------------------------------------------------------------
# The NMOS parks sit left of the cascode row and MPDVP in the n-well's left
# margin, each centred on the bus of the net it pulls, so its drain strip
# takes one Via1 under the bus run out to it. Minimum length throughout.
# The loop holds itself on until a park takes about a fifth of the 27.5 uA
# the core carries at ss, 1.08 V and 110 C, so each park is sized for ten
# times that or more.

set rowy(PG) [expr {$rowy(N2) + $bus(N2,g)}]
set rowy(PN) [expr {$rowy(N2) + $bus(N2,vn)}]
set rowy(PP) [expr {$rowy(P2) + $bus(P2,vp)}]

mos MPDG  sg13_lv_nmos 2 0.13 1 20.1 PG    ;# over 10x with g at 0.22 V
mos MPDVN sg13_lv_nmos 2 0.13 1 18.1 PN    ;# over 14x with vn at 0.57 V
mos MPDVP sg13_lv_pmos 4 0.13 1 17.6 PP    ;# over 12x with vp at 0.67 V

# Gate straps, drains onto the buses
foreach name {MPDG MPDVN MPDVP} {
    strap $name $name
    lassign $device($name) cx cy
    set x [contact_x $name 0]
    via1 $x $cy
    hbus $cy [expr {$x - 0.21}] 22.1
}

# Sources to the tie rows
# Each source strip is widened to the right past the gate straps, so that
# its run to the tie row clears them.
foreach {name y} [list MPDG [lindex $ties end] MPDVN [lindex $ties end] MPDVP $ntap_low] {
    lassign $device($name) cx cy w
    set x [contact_x $name 1]
    rect m1 [expr {$x - 0.13}] [expr {$cy - $w / 2.0 + 0.07}] [expr {$x + 0.65}] [expr {$cy + $w / 2.0 - 0.07}]
    rect m1 [expr {$x + 0.25}] [expr {min($cy, $y)}] [expr {$x + 0.65}] [expr {max($cy, $y)}]
}

# Gates out to the left edge, sleep from the lower pads, awake from the upper
set sleep_y [strap_y MPDG -1]
lassign $device(MPDG) x
rect m1 $left [expr {$sleep_y - 0.15}] [expr {$x + 0.13}] [expr {$sleep_y + 0.15}]
lassign $device(MPDVN) x
rect m1 [expr {$x - 0.13}] [expr {$sleep_y - 0.15}] [expr {$x + 0.13}] [expr {[strap_y MPDVN -1] + 0.15}]

set awake_y [strap_y MPDVP 1]
lassign $device(MPDVP) x
rect m1 $left [expr {$awake_y - 0.15}] [expr {$x + 0.13}] [expr {$awake_y + 0.15}]

# ---------------------------------------------------------------------------
#  Ports
# ---------------------------------------------------------------------------

pin vdd   1 m1 17.2 [expr {$ntap_high - 0.25}] 59.0 [expr {$ntap_high + 0.25}]
pin vss   2 m1 $left 0.8 [expr {$right - $left}] 1.2

set index 3
foreach name {SW0 SW1 SW2 SW3} {
    lassign $device($name) x
    set y [strap_y $name -1]
    via1 $x $y
    pin trim[expr {$index - 3}] $index m2 [expr {$x - 0.3}] 0.0 [expr {$x + 0.3}] $y
    incr index
}

pin vcp   7 m3 [expr {$trunkx(vcp) - 0.25}] [expr {$top - 1.0}] [expr {$trunkx(vcp) + 0.25}] $top
pin vp    8 m3 [expr {$trunkx(vp) - 0.25}]  [expr {$top - 1.0}] [expr {$trunkx(vp) + 0.25}]  $top
pin vn    9 m3 [expr {$trunkx(vn) - 0.25}]  [expr {$top - 1.0}] [expr {$trunkx(vn) + 0.25}]  $top
pin awake 10 m1 $left [expr {$awake_y - 0.15}] [expr {$left + 1.0}] [expr {$awake_y + 0.15}]
pin sleep 11 m1 $left [expr {$sleep_y - 0.15}] [expr {$left + 1.0}] [expr {$sleep_y + 0.15}]

# ---------------------------------------------------------------------------
#  Output
# ---------------------------------------------------------------------------

select top cell
gds write $gdsfile
quit -noprompt
