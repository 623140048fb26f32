# ---------------------------------------------------------------------------
#  mudgm_start.tcl    layout of the start-up circuit
# ---------------------------------------------------------------------------

set cell   mudgm_start
set output build/layout

drc off
snap internal
units microns
load $cell -silent

# ---------------------------------------------------------------------------
#  Drawing procedures
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] \
        [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] \
        [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# A cut of 0.2 um square, with 0.05 um of metal round it on both layers.
# Landing on a PCell pad, the lower pad is left out, because the kit's own
# pad encloses the cut and a wider one would come too near its neighbours.
proc via {cut lower upper x y {pad 1}} {
    if {$pad} {
        rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut   [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

proc via1 {x y {pad 1}} { via via1 metal1 metal2 $x $y $pad }
proc via2 {x y {pad 1}} { via via2 metal2 metal3 $x $y $pad }

# First to third metal, with the second metal widened to its minimum area
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Places a kit PCell with its origin at (x, y). Turned by 90 degrees, a MOS
# has its terminals at the top and bottom and its gate contact on the right.
# Unturned, its terminals are at the left and right and its gate on top.
proc device {name type orient x y parameters} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$parameters
    set definition [instance list celldef $name]
    select cell $name
    delete
    getcell $definition $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# Diffusion tie strip with one row of contacts under first metal
proc tie {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.08}] [expr {$x2 - 0.12}] [expr {$y + 0.08}]
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Widens a small PCell pad on both lower metals to their minimum areas
proc landing {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# ---------------------------------------------------------------------------
#  Floor plan
# ---------------------------------------------------------------------------
# NMOS band at the bottom with the substrate tie above it, n-well on top
# with its tie along the upper edge. Device origins in um.

set pitch      1.1
set pull_y     5.8
set pull_x     1.8
set sub_tie_y  11.9
set sense_x    10.0
set sense_y    [expr {$pull_y + 5.35}]
set well_y     12.7
set msp_x      8.8
set msp_y      14.3
set mspc_x     6.1
set mspc_y     [expr {$msp_y + 2.08}]
set mip_x      13.395
set mkn_x      15.2
set kick_y     [expr {$msp_y + 2.85}]
set well_tie_y 19.2
set mkc_x      12.295
set mkc_y      5.0
set min_x      14.125
set min_y      8.5
set right_x    17.6

# Power-down PMOS in a band above MSPC, NMOS at the right. MPDAP is turned
# at the left end of the band, and MPDAN is placed right of MSD1 below the
# substrate tie.
set band_y     17.55
set mpds_x     5.17
set mpdsp_x    6.77
set mpdip_x    10.1
set mpdin_x    15.2
set mpdin_y    3.4
set mpdsn_x    16.2
set mpdsn_y    10.5
set mpdap_x    2.4
set mpdap_y    18.2
set mpdan_x    10.9
set mpdan_y    10.0

# Vertical third-metal tracks
set vdd_track    0.8
set awake_track  4.0
set vcp_track    12.2
set kick_track   13.3
set sense_track  14.4
set pd_track     16.0
set sleep_track  16.55
set active_track 17.1

set gate_top {nf 1 topc 1 botc 0}

# ---------------------------------------------------------------------------
#  Devices
# ---------------------------------------------------------------------------

# Weak pull-down, MSD1 on the right next to the inverter. Its gate contact
# is cut to 90% of the 10 um length, because a full one leaves first metal
# 0.16 um from the terminal pads of so narrow a device.
set pull_parameters [list w 0.15 l 10 {*}$gate_top polycov 90 \
    viasrc 0 viadrn 0 viagate 0]
for {set i 1} {$i <= 8} {incr i} {
    device MSD$i sg13_lv_nmos 90 [expr {$pull_x + (8 - $i) * $pitch}] $pull_y \
        $pull_parameters
}

# Each top terminal goes up on first metal alone
device MIN  sg13_lv_nmos 90 $min_x  $min_y  [list w 0.3 l 2 {*}$gate_top viadrn 0]
device MKC  sg13_lv_nmos 90 $mkc_x  $mkc_y  [list w 1 l 0.5 {*}$gate_top viadrn 0]

device MSP  sg13_lv_pmos 90 $msp_x  $msp_y  [list w 16.4 l 1.5 {*}$gate_top]
device MSPC sg13_lv_pmos 90 $mspc_x $mspc_y [list w 11 l 0.5 {*}$gate_top]
device MIP  sg13_lv_pmos 90 $mip_x  $kick_y [list w 0.3 l 2 {*}$gate_top viadrn 0]
device MKN  sg13_lv_pmos 90 $mkn_x  $kick_y [list w 0.3 l 2 {*}$gate_top viadrn 0]

# The short power-down devices have no Via1 on the gate, because with one
# the kit draws the gate's first metal 0.177 um from the terminal pads.
set band_parameters  [list {*}$gate_top viasrc 0 viadrn 0]
set short_parameters [list w 0.3 l 0.5 {*}$gate_top viagate 0]

# Power-down input inverter, 4 um long, so that pd held near mid-supply
# draws little
device MPDIP sg13_lv_pmos 0  $mpdip_x $band_y  [list w 0.3 l 4 {*}$band_parameters]
device MPDIN sg13_lv_nmos 90 $mpdin_x $mpdin_y [list w 0.3 l 4 {*}$gate_top viadrn 0]

# Sleep inverter, for the gates of the NMOS parks
device MPDSP sg13_lv_pmos 0  $mpdsp_x $band_y  [list {*}$short_parameters viasrc 0 viadrn 0]
device MPDSN sg13_lv_nmos 90 $mpdsn_x $mpdsn_y [list {*}$short_parameters viadrn 0]

# Awake inverter, short and strong, so that gmin stepping cannot pull awake
# low and turn the PMOS parks on. With the long input stage on awake, the
# DC solution at slow failed to converge.
set awake_parameters [list l 0.13 {*}$gate_top viagate 0 viadrn 0]
device MPDAP sg13_lv_pmos 90 $mpdap_x $mpdap_y [list w 1   {*}$awake_parameters]
device MPDAN sg13_lv_nmos 90 $mpdan_x $mpdan_y [list w 0.5 {*}$awake_parameters viasrc 0]

# Holds sense at vdd in power-down, so that the kick stays off instead of
# fighting the parks on vn and vcp
device MPDS  sg13_lv_pmos 0  $mpds_x  $band_y  [list {*}$short_parameters viasrc 0 viadrn 0]

# ---------------------------------------------------------------------------
#  Well and ties
# ---------------------------------------------------------------------------

rect nwell 0 $well_y $right_x [expr {$well_tie_y + 0.5}]
tie nsd nsc 0.3 [expr {$right_x - 0.3}] $well_tie_y
tie psd psc 0.3 [expr {$right_x - 0.3}] $sub_tie_y

# ---------------------------------------------------------------------------
#  Pull-down chain
# ---------------------------------------------------------------------------
# Links alternate between bottom and top, so that MSD1 ends at sense on top
# and MSD8 at vss on top.

proc pad_x {i} { expr {$::pull_x + (8 - $i) * $::pitch - 0.1} }

for {set i 1} {$i < 8} {incr i} {
    set y [expr {$i % 2 ? $pull_y - 5.27 : $pull_y + 5.27}]
    hwire metal1 [expr {[pad_x [expr {$i + 1}]] - 0.08}] [expr {[pad_x $i] + 0.08}] $y 0.2
}
vwire metal1 [pad_x 8] [expr {$pull_y + 5.1}] $sub_tie_y 0.2

# Gates on awake through one strap across the row
hwire metal1 [pad_x 8] [expr {[pad_x 1] + 0.8}] $pull_y 0.3

# ---------------------------------------------------------------------------
#  Nets
# ---------------------------------------------------------------------------

# vdd: MSP source, well tie, MIP and MKN sources
via2 $vdd_track [expr {$msp_y - 0.94}]
stack $vdd_track $well_tie_y
vwire metal3 $vdd_track [expr {$msp_y - 0.94}] $well_tie_y
foreach x [list $mip_x $mkn_x] {
    vwire metal1 [expr {$x - 0.095}] [expr {$kick_y + 1.1}] $well_tie_y 0.2
}

# vss: MIN and MKC sources up to the substrate tie
vwire metal1 [expr {$min_x - 0.095}] [expr {$min_y + 1.1}] $sub_tie_y 0.2
vwire metal1 [expr {$mkc_x - 0.095}] [expr {$mkc_y + 0.4}] $sub_tie_y 0.3

# c: MSP drain to MSPC source
rect metal1 [expr {$mspc_x - 5.525}] [expr {$msp_y + 0.79}] \
    [expr {$mspc_x + 5.335}] [expr {$mspc_y - 0.29}]

# sense: MSPC drain, MIP and MKN gates, MIN gate, MSD1
set sense_high [expr {$mspc_y + 0.85}]
via2 $sense_x [expr {$mspc_y + 0.44}] 0
vwire metal3 $sense_x [expr {$mspc_y + 0.44}] $sense_high
hwire metal3 [expr {$sense_x - 0.15}] [expr {$mkn_x + 0.425}] $sense_high
via2 [expr {$mip_x + 0.275}] $sense_high 0
via2 [expr {$mkn_x + 0.275}] $sense_high 0
vwire metal3 $sense_track $sense_high $min_y
via2 $sense_track $min_y 0
rect metal1 [expr {[pad_x 1] - 0.105}] [expr {$pull_y + 5.07}] \
    [expr {[pad_x 1] + 0.105}] [expr {$sense_y + 0.15}]
via1 [pad_x 1] $sense_y 0
hwire metal2 [expr {[pad_x 1] - 0.15}] [expr {$sense_track + 0.15}] $sense_y
via2 $sense_track $sense_y

# kick: MIP and MIN drains, MKC gate
via2 $kick_track [expr {$kick_y - 1.19}] 0
landing [expr {$kick_track - 0.55}] [expr {$kick_y - 1.49}] \
    [expr {$kick_track + 0.105}] [expr {$kick_y - 1.09}]
vwire metal3 $kick_track [expr {$kick_y - 1.19}] $mkc_y
set min_drain_y [expr {$min_y - 1.19}]
via2 [expr {$min_x - 0.095}] $min_drain_y 0
landing [expr {$min_x - 0.2}] [expr {$min_drain_y - 0.7}] \
    [expr {$min_x + 0.01}] [expr {$min_drain_y + 0.1}]
hwire metal3 $kick_track [expr {$min_x - 0.095}] $min_drain_y
via2 [expr {$mkc_x + 0.625}] $mkc_y 0
rect metal2 [expr {$mkc_x + 0.48}] [expr {$mkc_y - 0.14}] \
    [expr {$mkc_x + 1.15}] [expr {$mkc_y + 0.14}]
hwire metal3 [expr {$mkc_x + 0.625}] $kick_track $mkc_y

# vn: MKN drain
via2 [expr {$mkn_x - 0.095}] [expr {$kick_y - 1.19}] 0
landing [expr {$mkn_x - 0.65}] [expr {$kick_y - 1.49}] \
    [expr {$mkn_x + 0.01}] [expr {$kick_y - 1.09}]

# vcp: MSPC gate and MKC drain
hwire metal2 [expr {$mspc_x + 5.48}] [expr {$vcp_track + 0.2}] $mspc_y 0.28
via2 $vcp_track $mspc_y
vwire metal3 $vcp_track $mspc_y [expr {$mkc_y - 0.44}]
via2 $vcp_track [expr {$mkc_y - 0.44}]

# ---------------------------------------------------------------------------
#  Power-down
# ---------------------------------------------------------------------------
# The band nets cross MIP and MKN on third metal and come down in tracks
# to the right of MKN, pd lowest and active highest, so that none cross.
# awake comes down its own track at the left, over MSPC and MSP, to the
# chain strap.

set terminal_low  [expr {$band_y - 0.2}]
set terminal_high [expr {$band_y + 0.01}]
set band_via_y    [expr {$band_y + 0.95}]
set bus_y         $well_tie_y

# vdd: band sources up to the well tie, clear of the gate contacts
rect metal1 [expr {$mpds_x + 0.41}] $terminal_low [expr {$mpds_x + 0.61}] \
    [expr {$well_tie_y - 0.2}]
rect metal1 [expr {$mpdsp_x + 0.41}] $terminal_low [expr {$mpdip_x - 2.14}] \
    [expr {$well_tie_y - 0.2}]

# sense: MPDS down onto the MSPC drain
rect metal1 [expr {$mpds_x - 0.59}] [expr {$mspc_y + 0.52}] \
    [expr {$mpds_x - 0.29}] $terminal_high

# MPDS and MPDSP gates up to second metal
foreach x [list $mpds_x $mpdsp_x] {
    rect metal1 [expr {$x - 0.15}] [expr {$band_y + 0.2}] [expr {$x + 0.15}] \
        [expr {$band_y + 0.8}]
    via1 $x [expr {$band_y + 0.65}]
}

# active: MPDIP drain, MPDSP gate along the well tie, then the right track
rect metal1 [expr {$mpdip_x + 2.15}] $terminal_low [expr {$mpdip_x + 2.45}] \
    [expr {$band_via_y + 0.15}]
via1 [expr {$mpdip_x + 2.3}] $band_via_y
vwire metal2 [expr {$mpdip_x + 2.3}] $band_via_y [expr {$bus_y + 0.15}]
vwire metal2 $mpdsp_x [expr {$band_y + 0.65}] [expr {$bus_y + 0.15}]
hwire metal2 [expr {$mpdsp_x - 0.14}] [expr {$mpdip_x + 2.45}] $bus_y
via2 [expr {$mpdip_x + 2.3}] $bus_y
hwire metal3 [expr {$mpdip_x + 2.15}] [expr {$active_track + 0.15}] $bus_y
vwire metal3 $active_track $bus_y [expr {$mpdin_y - 2.6}]

# active: MPDSN gate, MPDIN drain
rect metal1 [expr {$mpdsn_x + 0.2}] [expr {$mpdsn_y - 0.15}] \
    [expr {$mpdsn_x + 0.7}] [expr {$mpdsn_y + 0.15}]
via1 [expr {$mpdsn_x + 0.55}] $mpdsn_y
hwire metal2 [expr {$mpdsn_x + 0.55}] [expr {$active_track + 0.15}] $mpdsn_y
via2 $active_track $mpdsn_y
set mpdin_low [expr {$mpdin_y - 2.6}]
landing [expr {$mpdin_x - 0.24}] [expr {$mpdin_low - 0.15}] \
    [expr {$mpdin_x + 0.05}] [expr {$mpdin_y - 2.09}]
hwire metal2 [expr {$mpdin_x - 0.24}] [expr {$active_track + 0.15}] $mpdin_low
via2 $active_track $mpdin_low

# awake: MPDAP drain and MPDS gate, then down its track to the chain strap
set mpdap_low [expr {$mpdap_y - 0.255}]
hwire metal2 $mpdap_x [expr {$mpds_x + 0.15}] $mpdap_low 0.2
vwire metal2 $mpds_x $mpdap_low [expr {$band_y + 0.65}]
via2 $awake_track $mpdap_low
vwire metal3 $awake_track $mpdap_low $pull_y
stack $awake_track $pull_y

# awake: chain strap to MPDAN drain, and out to the right edge under the
# tracks
hwire metal1 [pad_x 1] $mpdan_x $pull_y
vwire metal1 [expr {$mpdan_x - 0.095}] $pull_y [expr {$mpdan_y - 0.3}] 0.2
via1 [expr {[pad_x 1] + 0.65}] $pull_y
hwire metal2 [expr {[pad_x 1] + 0.5}] $right_x $pull_y

# vdd and vss: MPDAP and MPDAN sources up to the ties
vwire metal1 [expr {$mpdap_x - 0.095}] [expr {$mpdap_y + 0.3}] $well_tie_y 0.4
vwire metal1 [expr {$mpdan_x - 0.095}] [expr {$mpdan_y + 0.3}] $sub_tie_y 0.2

# sleep: MPDAP gate, MPDSP drain to its track, then MPDSN drain and MPDAN
# gate
set mpdap_gate_x [expr {$mpdap_x + 0.85}]
rect metal1 [expr {$mpdap_x + 0.545}] [expr {$mpdap_y - 0.13}] \
    [expr {$mpdap_gate_x + 0.15}] [expr {$band_via_y + 0.15}]
stack $mpdap_gate_x $band_via_y
rect metal1 [expr {$mpdsp_x - 0.74}] $terminal_low [expr {$mpdsp_x - 0.41}] \
    [expr {$band_via_y + 0.15}]
stack [expr {$mpdsp_x - 0.58}] $band_via_y
hwire metal3 [expr {$mpdap_gate_x - 0.15}] [expr {$sleep_track + 0.15}] $band_via_y
set mpdsn_low [expr {$mpdsn_y - 0.9}]
vwire metal3 $sleep_track $band_via_y $mpdsn_low
landing [expr {$mpdsn_x - 0.24}] [expr {$mpdsn_low - 0.15}] \
    [expr {$mpdsn_x + 0.05}] [expr {$mpdsn_y - 0.34}]
hwire metal2 [expr {$mpdsn_x - 0.24}] [expr {$sleep_track + 0.15}] $mpdsn_low
via2 $sleep_track $mpdsn_low
rect metal1 [expr {$mpdan_x + 0.295}] [expr {$mpdan_y - 0.15}] \
    [expr {$mpdan_x + 0.65}] [expr {$mpdan_y + 0.15}]
via1 [expr {$mpdan_x + 0.5}] $mpdan_y
hwire metal2 [expr {$mpdan_x + 0.35}] [expr {$mpdsn_x - 0.1}] $mpdan_y

# pd: MPDIP gate to its track, then MPDIN gate
set pd_y [expr {$band_y + 0.275}]
via2 [expr {$mpdip_x + 1.6}] $pd_y 0
hwire metal3 [expr {$mpdip_x + 1.45}] [expr {$pd_track + 0.15}] $pd_y
vwire metal3 $pd_track $pd_y $mpdin_y
hwire metal2 [expr {$mpdin_x + 0.275}] [expr {$pd_track + 0.15}] $mpdin_y 0.28
via2 $pd_track $mpdin_y

# vss: MPDIN and MPDSN sources up to the substrate tie
vwire metal1 [expr {$mpdin_x - 0.095}] [expr {$mpdin_y + 2.04}] $sub_tie_y 0.2
vwire metal1 [expr {$mpdsn_x - 0.095}] [expr {$mpdsn_y + 0.29}] $sub_tie_y 0.2

# Stubs on second metal under the tracks out to the right edge
foreach {net track y} [list pd $pd_track 16.0 sleep $sleep_track 16.55] {
    via2 $track $y
    hwire metal2 [expr {$track - 0.15}] $right_x $y
    set stub($net) $y
}
set stub(awake) $pull_y

# ---------------------------------------------------------------------------
#  Ports
# ---------------------------------------------------------------------------

pin vdd metal1 0.3 [expr {$well_tie_y - 0.2}] 1.3 [expr {$well_tie_y + 0.2}]
pin vss metal1 0.3 [expr {$sub_tie_y - 0.2}] 1.3 [expr {$sub_tie_y + 0.2}]
pin vp  metal2 [expr {$msp_x + 8.18}] [expr {$msp_y - 0.64}] \
    [expr {$msp_x + 8.47}] [expr {$msp_y + 0.64}]
pin vcp metal3 [expr {$vcp_track - 0.15}] [expr {$mspc_y - 1.0}] \
    [expr {$vcp_track + 0.15}] [expr {$mspc_y - 0.4}]
pin vn  metal3 [expr {$mkn_x - 0.245}] [expr {$kick_y - 1.8}] \
    [expr {$mkn_x + 0.055}] [expr {$kick_y - 1.04}]
foreach net {pd awake sleep} {
    pin $net metal2 [expr {$right_x - 0.3}] [expr {$stub($net) - 0.15}] \
        $right_x [expr {$stub($net) + 0.15}]
}

# ---------------------------------------------------------------------------
#  Output
# ---------------------------------------------------------------------------

select top cell
file mkdir $output
gds write $output/$cell.gds
quit -noprompt
