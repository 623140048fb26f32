# ---------------------------------------------------------------------------
#  mudgm.tcl    Magic layout of the whole bias generator
# ---------------------------------------------------------------------------

set cell    mudgm
set gdsfile build/layout/mudgm.gds
set leffile build/lef/mudgm.lef
set leaves  {mudgm_core mudgm_start mudgm_casbias mudgm_filter mudgm_bank}

# The leaves are read as they were written, so that their GDS (with the
# resistor layers that their scripts add) passes through unchanged.
gds readonly true
foreach leaf $leaves {
    gds read build/layout/$leaf.gds
}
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

proc hwire {layer x0 x1 y {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# One cut between metal n and n + 1, with pads of 0.3 um on both
proc via {n x y} {
    set below m$n
    set above m[expr {$n + 1}]
    rect $below [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $above [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$n  [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

# Cuts from metal low up to metal high at one point. The metals between
# get pads of 0.4 um, the least square above the minimum area.
proc stack {x y low high} {
    for {set n $low} {$n < $high} {incr n} {
        via $n $x $y
    }
    for {set n [expr {$low + 1}]} {$n < $high} {incr n} {
        rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# A field of cuts between two metals over a whole rectangle, which Magic
# fills with as many cuts as the rules allow
proc field {n x0 y0 x1 y1} {
    rect m$n $x0 $y0 $x1 $y1
    rect m[expr {$n + 1}] $x0 $y0 $x1 $y1
    rect via$n $x0 $y0 $x1 $y1
}

proc pin {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ---------------------------------------------------------------------------
#  Leaf ports
# ---------------------------------------------------------------------------
# Each port of a leaf is found by its label, in the leaf's own coordinates.

proc leaf_ports {leaf names} {
    global port
    load $leaf
    select top cell
    foreach name $names {
        box values 0 0 0 0
        findlabel $name
        set port($leaf,$name) [box values]
    }
}

leaf_ports mudgm_core    {vdd vss trim0 trim1 trim2 trim3 vcp vp vn awake sleep}
leaf_ports mudgm_start   {vdd vss vp vcp vn pd awake sleep}
leaf_ports mudgm_casbias {vdd vss vn vcp awake}
leaf_ports mudgm_filter  {vdd vss vp vpf vnr vnf awake sleep}
leaf_ports mudgm_bank    {vdd vss vp vpf vnf vnr vcp isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 awake sleep}

proc leaf_size {leaf} {
    load $leaf
    select top cell
    return [box values]
}

# ---------------------------------------------------------------------------
#  Placement
# ---------------------------------------------------------------------------
# The core column (core, start-up above it on the left, cascode bias on the
# right) sits at the left, the filter in the middle and the bank at the
# right, turned by 90 degrees with its inputs facing the filter and its
# outputs on the macro's right edge. VSS runs along the bottom edge and
# VDD along the top.

load $cell -silent

set strap    3.5
set base     6.0
set core_x   4.0
set start_x  6.0
set start_y  119.2
set cas_x    50.0
set cas_y    125.0
set filter_x 86.0
set gap_b    6.6

lassign [leaf_size mudgm_core]   - - core_w   core_h
lassign [leaf_size mudgm_filter] - - filter_w -
lassign [leaf_size mudgm_bank]   - - bank_w   bank_h
set bank_x  [expr {$filter_x + $filter_w + $gap_b}]
set bank_y  [expr {$base + $bank_w}]
set width   [expr {$bank_x + $bank_h}]
set height  [expr {$bank_y + 2.0 + $strap}]

# Instance name, leaf, orientation and the point where the leaf's origin
# lands. Turned by 90 degrees, the leaf's (x, y) lands at (x0 + y, y0 - x).
set instances [list \
    xcore  mudgm_core    0  $core_x   $base \
    xstart mudgm_start   0  $start_x  $start_y \
    xcas   mudgm_casbias 0  $cas_x    $cas_y \
    xfilt  mudgm_filter  0  $filter_x $base \
    xbank  mudgm_bank    90 $bank_x   $bank_y]

load $cell
foreach {name leaf orient x y} $instances {
    box values 0 0 0 0
    getcell $leaf $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
    set placed($name) [list $leaf $orient $x $y]
}

# Port rectangle of an instance in the macro's coordinates
proc at {name net} {
    global placed port
    lassign $placed($name) leaf orient x y
    lassign $port($leaf,$net) x0 y0 x1 y1
    if {$orient == 0} {
        return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
    }
    return [list [expr {$x + $y0}] [expr {$y - $x1}] [expr {$x + $y1}] [expr {$y - $x0}]]
}

proc centre_x {name net} {
    lassign [at $name $net] x0 - x1
    return [expr {($x0 + $x1) / 2.0}]
}

proc centre_y {name net} {
    lassign [at $name $net] - y0 - y1
    return [expr {($y0 + $y1) / 2.0}]
}

# ---------------------------------------------------------------------------
#  Supply straps
# ---------------------------------------------------------------------------
# Each strap runs on Metal4 to TopMetal2 with cut fields between them. The
# leaves join them on Metal4 and the chip on TopMetal2.

proc strap {y0 y1} {
    global width
    for {set n 4} {$n < 7} {incr n} {
        field $n 0.5 [expr {$y0 + 0.5}] [expr {$width - 0.5}] [expr {$y1 - 0.5}]
    }
    for {set n 4} {$n <= 7} {incr n} {
        rect m$n 0 $y0 $width $y1
    }
}

set vss_y0 0.0
set vss_y1 $strap
set vdd_y0 [expr {$height - $strap}]
set vdd_y1 $height
strap $vss_y0 $vss_y1
strap $vdd_y0 $vdd_y1
set vss_mid [expr {($vss_y0 + $vss_y1) / 2.0}]
set vdd_mid [expr {($vdd_y0 + $vdd_y1) / 2.0}]

# Metal3 rail of a leaf down into the VSS strap or up into the VDD strap
proc rail_down {x0 x1 top} {
    global vss_y0 vss_y1
    rect m3 $x0 [expr {$vss_y0 + 0.5}] $x1 $top
    field 3 $x0 [expr {$vss_y0 + 0.5}] $x1 [expr {$vss_y1 - 0.5}]
}

proc rail_up {x0 x1 bottom} {
    global vdd_y0 vdd_y1
    rect m3 $x0 $bottom $x1 [expr {$vdd_y1 - 0.5}]
    field 3 $x0 [expr {$vdd_y0 + 0.5}] $x1 [expr {$vdd_y1 - 0.5}]
}

# Filter rails
lassign [at xfilt vss] x0 y0 x1 y1
rail_down $x0 $x1 $y0
lassign [at xfilt vdd] x0 y0 x1 y1
rail_up $x0 $x1 $y1

# Bank rails, vss on Metal3 and vdd on Metal2
lassign [at xbank vss] x0 y0 x1 y1
rail_down $x0 $x1 $y0
lassign [at xbank vdd] x0 y0 x1 y1
rect m2 $x0 $y1 $x1 [expr {$vdd_y1 - 0.5}]
field 2 $x0 [expr {$vdd_y0 + 0.5}] $x1 [expr {$vdd_y1 - 0.5}]
rail_up $x0 $x1 $vdd_y0

# Core vss along its bottom tie, by Metal2 drops clear of the trim pins
set core_vss_y [centre_y xcore vss]
foreach x {10.0 16.0 31.0 43.0 54.0 66.0 72.0} {
    via 1 $x $core_vss_y
    vwire m2 $x $vss_mid $core_vss_y 0.3
    stack $x $vss_mid 2 4
}

# Trunks on Metal5 over the core column, which has no Metal4 or Metal5 of
# its own: vdd up from the core, the start-up and the cascode bias, vss
# down from the start-up and the cascode bias.
proc trunk_up {x y low} {
    global vdd_mid
    stack $x $y $low 5
    vwire m5 $x $y $vdd_mid 0.6
}

proc trunk_down {x y low} {
    global vss_mid
    stack $x $y $low 5
    vwire m5 $x $vss_mid $y 0.6
}

set core_vdd_y [centre_y xcore vdd]
set core_trunks {24.0 28.0 56.0 60.0}
foreach x $core_trunks {
    trunk_up $x $core_vdd_y 1
}
trunk_up   [expr {$start_x + 2.0}]  [centre_y xstart vdd] 1
trunk_down [expr {$start_x + 3.0}]  [centre_y xstart vss] 1
trunk_up   [expr {$cas_x + 2.0}]    [centre_y xcas vdd] 2
trunk_down [expr {$cas_x + 21.5}]   [centre_y xcas vss] 2

# ---------------------------------------------------------------------------
#  Core column
# ---------------------------------------------------------------------------

set core_top [expr {$base + $core_h}]

# vcp: core, start-up and cascode bias on one Metal2 line above the core
set vcp_y    [expr {$core_top + 1.7}]
set vcp_core [centre_x xcore vcp]
set vcp_cas  [expr {[lindex [at xcas vcp] 0] + 0.15}]
set vcp_rise [centre_x xstart vcp]
set vcp_up   44.0
vwire m3 $vcp_core $core_top $vcp_y 0.5
via 2 $vcp_core $vcp_y
hwire m2 $vcp_rise $vcp_cas $vcp_y 0.3
via 2 $vcp_rise $vcp_y
vwire m3 $vcp_rise $vcp_y [expr {[lindex [at xstart vcp] 1] + 0.3}] 0.3
vwire m2 $vcp_cas $vcp_y [lindex [at xcas vcp] 3] 0.3
via 2 $vcp_up $vcp_y

# vn: core pin up to a Metal4 line, down onto the start-up and the cascode
# bias
set vn_y     145.0
set vn_core  [centre_x xcore vn]
set vn_start [centre_x xstart vn]
set vn_cas   [centre_x xcas vn]
vwire m3 $vn_core $core_top $vn_y 0.5
via 3 $vn_core $vn_y
hwire m4 $vn_start $vn_cas $vn_y
set vn_start_y [centre_y xstart vn]
vwire m4 $vn_start $vn_start_y $vn_y 0.3
via 3 $vn_start $vn_start_y
set vn_cas_y [expr {[lindex [at xcas vn] 3] - 0.5}]
vwire m4 $vn_cas $vn_cas_y $vn_y 0.3
stack $vn_cas $vn_cas_y 2 4

# vp: core pin up to the start-up's pin on Metal2
set vp_core  [centre_x xcore vp]
set vp_start_y [centre_y xstart vp]
hwire m2 [lindex [at xstart vp] 0] $vp_core $vp_start_y 0.3
via 2 $vp_core $vp_start_y

# Start-up pins on its right edge out to their rising tracks
set rise(awake) 26.0
set rise(sleep) 27.5
set rise(pd)    29.0
foreach net {awake sleep pd} {
    set y [centre_y xstart $net]
    hwire m2 [expr {[lindex [at xstart $net] 2] - 0.3}] $rise($net) $y 0.3
    via 2 $rise($net) $y
    set low($net) $y
}

# pd: straight up to the top edge on Metal3
vwire m3 $rise(pd) $low(pd) $height 0.3
pin pd m3 [expr {$rise(pd) - 0.15}] [expr {$height - 1.0}] \
    [expr {$rise(pd) + 0.15}] $height 3

# awake: the cascode bias pin up to the run
set cas_awake_x [centre_x xcas awake]
set cas_awake_y [lindex [at xcas awake] 3]

# ---------------------------------------------------------------------------
#  Runs to the filter and the bank
# ---------------------------------------------------------------------------
# Metal4 runs above the core column and over the filter, vp and vcp between
# vdd shields. Each run comes up on Metal3 from its sources.

set run(vcp)   150.0
set run(vp)    152.0
set run(awake) 154.0
set run(sleep) 156.0
set shields   {149.0 151.0 153.0}

# Where each run starts at the left and where it turns down to the bank
set gap_b_x0 [expr {$filter_x + $filter_w}]
set drop(vcp)   [expr {$gap_b_x0 + 1.4}]
set drop(vp)    [expr {$gap_b_x0 + 3.0}]
set drop(awake) [expr {$gap_b_x0 + 4.6}]
set drop(sleep) [expr {$gap_b_x0 + 6.2}]
set left(vcp)   $vcp_up
set left(vp)    $vp_core
set left(awake) 2.5
set left(sleep) 1.5

foreach net {vcp vp awake sleep} {
    hwire m4 $left($net) $drop($net) $run($net)
}

# Risers from the core column
vwire m3 $vcp_up $vcp_y $run(vcp)
via 3 $vcp_up $run(vcp)
vwire m3 $vp_core $core_top $run(vp) 0.5
via 3 $vp_core $run(vp)
foreach net {awake sleep} {
    vwire m3 $rise($net) $low($net) $run($net) 0.3
    via 3 $rise($net) $run($net)
}
vwire m2 $cas_awake_x $cas_awake_y [expr {$cas_awake_y + 1.0}] 0.2
via 2 $cas_awake_x [expr {$cas_awake_y + 1.0}]
vwire m3 $cas_awake_x [expr {$cas_awake_y + 1.0}] $run(awake) 0.3
via 3 $cas_awake_x $run(awake)

# vdd shields, tied to the filter's vdd rail and to the core trunks
set filter_vdd_x [centre_x xfilt vdd]
foreach y $shields {
    hwire m4 $vcp_up [expr {$drop(vcp) - 0.8}] $y 0.4
    via 3 $filter_vdd_x $y
    via 4 [lindex $core_trunks end] $y
}

# awake and sleep down the left channel to the core's pins on Metal1
foreach net {awake sleep} {
    set x $left($net)
    set y [centre_y xcore $net]
    vwire m4 $x $y $run($net)
    stack $x $y 1 4
    hwire m1 $x [expr {[lindex [at xcore $net] 0] + 0.3}] $y 0.3
}

# ---------------------------------------------------------------------------
#  Filter inputs
# ---------------------------------------------------------------------------
# vp, awake and sleep come down between the core and the filter on Metal3,
# vp between vdd shields, and enter the filter's left edge on Metal2.

set gap_a_x0 [expr {$core_x + $core_w}]
set down(vp)    [expr {$gap_a_x0 + 1.6}]
set down(awake) [expr {$gap_a_x0 + 3.2}]
set down(sleep) [expr {$gap_a_x0 + 4.4}]
foreach net {vp awake sleep} {
    set y [centre_y xfilt $net]
    via 3 $down($net) $run($net)
    vwire m3 $down($net) $y $run($net)
    via 2 $down($net) $y
    hwire m2 $down($net) [expr {[lindex [at xfilt $net] 0] + 0.5}] $y 0.3
}
foreach x [list [expr {$down(vp) - 0.8}] [expr {$down(vp) + 0.8}]] {
    vwire m3 $x [expr {[centre_y xfilt vp] - 2.0}] [lindex $shields 1]
    via 3 $x [lindex $shields 1]
}

# ---------------------------------------------------------------------------
#  Bank inputs
# ---------------------------------------------------------------------------
# The runs turn down in the gap between the filter and the bank on Metal4
# and enter the bank's Metal4 pads. The filter's outputs cross the gap on
# Metal3, vpf between vdd shields and vnf and vnr between vss shields.

foreach net {vcp vp awake sleep} {
    set y [centre_y xbank $net]
    vwire m4 $drop($net) $y $run($net)
    hwire m4 $drop($net) [expr {$bank_x + 2.0}] $y 0.5
}

set track(vss0) [expr {$gap_b_x0 + 0.3}]
set track(vnf)  [expr {$gap_b_x0 + 1.1}]
set track(vss1) [expr {$gap_b_x0 + 1.9}]
set track(vnr)  [expr {$gap_b_x0 + 2.7}]
set track(vss2) [expr {$gap_b_x0 + 3.5}]
set track(vdd0) [expr {$gap_b_x0 + 4.3}]
set track(vpf)  [expr {$gap_b_x0 + 5.1}]
set track(vdd1) [expr {$gap_b_x0 + 5.9}]

foreach net {vnf vnr vpf} {
    set y_filter [centre_y xfilt $net]
    set y_bank   [centre_y xbank $net]
    hwire m2 [expr {[lindex [at xfilt $net] 2] - 0.5}] $track($net) $y_filter 0.3
    via 2 $track($net) $y_filter
    vwire m3 $track($net) $y_filter $y_bank
    via 2 $track($net) $y_bank
    set pad_x [expr {$bank_x + 0.5}]
    hwire m2 $track($net) $pad_x $y_bank 0.3
    via 2 $pad_x $y_bank
}
# Each shield widens to 1 um where it meets its strap, for a column of cuts
foreach shield {vss0 vss1 vss2} {
    set x $track($shield)
    vwire m3 $x $vss_y1 [expr {[centre_y xbank vnr] + 2.0}]
    rail_down [expr {$x - 0.5}] [expr {$x + 0.5}] $vss_y1
}
foreach shield {vdd0 vdd1} {
    set x $track($shield)
    vwire m3 $x [expr {[centre_y xfilt vpf] - 1.0}] $vdd_y0
    rail_up [expr {$x - 0.5}] [expr {$x + 0.5}] $vdd_y0
}

# ---------------------------------------------------------------------------
#  Pins
# ---------------------------------------------------------------------------

pin vdd m7 0 $vdd_y0 $width $vdd_y1 1
pin vss m7 0 $vss_y0 $width $vss_y1 2

set index 4
foreach net {trim0 trim1 trim2 trim3} {
    lassign [at xcore $net] x0 y0 x1 y1
    rect m2 $x0 0 $x1 $y1
    pin $net m2 $x0 0 $x1 1.0 $index
    incr index
}

foreach net {isnk0 isnk1 isnk2 isnk3 isrc0 isrc1} {
    lassign [at xbank $net] x0 y0 x1 y1
    pin $net m3 [expr {$width - 1.0}] $y0 $width $y1 $index
    incr index
}

# Nets between the leaves, labelled on the top's own wires for probes
proc tag {name layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] \
        [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
}
tag vn    m4 [expr {($vn_start + $vn_cas) / 2.0}] $vn_y
tag vcp   m2 [expr {($vcp_rise + $vcp_cas) / 2.0}] $vcp_y
foreach net {vp awake sleep} {
    tag $net m4 [expr {$filter_x + 10.0}] $run($net)
}
foreach net {vpf vnf vnr} {
    tag $net m3 $track($net) [expr {([centre_y xfilt $net] + [centre_y xbank $net]) / 2.0}]
}

# ---------------------------------------------------------------------------
#  Output
# ---------------------------------------------------------------------------

select top cell
puts "size [box values]"
file mkdir [file dirname $gdsfile] [file dirname $leffile]
gds write $gdsfile
lef write $leffile -hide

# Magic obstructs TopMetal2 only where the cell draws it. The abstract
# obstructs it over the whole cell between the supply pins instead, so that
# no strap of the chip crosses the filtered MIM plates.
set channel [open $leffile r]
set lines [split [read $channel] \n]
close $channel
set output {}
set skip 0
set inside_obs 0
foreach line $lines {
    if {[regexp {^\s*LAYER (\S+) ;} $line -> layer]} {
        set skip 0
        if {$inside_obs && $layer eq "TopMetal2"} {
            lappend output $line
            lappend output [format "        RECT 0.000 %.3f %.3f %.3f ;" $vss_y1 $width $vdd_y0]
            set skip 1
            continue
        }
    }
    if {[regexp {^\s*OBS} $line]} {
        set inside_obs 1
    } elseif {[regexp {^\s*END\s*$} $line]} {
        set skip 0
    }
    if {!$skip} {
        lappend output $line
    }
}
set channel [open $leffile w]
puts -nonewline $channel [join $output \n]
close $channel
quit -noprompt
