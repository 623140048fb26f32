# ---------------------------------------------------------------------------
#  mudgm_casbias.tcl    Magic layout of the cascode bias
# ---------------------------------------------------------------------------

set cell    mudgm_casbias
set gdsfile build/layout/mudgm_casbias.gds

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

proc via {cut below above x y} {
    rect $below [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $above [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut   [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

proc pin {name layer x0 y0 x1 y1 index} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Places a PCell with the centre of its left ring side at x and of its
# bottom ring side at y. Returns the origin and the half size.
proc device {name type x parameters {y 0}} {
    box values $x $y $x $y
    magic::gencell sg13g2::$type $name {*}$parameters
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] \
        x0 y0 x1 y1
    return [list [expr {$x - $x0}] [expr {$y - $y0}] $x1 $y1]
}

# ---------------------------------------------------------------------------
#  Devices
# ---------------------------------------------------------------------------

set gap 3.0

# Resistor segments, side by side in their own n-well guard ring
set order {
    RP   rppd         {w 0.5 l 19.5 nx 3 guard 1 n_guard 1 bar 0}
    MPB  sg13_lv_pmos {w 9.165 l 0.5 nf 3 guard 1 conn_gates 1 viasrc 60 viadrn 60}
    MNBC sg13_lv_nmos {w 5 l 2 nf 1 guard 1}
    MNB  sg13_lv_nmos {w 10 l 2 nf 2 guard 1 conn_gates 1 viasrc 60 viadrn 60}
}

set x 0.0
foreach {name type parameters} $order {
    lassign [device $name $type $x $parameters] ox oy hx hy
    set dev($name) [dict create ox $ox oy $oy hx $hx hy $hy \
        left $x right [expr {$x + 2 * $hx}] top [expr {2 * $hy}] \
        nf [expr {[dict exists $parameters nf] ? [dict get $parameters nf] : 1}] \
        l [dict get $parameters l] ytop [expr {2 * $hy + 0.8}]]
    set x [expr {$x + 2 * $hx + $gap}]
}

proc get {name key} {
    global dev
    return [dict get $dev($name) $key]
}

# ---------------------------------------------------------------------------
#  Tracks under the row
# ---------------------------------------------------------------------------
# Tracks run on Metal2 and every drop to them on Metal3, so that a drop can
# cross the gate bars at the bottom of each transistor.

array set track {xp -1.2 y -1.2 vcp -2.0 vss -2.8 vdd -3.6}
array set reach {}

proc touch {net x} {
    global reach
    if {![info exists reach($net)]} {
        set reach($net) [list $x $x]
    }
    lassign $reach($net) low high
    set reach($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# Metal3 from a Metal2 shape at x, y down to the net's track
proc drop {net x y} {
    global track
    set ty $track($net)
    via via2 m2 m3 $x $y
    rect m3 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via2 m2 m3 $x $ty
    touch $net $x
}

# Source and drain strips of a MOS, drains on even strips
proc strips {name drain source} {
    set pitch [expr {[get $name l] + 0.38}]
    set nf    [get $name nf]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {[get $name ox] + ($i - $nf / 2.0) * $pitch}]
        set net [expr {$i % 2 ? $source : $drain}]
        drop $net $x [get $name oy]
    }
}

# Guard ring tapped on its left side
proc ringtap {name net} {
    set x [get $name left]
    rect m1 [expr {$x - 0.8}] 0.5 [expr {$x + 0.08}] 0.9
    via via1 m1 m2 [expr {$x - 0.65}] 0.7
    rect m2 [expr {$x - 0.8}] 0.55 [expr {$x - 0.5}] 1.65
    drop $net [expr {$x - 0.65}] 1.5
}

# Gate bar raised on Metal2 above the top ring, from the first gate's pad.
# The stub is no wider than that pad, to avoid a notch in the bar.
proc gate {name} {
    set l    [get $name l]
    set x    [gatex $name]
    set half [expr {min(0.15, ($l - 0.22) / 2.0)}]
    rect m2 [expr {$x - $half}] [expr {[get $name top] - 0.45}] \
        [expr {$x + $half}] [expr {[get $name ytop] + 0.15}]
}

proc gatex {name} {
    set pitch [expr {[get $name l] + 0.38}]
    return [expr {[get $name ox] + (0.5 - [get $name nf] / 2.0) * $pitch}]
}

# Gate taken across the top into a gap, then down to the track
proc jumper {name net xjump} {
    gate $name
    set x  [gatex $name]
    set yt [get $name ytop]
    rect m2 [expr {min($x, $xjump) - 0.15}] [expr {$yt - 0.15}] \
        [expr {max($x, $xjump) + 0.15}] [expr {$yt + 0.15}]
    drop $net $xjump $yt
}

# ---------------------------------------------------------------------------
#  Resistor string
# ---------------------------------------------------------------------------

set ox   [get RP ox]
set oy   [get RP oy]
set pad  10.03

# Bottom ends of the first two segments, top ends of the last two
rect m2 [expr {$ox - 1.16}] [expr {$oy - $pad - 0.145}] [expr {$ox + 0.18}] [expr {$oy - $pad + 0.225}]
rect m2 [expr {$ox - 0.18}] [expr {$oy + $pad - 0.225}] [expr {$ox + 1.16}] [expr {$oy + $pad + 0.145}]

# First segment's top into the ring (vdd)
rect m1 [expr {$ox - 1.21}] [expr {$oy + $pad - 0.18}] [expr {$ox - 0.75}] [expr {[get RP top] + 0.08}]
rect m2 [expr {$ox - 1.16}] [expr {$oy + $pad - 0.225}] [expr {$ox - 0.80}] [expr {$oy + $pad + 0.6}]

# Magic's GDS output leaves out the resistor's EXTBlock (111/0), so it is
# drawn through the cell's mask hints over the poly grown by 0.18 um.
property MASKHINTS_EXTBLOCK [join [list [grid [expr {$ox - 1.41}]] [grid [expr {$oy - 10.36}]] \
    [grid [expr {$ox + 1.41}]] [grid [expr {$oy + 10.36}]]]]

# Last segment's bottom down to xp
rect m2 [expr {$ox + 0.80}] [expr {$oy - $pad - 0.6}] [expr {$ox + 1.16}] [expr {$oy - $pad + 0.225}]
drop xp [expr {$ox + 0.98}] [expr {$oy - $pad + 0.04}]

# ---------------------------------------------------------------------------
#  Transistors
# ---------------------------------------------------------------------------

strips MPB  vcp xp
strips MNBC vcp y
strips MNB  y   vss

foreach {name net} {RP vdd MPB vdd MNBC vss MNB vss} {
    ringtap $name $net
}

jumper MPB  vcp [expr {[get MPB right] + 1.0}]
jumper MNB  y   [expr {[get MNBC right] + 1.0}]
gate MNBC

# ---------------------------------------------------------------------------
#  Power-down park
# ---------------------------------------------------------------------------
# MPDVCP holds vcp at vdd in power-down, so that every PMOS cascode is off.
# It sits above MPB with its ring on the MPB ring, so it needs no track.

set left   [get MPB left]
set bottom [expr {[get MPB top] + 1.0}]
lassign [device MPDVCP sg13_lv_pmos $left \
    {w 0.5 l 0.13 nf 1 guard 1 viasrc 0 viadrn 0} $bottom] park_x park_y

# One n-well with MPB, and the left ring sides joined on Metal1
rect nwell [expr {$left - 0.46}] [get MPB top] [expr {$left + 1.99}] $bottom
rect m1 [expr {$left - 0.08}] [get MPB top] [expr {$left + 0.08}] $bottom

# Source on the ring, drain over to the vcp jumper of MPB. Between the gate
# pads there is room for a Via1 with Metal2 only 0.2 um wide.
rect m1 [expr {$left - 0.08}] [expr {$park_y - 0.18}] [expr {$park_x - 0.125}] \
    [expr {$park_y + 0.18}]
set xjump [expr {[get MPB right] + 1.0}]
rect via1 [expr {$park_x + 0.155}] [expr {$park_y - 0.1}] [expr {$park_x + 0.355}] \
    [expr {$park_y + 0.1}]
rect m2 [expr {$park_x + 0.105}] [expr {$park_y - 0.1}] [expr {$xjump + 0.15}] \
    [expr {$park_y + 0.1}]
via via2 m2 m3 $xjump $park_y
rect m3 [expr {$xjump - 0.15}] [get MPB ytop] [expr {$xjump + 0.15}] \
    [expr {$park_y + 0.15}]

# Lower gate pad widened to the left to its minimum area, since the MPB
# gate bar lies just below it
rect m2 [expr {$park_x - 0.6}] [expr {$park_y - 0.615}] [expr {$park_x + 0.1}] \
    [expr {$park_y - 0.325}]

# Gate on Metal2 up to the top edge, as wide as its pad
select top cell
set edge [lindex [box values] 3]
select clear
rect m2 [expr {$park_x - 0.1}] [expr {$park_y + 0.325}] [expr {$park_x + 0.1}] $edge

foreach net [array names reach] {
    lassign $reach($net) low high
    rect m2 [expr {$low - 0.25}] [expr {$track($net) - 0.15}] \
        [expr {$high + 0.25}] [expr {$track($net) + 0.15}]
}

# ---------------------------------------------------------------------------
#  Ports
# ---------------------------------------------------------------------------

proc trackpin {net index} {
    global reach track
    lassign $reach($net) low high
    pin $net m2 $low [expr {$track($net) - 0.15}] $high [expr {$track($net) + 0.15}] $index
}

proc gatepin {net name index} {
    set x [gatex $name]
    set y [get $name ytop]
    pin $net m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] $index
}

trackpin vdd 1
trackpin vss 2
gatepin  vn  MNBC 3
trackpin vcp 4
pin awake m2 [expr {$park_x - 0.1}] [expr {$edge - 0.6}] [expr {$park_x + 0.1}] $edge 5

# ---------------------------------------------------------------------------
#  Output
# ---------------------------------------------------------------------------

select top cell
puts "size [box values]"
file mkdir [file dirname $gdsfile]
gds write $gdsfile
quit -noprompt
