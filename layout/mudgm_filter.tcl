# ---------------------------------------------------------------------------
#  mudgm_filter.tcl    Magic layout of the gate filter
# ---------------------------------------------------------------------------

set cell    mudgm_filter
set gdsfile build/layout/mudgm_filter.gds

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

# Square of half size half round x, y
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One cut with its metal on both sides, pads of half size half
proc via {cut below above x y {half 0.15}} {
    square $below $x $y $half
    square $above $x $y $half
    square $cut   $x $y 0.1
}

proc hwire {layer x0 x1 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

proc pin {name layer x0 y0 x1 y1 index} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Places a PCell with its own origin at x, y
proc device {name type x y parameters} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$parameters
    set definition [instance list celldef $name]
    select cell $name
    delete
    getcell $definition 0 child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# Diffusion tie strip with one row of contacts under Metal1
proc tie {diffusion contact x0 x1 y} {
    rect $diffusion $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    rect $contact [expr {$x0 + 0.12}] [expr {$y - 0.08}] [expr {$x1 - 0.12}] [expr {$y + 0.08}]
    rect m1 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
}

# ---------------------------------------------------------------------------
#  Floor plan
# ---------------------------------------------------------------------------
# Two columns of four MIM units, vpf on the left over vdd and vnf on the
# right over vss. Units sit 0.6 um apart (MIM.b), so that their Metal5
# plates merge into one plate per column. The band below the columns holds
# the takeoffs of the top plates and the ties of the bottom plates and the
# TopMetal2 shields, the only place where Metal4 is used.

set unit     42.0
set plate    43.2
set pitch    42.6
set band     3.0
set left_x   0.5
set right_x  44.7
set top      [expr {$band + 3 * $pitch + $plate}]
set width    88.4
set height   [expr {$top + 0.3}]

# Rails on Metal3, one under each column
set vdd_x    20.6
set vss_x    64.8
set rail     3.0

# TopMetal2 shield strips, 5 um apart (TM2.bR)
set strip    18.1
set strip_y  0.25
set shields  {0.5 23.6 46.7 69.8}

# Band: takeoffs and ties centred on one line
set band_y   1.2
set vpf_x    6.0
set vnf_x    82.0
set ties     {14.0 32.0 56.0 76.0}

# Horizontal Metal2 tracks
set vpf_y    $band_y
set vnf_y    4.0
set awake_y  8.0
set sleep_y  9.0
set vdd_y    20.0
set vss_y    20.0

# Resistors, by the centre of their ring, and their lengths
set rp_x     3.0
set rp_y     39.535
set rp_l     70
set rn_x     85.5
set rn_y     32.99
set rn_l     52

# Parks
set park_p_x 10.0
set park_p_y 6.0
set park_n_x 77.0
set park_n_y 7.0
set park_dx  1.2

# ---------------------------------------------------------------------------
#  MIM columns
# ---------------------------------------------------------------------------
# The PCell clips w and l to 30 um unless its own limits are raised, while
# the deck allows 5,625 um2 for one MIM (MIM.g). The plates need no slits,
# because the deck leaves MIM out of Metal5 and TopMetal1 for Slt.c.

foreach {side x} [list P $left_x N $right_x] {
    for {set i 0} {$i < 4} {incr i} {
        device C$side[expr {$i + 1}] cap_cmim [expr {$x + $plate / 2.0}] \
            [expr {$band + $plate / 2.0 + $i * $pitch}] \
            [list w $unit l $unit wmax $unit lmax $unit]
    }
    rect m5 $x $band [expr {$x + $plate}] $top
    rect m6 [expr {$x + 0.8}] [expr {$band + 0.8}] [expr {$x + $plate - 0.8}] [expr {$top - 0.8}]
}

# Top plate taken down to Metal3 at x, y through an island of Metal5
proc takeoff {x y} {
    global band
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.63}] [expr {$x + 0.82}] [expr {$band + 1.3}]
    square m5 $x $y 0.4
    square via5 $x $y 0.31
    via via4 m4 m5 $x $y 0.2
    via via3 m3 m4 $x $y 0.2
}

