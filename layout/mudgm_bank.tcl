# ---------------------------------------------------------------------------
#  mudgm_bank.tcl    Magic layout of the output bank
# ---------------------------------------------------------------------------

set cell    mudgm_bank
set gdsfile build/layout/mudgm_bank.gds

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
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x0 x1 width} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y0 y1 width} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# One cut from metal n to metal n + 1 with pads at their minimum area. A
# Metal1 pad stays 0.3 um wide, so that it fits a gate strap.
proc via {n x y} {
    square m$n               $x $y [expr {$n == 1 ? 0.15 : 0.21}]
    square m[expr {$n + 1}]  $x $y 0.21
    square via$n             $x $y 0.10
}

# Cuts from metal n up to metal m at one point
proc stack {x y n m} {
    for {set i $n} {$i < $m} {incr i} {
        via $i $x $y
    }
}

# A via array: the cut layer over the box, both metals 0.05 um beyond it
proc cuts {n x0 y0 x1 y1} {
    foreach metal [list m$n m[expr {$n + 1}]] {
        rect $metal [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    }
    rect via$n $x0 $y0 $x1 $y1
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
# is the centre of a MOS with gate contacts on both sides.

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

# A MOS finger row, its geometry kept under its name
proc mos {name type w l nf x y} {
    global device
    place $name [unit $type w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0] $x $y
    set device($name) [list $x $y $w $l $nf]
}

proc strip_x {name i} {
    global device
    lassign $device($name) x y w l nf
    return [expr {$x + ($i - $nf / 2.0) * ($l + 0.38)}]
}

proc gate_x {name j} {
    global device
    lassign $device($name) x y w l
    return [expr {[strip_x $name $j] + ($l + 0.38) / 2.0}]
}

proc pad_y {name side} {
    global device
    lassign $device($name) x y w
    return [expr {$y + $side * ($w / 2.0 + 0.29)}]
}

# Gate strap over the pads of gates first to last on one side
proc strap {name first last side} {
    global device
    lassign $device($name) x y w l
    set half [expr {$l / 2.0 - 0.02}]
    hwire m1 [pad_y $name $side] [expr {[gate_x $name $first] - $half}] \
        [expr {[gate_x $name $last] + $half}] 0.3
}

# Via1 columns on the strips listed, over a band given as offsets
proc columns {name strips band} {
    global device
    lassign $device($name) x y
    lassign $band y0 y1
    foreach i $strips {
        set sx [strip_x $name $i]
        cuts 1 [expr {$sx - 0.1}] [expr {$y + $y0 + 0.05}] [expr {$sx + 0.1}] [expr {$y + $y1 - 0.05}]
    }
}

# Metal2 band over strips first to last
proc band {name first last offsets} {
    global device
    lassign $device($name) x y
    lassign $offsets y0 y1
    rect m2 [expr {[strip_x $name $first] - 0.25}] [expr {$y + $y0}] \
        [expr {[strip_x $name $last] + 0.25}] [expr {$y + $y1}]
}

# An end gate tied over both its pads to the outer strip beside it
proc end_gate {name j outer} {
    global device
    lassign $device($name) x y w l
    set sx [strip_x $name $outer]
    foreach side {1 -1} {
        set py [pad_y $name $side]
        hwire m1 $py [expr {min($sx, [gate_x $name $j]) - 0.13}] \
            [expr {max($sx, [gate_x $name $j]) + 0.13}] 0.3
        vwire m1 $sx [expr {$y + $side * ($w / 2.0 - 0.3)}] $py 0.26
    }
}

# Strip numbers from first to last in steps
proc range {first last {step 2}} {
    set list {}
    for {set i $first} {$i <= $last} {incr i $step} {
        lappend list $i
    }
    return $list
}

# A terminal strip of a small park carried out by a Metal1 tab
proc tab {x y side} {
    hwire m1 $y $x [expr {$x + $side * 0.6}] 0.16
    return [expr {$x + $side * 0.6}]
}

# ---------------------------------------------------------------------------
#  Floor plan
# ---------------------------------------------------------------------------
# From the bottom: inputs, the sink mirror row, the vss rail over its tie
# row, the sink cascodes, a channel with the shift resistor, NMOS parks and
# the park gate buses, then one n-well with the source mirror in the middle,
# its cascodes beside it and the vdd rail above. The three MIMs lie over the
# rows on a Metal5 plate with TopMetal2 strips above. Inputs come up on
# Metal4, and outputs go up on Metal4 to Metal3 pins.

set left       0.0
set centre     92.73
set right      185.46
set top        64.0

# Sink columns MO0, MO1, MNR, MO2, MO3
set column     35.04

array set rowy {
    sink            10.1
    sink_cascode    23.7
    source_cascode  43.1
    source          48.3
}

# Metal2 bands of sources (s) and drains (d), offsets from the row centre.
# The source cascodes use a low and a high band, each for either terminal.
array set bands {
    sink,s                 {-5.7 -0.4}   sink,d                 {0.4 5.9}
    sink_cascode,s         {-4.9 -0.4}   sink_cascode,d         {0.4 4.9}
    source_cascode,low     {-5.0 -0.4}   source_cascode,high    {0.4 5.0}
    source,d               {-9.9 -0.4}   source,s               {0.4 9.8}
}

set input_y    1.2
set vnf_y      2.9
set vss_y0     16.9
set vss_y1     19.9
set tie_y      17.3
set awake_y    29.7
set sleep_y    30.45
set rsh_y      31.5
set park_y     31.9
set well_y0    33.6
set ntap_y     35.0
set z_y        36.3
set mpdn_y     38.6
set landing_y  59.0
set vpf_y      59.6
set vdd_y0     60.35
set top_tie_y  61.0
set well_y1    61.8
set vdd_y1     63.35
set well_half  61.6

# Metal4 tracks of the inputs and outputs, offsets from the centre
array set track {
    isnk0  -66.0
    isnk1  -38.0
    isrc0  -30.08
    sleep  -14.0
    awake   -8.0
    vp      -4.0
    vpf      4.0
    vcp      8.0
    isrc1   30.08
    isnk2   38.0
    isnk3   66.0
}
set vnf_x      14.0
set z_x        0.9

# ---------------------------------------------------------------------------
#  Sink mirror, one diffusion of 42 gates
# ---------------------------------------------------------------------------
# Gates 1 to 40 are MO0, MO1, MNR, MO2 and MO3, eight each, with a dummy
# gate on vss at both ends. Odd strips are sources.

mos SINK sg13_lv_nmos 12 4 42 $centre $rowy(sink)

set k -2
foreach net {n0 n1 vnr n2 n3} {
    set colx($net) [expr {$centre + $k * $column}]
    incr k
}

columns SINK [range 2 40] $bands(sink,d)
columns SINK [concat 0 [range 1 41] 42] $bands(sink,s)
band SINK 0 42 $bands(sink,s)

end_gate SINK 0 0
end_gate SINK 41 42

# Gate straps at the bottom, MNR's also on top where its drains join it
strap SINK 1 16 -1
strap SINK 17 24 -1
strap SINK 25 40 -1
strap SINK 17 24 1
foreach i {18 20 22 24} {
    vwire m1 [strip_x SINK $i] [expr {$rowy(sink) + 5.63}] [pad_y SINK 1] 0.26
}

# vnf bus under the row, joining both sink pairs
set vnf_left  [gate_x SINK 16]
set vnf_right [gate_x SINK 25]
hwire m2 $vnf_y [expr {$vnf_left - 0.2}] [expr {$vnf_right + 0.2}] 0.6
foreach x [list $vnf_left $vnf_right] {
    via 1 $x [pad_y SINK -1]
    vwire m2 $x $vnf_y [pad_y SINK -1] 0.42
}

# ---------------------------------------------------------------------------
#  Sink cascodes
# ---------------------------------------------------------------------------
# Each cascode sits over its mirror. MNRC (nine gates) and MNRD (two) share
# one diffusion over MNR: strips z, vnr, ... z, vnr, vnrt, vnr.

foreach {name net} {MOC0 n0 MOC1 n1 MOC2 n2 MOC3 n3} {
    mos $name sg13_lv_nmos 10 2 10 $colx($net) $rowy(sink_cascode)
    columns $name [range 0 10] $bands(sink_cascode,s)
    columns $name [range 1 9] $bands(sink_cascode,d)
    band $name 1 9 $bands(sink_cascode,d)
}

mos MNRC sg13_lv_nmos 10 2 11 $colx(vnr) $rowy(sink_cascode)
columns MNRC [range 1 11] $bands(sink_cascode,s)
columns MNRC [range 0 8] $bands(sink_cascode,d)
band MNRC 0 8 $bands(sink_cascode,d)

# Cascode gates on one strap, MNRD's drain up into it
hwire m1 [pad_y MOC0 1] [expr {[gate_x MOC0 0] - 0.98}] [expr {[gate_x MOC3 9] + 0.98}] 0.3
vwire m1 [strip_x MNRC 10] [expr {$rowy(sink_cascode) + 4.63}] [pad_y MNRC 1] 0.26

# Mirror drains to cascode sources, one Metal2 plate per column
foreach net {n0 n1 vnr n2 n3} {
    rect m2 [expr {$colx($net) - 13.3}] [expr {$rowy(sink) + 0.4}] \
        [expr {$colx($net) + 13.3}] [expr {$rowy(sink_cascode) - 0.4}]
}

# ---------------------------------------------------------------------------
#  Shift resistor
# ---------------------------------------------------------------------------
# RSH as four 28.75 um segments along x, joined in metal, both ends at the
# left on the z track: vnrt at the bottom segment, z at the top.

set rsh_x [expr {$centre + $z_x + 14.655}]
place RSH [unit rppd w 0.5 l 28.75 nx 4 bar 0 guard 0 vias 0] $rsh_x $rsh_y 90

set head_left  [expr {$centre + $z_x}]
set head_right [expr {$rsh_x + 14.655}]
set segment    {-1.47 -0.49 0.49 1.47}
foreach {x low high} [list $head_right 0 1 $head_left 1 2 $head_right 2 3] {
    vwire m1 $x [expr {$rsh_y + [lindex $segment $low] - 0.23}] \
        [expr {$rsh_y + [lindex $segment $high] + 0.23}] 0.3
}
vwire m1 $head_left [pad_y MOC0 1] [expr {$rsh_y - 1.47 + 0.23}] 0.3
vwire m1 $head_left [expr {$rsh_y + 1.47 - 0.23}] [expr {$rsh_y + 1.47 + 0.23}] 0.3
stack $head_left [expr {$rsh_y + 1.47}] 1 3

# Magic's GDS output leaves out EXTBlock (111/0), so it is drawn through
# the cell's mask hints over the poly grown by 0.18 um.
property MASKHINTS_EXTBLOCK [join [list [grid [expr {$rsh_x - 14.985}]] [grid [expr {$rsh_y - 1.9}]] \
    [grid [expr {$rsh_x + 14.985}]] [grid [expr {$rsh_y + 1.9}]]]]

# ---------------------------------------------------------------------------
#  Source mirror
# ---------------------------------------------------------------------------
# MPO0, MPR and MPO1 take 8 gates each in one diffusion between dummy gates
# on vdd, with the same 20.5 um fingers as MP1 and MP2 in the core. Drains
# lie in the lower half of the row and sources in the upper half.

mos SOURCE sg13_lv_pmos 20.5 1.5 26 $centre $rowy(source)
columns SOURCE [concat 0 [range 1 25] 26] $bands(source,s)
band SOURCE 0 26 $bands(source,s)
foreach first {2 10 18} {
    columns SOURCE [range $first [expr {$first + 6}]] $bands(source,d)
    band SOURCE $first [expr {$first + 6}] $bands(source,d)
}
end_gate SOURCE 0 0
end_gate SOURCE 25 26
strap SOURCE 1 8 1
strap SOURCE 9 16 1
strap SOURCE 17 24 1

# vpf joins the output gates over MPR's strap
hwire m2 $vpf_y [gate_x SOURCE 4] [gate_x SOURCE 21] 0.5
foreach j {4 21} {
    via 1 [gate_x SOURCE $j] [pad_y SOURCE 1]
    vwire m2 [gate_x SOURCE $j] [pad_y SOURCE 1] $vpf_y 0.42
}

# ---------------------------------------------------------------------------
#  Source cascodes
# ---------------------------------------------------------------------------
# The cascodes sit beside the drain half of the mirror: MPRC and MPOC0 to
# the left, MPOC1 to the right. Each output cascode has its sources in the
# low band, joined to its mirror drains by a Metal2 plate, and its drains
# in the high band, carried above the row to its output. MPRC has its
# bands the other way round: pr reaches its high band on a Metal3 strip
# over MPO0 and MPOC0, and its drains go down to the z run.

set colx(pr) [expr {$centre - 42.5}]
set colx(p0) [expr {$centre - 31.5}]
set colx(p1) [expr {$centre + 31.5}]

foreach name {MPRC MPOC0 MPOC1} net {pr p0 p1} {
    mos $name sg13_lv_pmos 11 0.5 10 $colx($net) $rowy(source_cascode)
}

foreach {name side} {MPOC0 -1 MPOC1 1} {
    columns $name [range 0 10] $bands(source_cascode,low)
    columns $name [range 1 9] $bands(source_cascode,high)

    # Drains up past the top strap to the output stack
    band $name 1 9 {0.4 6.75}

    # Sources to the mirror drains
    lassign $bands(source_cascode,low) y0 y1
    set inner [strip_x SOURCE [expr {$side < 0 ? 2 : 24}]]
    set outer [expr {[strip_x $name [expr {$side < 0 ? 0 : 10}]] + $side * 0.25}]
    rect m2 $outer [expr {$rowy(source_cascode) + $y0}] $inner [expr {$rowy(source_cascode) + $y1}]
}

columns MPRC [range 0 10] $bands(source_cascode,high)
columns MPRC [range 1 9] $bands(source_cascode,low)
band MPRC 0 10 $bands(source_cascode,high)
band MPRC 1 9 [list [expr {$z_y - 0.2 - $rowy(source_cascode)}] -0.4]

# pr strip from the MPR drains to the MPRC sources
set y0 [expr {$rowy(source_cascode) + 0.9}]
set y1 [expr {$rowy(source_cascode) + 4.5}]
foreach {name first last} {MPRC 0 10 SOURCE 10 16} {
    cuts 2 [expr {[strip_x $name $first] - 0.2}] [expr {$y0 + 0.05}] \
        [expr {[strip_x $name $last] + 0.2}] [expr {$y1 - 0.05}]
}
rect m3 [expr {[strip_x MPRC 0] - 0.25}] $y0 [expr {[strip_x SOURCE 16] + 0.25}] $y1

# vcp straps on both sides, so that no pad is left alone, and a Metal2 bus
# under the mirror from the left pair to MPOC1
set vcp_y [pad_y MPOC0 -1]
foreach side {-1 1} {
    hwire m1 [pad_y MPRC $side] [expr {[gate_x MPRC 0] - 0.23}] [expr {[gate_x MPOC0 9] + 0.23}] 0.3
    hwire m1 [pad_y MPOC1 $side] [expr {[gate_x MPOC1 0] - 0.23}] [expr {[gate_x MPOC1 9] + 0.23}] 0.3
}
hwire m2 $vcp_y [expr {[gate_x MPOC0 0] - 0.2}] [expr {[gate_x MPOC1 9] + 0.2}] 0.4
foreach name {MPOC0 MPOC1} {
    foreach j {0 9} {
        via 1 [gate_x $name $j] $vcp_y
    }
}

# Well and its ties below and above the rows, joined at both ends. The
# upper tie lies under the vdd rail.
rect nwell [expr {$centre - $well_half}] $well_y0 [expr {$centre + $well_half}] $well_y1
foreach y [list $ntap_y $top_tie_y] {
    ntap [expr {$centre - $well_half + 0.5}] [expr {$centre + $well_half - 0.5}] $y
}

# No cut under the vdd label, whose box Magic would shrink to the metal
# left beside the cuts.
foreach {x0 x1} [list [expr {$centre - $well_half + 1.0}] [expr {$centre - 2.5}] \
        [expr {$centre + 2.5}] [expr {$centre + $well_half - 1.0}]] {
    cuts 1 $x0 [expr {$top_tie_y - 0.15}] $x1 [expr {$top_tie_y + 0.15}]
}
foreach side {-1 1} {
    vwire m1 [expr {$centre + $side * ($well_half - 0.75)}] $ntap_y $top_tie_y 0.5
}

# ---------------------------------------------------------------------------
#  Power-down parks
# ---------------------------------------------------------------------------
# MPDN pull the sink cascode sources to vdd from the ends of the well, MPDP
# pull the source cascode sources to vss from the channel. The sources of
# MPDN sit on the lower well tie, those of MPDP on spurs of the vss rail.
# Each drain is reached on Metal3.

foreach {name dx net side} {
    MPDN0  -58.0  n0  -1
    MPDN1  -52.0  n1   1
    MPDN2   52.0  n2  -1
    MPDN3   58.0  n3   1
} {
    set x [expr {$centre + $dx}]
    set y $mpdn_y
    place $name [unit sg13_lv_pmos w 0.3 l 2 nf 1 viasrc 0 viadrn 0 viagate 0] $x $y
    set drain  [tab [expr {$x + $side * 1.19}] $y $side]
    set source [tab [expr {$x - $side * 1.19}] $y [expr {-$side}]]
    stack $drain $y 1 3
    vwire m1 $source $ntap_y [expr {$y + 0.08}] 0.26
    set parkx($net) $drain

    # Gate down to the awake bus on Metal3
    vwire m1 $x [expr {$y - 0.45}] [expr {$y - 0.9}] 0.3
    stack $x [expr {$y - 0.9}] 1 3
    vwire m3 $x $awake_y [expr {$y - 0.9}] 0.42
    via 2 $x $awake_y
}

# Metal3 from each column's plate up to its park, the inner two by a jog
foreach {net dx} {n0 0 n1 -48.0 n2 48.0 n3 0} {
    set x [expr {$dx == 0 ? $parkx($net) : $centre + $dx}]
    set y [expr {$rowy(sink_cascode) - 2.2}]
    via 2 $x $y
    vwire m3 $x $y $mpdn_y 0.42
    if {$dx != 0} {
        hwire m3 $mpdn_y $x $parkx($net) 0.42
    }
}

# MPDP, 0.15u/10u with its gate contact cut to 90%
set mpdp [unit sg13_lv_nmos w 0.15 l 10 nf 1 polycov 90 viasrc 0 viadrn 0 viagate 0]
foreach {name side net} {MPDP0 -1 p0 MPDP1 1 p1} {
    set x [expr {$centre + $side * 38.0}]
    place $name $mpdp $x $park_y
    set drain  [tab [expr {$x - $side * 5.22}] $park_y [expr {-$side}]]
    set source [tab [expr {$x + $side * 5.22}] $park_y $side]

    # Drain straight up on Metal3 into the cascode source plate
    set plate_y [expr {$rowy(source_cascode) - 3.0}]
    stack $drain $park_y 1 3
    vwire m3 $drain $park_y $plate_y 0.42
    via 2 $drain $plate_y

    # Source onto a spur of the vss rail
    stack $source $park_y 1 3
    vwire m3 $source $vss_y0 $park_y 0.42

    # Gate from its lower pad to the sleep bus
    vwire m1 $x [expr {$park_y - 0.38}] $sleep_y 0.3
    via 1 $x $sleep_y
}

# MPDVNRT, turned, drain down onto the cascode gate strap. Its strips are
# carried on Metal1 no wider than their own, to clear the gate pads, and
# its spare gate pad is widened to the minimum area.
set mpdv_x [expr {$centre - 20.0}]
set spur_x [expr {$centre - 18.0}]
place MPDVNRT [unit sg13_lv_nmos w 0.15 l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0] \
    $mpdv_x $park_y 90
vwire m1 $mpdv_x [pad_y MOC0 1] [expr {$park_y - 0.2}] 0.16
vwire m1 $mpdv_x [expr {$park_y + 0.2}] [expr {$park_y + 0.75}] 0.16
hwire m1 [expr {$park_y + 0.6}] [expr {$mpdv_x - 0.08}] [expr {$spur_x + 0.15}] 0.3
stack $spur_x [expr {$park_y + 0.6}] 1 3
vwire m3 $spur_x $vss_y0 [expr {$park_y + 0.6}] 0.42
hwire m1 $park_y [expr {$mpdv_x - 1.3}] [expr {$mpdv_x - 0.29}] 0.26
hwire m1 $park_y [expr {$mpdv_x + 0.29}] [expr {$mpdv_x + 0.75}] 0.26
vwire m1 [expr {$mpdv_x - 1.15}] $sleep_y $park_y 0.3
via 1 [expr {$mpdv_x - 1.15}] $sleep_y

# Park gate buses across the channel
hwire m2 $awake_y [expr {$centre - 58.2}] [expr {$centre + 58.2}] 0.4
hwire m2 $sleep_y [expr {$centre - 38.2}] [expr {$centre + 38.2}] 0.4

# ---------------------------------------------------------------------------
#  Rails and star points
# ---------------------------------------------------------------------------
# Each mirror's sources collect on a Metal2 band under a Metal3 plate, and
# that plate meets its rail once, at the reference.

set x0 [expr {[strip_x SINK 0] - 0.3}]
set x1 [expr {[strip_x SINK 42] + 0.3}]
set y0 [expr {$rowy(sink) - 5.2}]
rect m3 $x0 $y0 $x1 [expr {$vss_y0 - 0.7}]
cuts 2 $x0 [expr {$y0 + 0.05}] $x1 [expr {$rowy(sink) + [lindex $bands(sink,s) 1] - 0.05}]
rect m3 [expr {$centre - 2.0}] [expr {$vss_y0 - 0.8}] [expr {$centre + 2.0}] $vss_y0

rect m3 $left $vss_y0 $right $vss_y1
ptap [expr {$left + 0.3}] [expr {$right - 0.3}] $tie_y
foreach x [list [expr {$left + 4.0}] [expr {$right - 4.0}]] {
    stack $x $tie_y 1 3
}
foreach k {-1.5 -0.5 0.5 1.5} {
    stack [expr {$centre + $k * $column}] $tie_y 1 3
}

set x0 [expr {[strip_x SOURCE 0] - 0.3}]
set x1 [expr {[strip_x SOURCE 26] + 0.3}]
lassign $bands(source,s) s0 s1
set y1 [expr {$rowy(source) + $s1}]
cuts 2 $x0 [expr {$rowy(source) + $s0 + 0.05}] $x1 [expr {$y1 - 0.05}]
rect m3 [expr {$centre - 1.5}] $y1 [expr {$centre + 1.5}] [expr {$vdd_y1 - 0.2}]
cuts 2 [expr {$centre - 1.4}] [expr {$vdd_y0 + 0.15}] [expr {$centre + 1.4}] [expr {$vdd_y1 - 0.25}]

rect m2 $left $vdd_y0 $right $vdd_y1

# ---------------------------------------------------------------------------
#  Inputs and outputs on Metal4
# ---------------------------------------------------------------------------

foreach {net y} [list vp [pad_y SOURCE 1] vpf $vpf_y vcp $vcp_y \
        awake $awake_y sleep $sleep_y] {
    set x [expr {$centre + $track($net)}]
    vwire m4 $x [expr {$input_y - 0.25}] [expr {$y + 0.25}] 0.5
    stack $x $input_y 3 4
    if {$net eq "vp"} {
        stack $x $y 1 4
    } else {
        stack $x $y 2 4
    }
}

# z from the MNRC drains up past the resistor end, then on Metal2 under
# the source rows to the MPRC drains
set x  [expr {$centre + $z_x}]
set y0 [expr {$rowy(sink_cascode) + 2.65}]
via 2 $x $y0
via 2 $x $z_y
vwire m3 $x $y0 $z_y 0.42
hwire m2 $z_y [expr {[strip_x MPRC 1] - 0.25}] [expr {$x + 0.21}] 0.4

# vnr from the MNR strap down to the bottom edge
stack $centre [pad_y SINK -1] 1 3

foreach {net row} {isnk0 sink_cascode isnk1 sink_cascode isnk2 sink_cascode \
        isnk3 sink_cascode isrc0 source_cascode isrc1 source_cascode} {
    set x [expr {$centre + $track($net)}]
    set y [expr {$rowy($row) + ($row eq "sink_cascode" ? 2.65 : 6.5)}]
    stack $x $y 2 4
    vwire m4 $x $y $landing_y 0.5
    stack $x $landing_y 3 4
}

# ---------------------------------------------------------------------------
#  MIMs
# ---------------------------------------------------------------------------
# Three 42 um MIMs on one Metal5 plate on vdd. Each top plate reaches a
# TopMetal1 bus under the group, which drops to vcp through a Metal5
# island. TopMetal2 strips on vdd cover the group and its bus and land on
# a TopMetal1 bar over the plate's top band, which also carries the plate
# down to the vdd rail.

set mim_y      37.6
set mim_half   21.0
set mim_pitch  43.4
set mim_x0     [expr {$centre - 65.0}]
set mim_x1     [expr {$centre + 65.0}]
set plate_y0   [expr {$mim_y - $mim_half - 0.6}]
set bus_y0     12.7
set bus_y1     14.7
set bar_y0     60.1
set strip      28.75
set slot       5.0

set cmim [unit cap_cmim w 42 l 42 wmax 42 lmax 42]
foreach k {-1 0 1} {
    set x [expr {$centre + $k * $mim_pitch}]
    place CPC$k $cmim $x $mim_y
    rect m6 [expr {$x - 3.0}] $bus_y0 [expr {$x + 3.0}] [expr {$mim_y - $mim_half + 0.3}]
}
rect m5 $mim_x0 $plate_y0 $mim_x1 $top
rect m6 $mim_x0 $bus_y0 $mim_x1 $bus_y1

# vcp island
set x [expr {$centre + $track(vcp)}]
rect m5 [expr {$x - 3.0}] $bus_y0 [expr {$x + 3.0}] $bus_y1
rect via5 [expr {$x - 2.5}] [expr {$bus_y0 + 0.5}] [expr {$x + 2.5}] [expr {$bus_y1 - 0.5}]
via 4 $x [expr {($bus_y0 + $bus_y1) / 2.0}]

# vdd bar and strips, 5 um apart so that TM2.bR holds at any run
rect m6 $mim_x0 $bar_y0 $mim_x1 $top
rect via5 [expr {$mim_x0 + 0.5}] [expr {$bar_y0 + 0.4}] [expr {$mim_x1 - 0.5}] [expr {$bar_y0 + 1.5}]
for {set i 0} {$i < 4} {incr i} {
    set x0 [expr {$mim_x0 + $i * ($strip + $slot)}]
    set x1 [expr {$x0 + $strip}]
    rect m7 $x0 [expr {$bus_y0 - 0.5}] $x1 $top
    rect via6 [expr {$x0 + 0.5}] [expr {$bar_y0 + 1.8}] [expr {$x1 - 0.5}] [expr {$top - 0.1}]
}

# Plate down to the vdd rail between the Metal3 pins
foreach dx {-58.0 -50.0 -22.0 -12.0 12.0 22.0 50.0 58.0} {
    stack [expr {$centre + $dx}] [expr {($vdd_y0 + $vdd_y1) / 2.0}] 2 5
}

# ---------------------------------------------------------------------------
#  Ports
# ---------------------------------------------------------------------------
# Each rail is labelled at its star point.

pin vdd    1 m2 [expr {$centre - 1.5}] $vdd_y0 [expr {$centre + 1.5}] $vdd_y1
pin vss    2 m3 [expr {$centre - 2.0}] $vss_y0 [expr {$centre + 2.0}] $vss_y1

foreach {net index} {vp 3 vpf 4 vcp 7 awake 14 sleep 15} {
    set x [expr {$centre + $track($net)}]
    pin $net $index m3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$input_y + 0.21}]
}
set x [expr {$centre + $vnf_x}]
via 2 $x $vnf_y
pin vnf    5 m3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$vnf_y + 0.21}]
pin vnr    6 m3 [expr {$centre - 0.3}] 0 [expr {$centre + 0.3}] [pad_y SINK -1]

foreach {net index} {isnk0 8 isnk1 9 isnk2 10 isnk3 11 isrc0 12 isrc1 13} {
    set x [expr {$centre + $track($net)}]
    pin $net $index m3 [expr {$x - 0.5}] [expr {$landing_y - 0.3}] [expr {$x + 0.5}] $top
}

# ---------------------------------------------------------------------------
#  Output
# ---------------------------------------------------------------------------

select top cell
puts "size [box values]"
file mkdir [file dirname $gdsfile]
gds write $gdsfile
quit -noprompt