takeoff $vpf_x $band_y
takeoff $vnf_x $band_y

# Bottom plates down to the rails
foreach x [list $vdd_x $vss_x] {
    rect m5 $x 1.6 [expr {$x + $rail}] [expr {$band + 0.1}]
    rect m4 [expr {$x + 0.05}] 1.95 [expr {$x + $rail - 0.05}] 2.35
    rect via4 [expr {$x + 0.1}] 2.0 [expr {$x + $rail - 0.1}] 2.3
    rect via3 [expr {$x + 0.1}] 2.0 [expr {$x + $rail - 0.1}] 2.3
}

# ---------------------------------------------------------------------------
#  Shields
# ---------------------------------------------------------------------------
# Each strip is tied to the bottom plate below it through a TopMetal1 pad
# in the band, clear of the top plates (TM1.b).

foreach x $shields {
    rect m7 $x $strip_y [expr {$x + $strip}] $top
}

foreach x $ties {
    rect m5 [expr {$x - 0.4}] 0.8 [expr {$x + 0.4}] [expr {$band + 0.1}]
    square via5 $x $band_y 0.31
    square m6   $x $band_y 0.95
    square via6 $x $band_y 0.95
}

# ---------------------------------------------------------------------------
#  Rails
# ---------------------------------------------------------------------------

rect m3 $vdd_x 0 [expr {$vdd_x + $rail}] $height
rect m3 $vss_x 0 [expr {$vss_x + $rail}] $height

# ---------------------------------------------------------------------------
#  Resistors
# ---------------------------------------------------------------------------
# RP in its own n-well ring on vdd, RN in a substrate ring on vss. Each
# end is the PCell's Metal2 pad, 0.24 um beyond the body.

device RP rhigh $rp_x $rp_y [list w 0.5 l $rp_l guard 1 n_guard 1 bar 0]
device RN rhigh $rn_x $rn_y [list w 0.5 l $rn_l guard 1 bar 0]

set rp_low  [expr {$rp_y - $rp_l / 2.0 - 0.24}]
set rp_high [expr {$rp_y + $rp_l / 2.0 + 0.24}]
set rn_low  [expr {$rn_y - $rn_l / 2.0 - 0.24}]
set rn_high [expr {$rn_y + $rn_l / 2.0 + 0.24}]

# Magic's GDS output leaves out EXTBlock (111/0) and nSD (7/0) over rhigh.
# Both are drawn as the resistor's pSD: body and end poly grown by 0.18 um.
set implants {}
foreach {x y l} [list $rp_x $rp_y $rp_l $rn_x $rn_y $rn_l] {
    set half [expr {$l / 2.0 + 0.61}]
    foreach value [list [expr {$x - 0.43}] [expr {$y - $half}] [expr {$x + 0.43}] [expr {$y + $half}]] {
        lappend implants [grid $value]
    }
}
property MASKHINTS_EXTBLOCK [join $implants]

# Ring taps out to the rails
rect m1 [expr {$rp_x + 1.035}] [expr {$vdd_y - 0.2}] [expr {$rp_x + 1.7}] [expr {$vdd_y + 0.2}]
via via1 m1 m2 [expr {$rp_x + 1.5}] $vdd_y
hwire m2 [expr {$rp_x + 1.35}] [expr {$vdd_x + 0.6}] $vdd_y
via via2 m2 m3 [expr {$vdd_x + 0.4}] $vdd_y

rect m1 [expr {$rn_x - 1.4}] [expr {$vss_y - 0.2}] [expr {$rn_x - 0.73}] [expr {$vss_y + 0.2}]
via via1 m1 m2 [expr {$rn_x - 1.2}] $vss_y
hwire m2 [expr {$vss_x + $rail - 0.6}] [expr {$rn_x - 1.05}] $vss_y
via via2 m2 m3 [expr {$vss_x + $rail - 0.4}] $vss_y

# ---------------------------------------------------------------------------
#  Parks
# ---------------------------------------------------------------------------
# MPDVPF holds vpf at vdd, and MPDVNF1 to MPDVNF3 in series hold vnf at
# vss. Terminal pads are Metal1 only, each widened where a via lands.

set bare {nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}

device MPDVPF sg13_lv_pmos $park_p_x $park_p_y [list w 0.15 l 1 {*}$bare]
for {set i 0} {$i < 3} {incr i} {
    device MPDVNF[expr {$i + 1}] sg13_lv_nmos [expr {$park_n_x + $i * $park_dx}] $park_n_y \
        [list w 0.15 l 0.13 {*}$bare]
}

# PMOS well with its tie above the device
set x $park_p_x
set y $park_p_y
rect nwell [expr {$x - 1.5}] [expr {$y - 0.8}] [expr {$x + 1.8}] [expr {$y + 1.7}]
tie nsd nsc [expr {$x - 1.2}] [expr {$x + 1.4}] [expr {$y + 1.1}]

# Source on the tie, around the gate
rect m1 [expr {$x + 0.59}] [expr {$y - 0.18}] [expr {$x + 1.35}] [expr {$y - 0.02}]
rect m1 [expr {$x + 1.15}] [expr {$y - 0.18}] [expr {$x + 1.35}] [expr {$y + 1.1}]

# Drain down to the vpf track
rect m1 [expr {$x - 0.85}] [expr {$y - 0.5}] [expr {$x - 0.59}] [expr {$y - 0.02}]
via via1 m1 m2 [expr {$x - 0.72}] [expr {$y - 0.3}]
vwire m2 [expr {$x - 0.72}] $vpf_y [expr {$y - 0.3}]

# Gate up to the awake track
rect m1 [expr {$x - 0.48}] [expr {$y + 0.125}] [expr {$x + 0.48}] [expr {$y + 0.4}]
via via1 m1 m2 $x [expr {$y + 0.26}]
vwire m2 $x [expr {$y + 0.26}] $awake_y

# Tie out to vdd
via via1 m1 m2 [expr {$x + 1.1}] [expr {$y + 1.1}]
hwire m2 [expr {$x + 0.95}] [expr {$vdd_x + 0.6}] [expr {$y + 1.1}]
via via2 m2 m3 [expr {$vdd_x + 0.4}] [expr {$y + 1.1}]

# NMOS chain with its substrate tie below
set x $park_n_x
set y $park_n_y
set last [expr {$x + 2 * $park_dx}]
tie psd psc [expr {$x - 1.6}] [expr {$last + 0.8}] [expr {$y - 1.2}]

# Links between the devices
for {set i 0} {$i < 2} {incr i} {
    set xi [expr {$x + $i * $park_dx}]
    rect m1 [expr {$xi + 0.155}] [expr {$y - 0.215}] [expr {$xi + $park_dx - 0.155}] [expr {$y - 0.055}]
}

# Last source down to the tie
rect m1 [expr {$last + 0.155}] [expr {$y - 1.2}] [expr {$last + 0.415}] [expr {$y - 0.055}]

# First drain down to the vnf track
rect m1 [expr {$x - 0.415}] [expr {$y - 0.6}] [expr {$x - 0.155}] [expr {$y - 0.055}]
via via1 m1 m2 [expr {$x - 0.285}] [expr {$y - 0.4}]
vwire m2 [expr {$x - 0.285}] $vnf_y [expr {$y - 0.4}]

# Gates joined, then up to the sleep track
hwire m1 [expr {$x - 0.13}] [expr {$last + 1.65}] [expr {$y + 0.235}] 0.16
via via1 m1 m2 [expr {$last + 1.5}] [expr {$y + 0.235}]
vwire m2 [expr {$last + 1.5}] [expr {$y + 0.235}] $sleep_y

# Tie out to vss
via via1 m1 m2 [expr {$x - 1.3}] [expr {$y - 1.2}]
hwire m2 [expr {$vss_x + $rail - 0.6}] [expr {$x - 1.15}] [expr {$y - 1.2}]
via via2 m2 m3 [expr {$vss_x + $rail - 0.4}] [expr {$y - 1.2}]

# ---------------------------------------------------------------------------
#  Signal tracks
# ---------------------------------------------------------------------------

# vpf: RP, MPDVPF and the takeoff out to the right edge
vwire m2 $rp_x $vpf_y $rp_low 0.36
hwire m2 [expr {$rp_x - 0.18}] $width $vpf_y 0.5
via via2 m2 m3 $vpf_x $vpf_y 0.2

# vnf: takeoff up on Metal3, RN and MPDVNF1 out to the right edge
vwire m3 $vnf_x $band_y $vnf_y
via via2 m2 m3 $vnf_x $vnf_y 0.2
vwire m2 $rn_x $vnf_y $rn_low 0.36
hwire m2 [expr {$park_n_x - 0.435}] $width $vnf_y 0.5

# vnr and vp at the far ends of the resistors
hwire m2 [expr {$rn_x - 0.18}] $width $rn_high 0.5
hwire m2 0 [expr {$rp_x + 0.18}] $rp_high 0.5

# awake and sleep from the left edge
hwire m2 0 [expr {$park_p_x + 0.15}] $awake_y 0.5
hwire m2 0 [expr {$last + 1.65}] $sleep_y 0.5

# ---------------------------------------------------------------------------
#  Ports
# ---------------------------------------------------------------------------

pin vdd   m3 $vdd_x 0 [expr {$vdd_x + $rail}] $height 1
pin vss   m3 $vss_x 0 [expr {$vss_x + $rail}] $height 2
pin vp    m2 0 [expr {$rp_high - 0.25}] 1.0 [expr {$rp_high + 0.25}] 3
pin vpf   m2 [expr {$width - 1.0}] [expr {$vpf_y - 0.25}] $width [expr {$vpf_y + 0.25}] 4
pin vnr   m2 [expr {$width - 1.0}] [expr {$rn_high - 0.25}] $width [expr {$rn_high + 0.25}] 5
pin vnf   m2 [expr {$width - 1.0}] [expr {$vnf_y - 0.25}] $width [expr {$vnf_y + 0.25}] 6
pin awake m2 0 [expr {$awake_y - 0.25}] 1.0 [expr {$awake_y + 0.25}] 7
pin sleep m2 0 [expr {$sleep_y - 0.25}] 1.0 [expr {$sleep_y + 0.25}] 8

# ---------------------------------------------------------------------------
#  Output
# ---------------------------------------------------------------------------

select top cell
puts "size [box values]"
file mkdir [file dirname $gdsfile]
gds write $gdsfile

# nSD has no mask hint in the kit's output style, so its boxes are
# appended to the top cell's structure, ahead of ENDSTR and ENDLIB.
set tail [binary format SSSS 4 0x0700 4 0x0400]
set records {}
foreach {x0 y0 x1 y1} $implants {
    set xy {}
    foreach {x y} [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0] {
        lappend xy [expr {round($x * 1000)}] [expr {round($y * 1000)}]
    }
    append records [binary format SSSSSSSSSSI10SS 4 0x0800 6 0x0D02 7 6 0x0E02 0 \
        44 0x1003 $xy 4 0x1100]
}
set stream [open $gdsfile r+]
fconfigure $stream -translation binary
seek $stream -8 end
if {[read $stream 8] ne $tail} {
    close $stream
    file delete $gdsfile
    error "$gdsfile does not end with ENDSTR and ENDLIB"
}
seek $stream -8 end
puts -nonewline $stream $records$tail
close $stream
quit -noprompt
