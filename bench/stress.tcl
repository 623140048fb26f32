#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
#  stress.tcl    largest terminal voltages of mudgm_hv's hv devices
# ---------------------------------------------------------------------------

set root [pwd]
source [file join $root tcl stress.tcl]
source [file join $root tcl spice_results.tcl]

set alive_a 16e-6

# Operating points, each {NAME CODE PD VDDL_ON SINK_V SOURCE_V}. A level of
# -1 puts the pins at VDDH. Pins at the rails lie outside the compliance
# range and give each output stack its largest voltage.
set states {
    {running_pins_low      trim 0 1 0.6   0.6}
    {running_pins_high     trim 0 1 2.37  2.37}
    {running_pins_at_rails trim 0 1 -1    0}
    {powerdown_midpoints   trim 1 1 1.485 1.485}
    {powerdown_at_rails    trim 1 1 -1    0}
    {vddl_absent_code_0    0    0 0 1.485 1.485}
}

proc fail {message} {
    puts stderr "stress: $message"
    exit 1
}

# ---------------------------------------------------------------------------
#  Environment
# ---------------------------------------------------------------------------

if {[catch {
    mudgm::spice::require_env {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR
        SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_VDDL SIGNOFF_TRIM} \
        {SIGNOFF_HEADER SIGNOFF_NETLIST} "; the bench serves mudgm_hv only"
} message]} {
    fail $message
}
set work [file normalize $env(SIGNOFF_DIR)]
file mkdir $work
set top [file join $root spice mudgm_hv.spice]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

if {[catch {
    mudgm::stress::devices \
            "[slurp $env(SIGNOFF_NETLIST)]\n[slurp $top]" mudgm_hv xdut
} devices]} {
    fail $devices
}

# ---------------------------------------------------------------------------
#  Deck
# ---------------------------------------------------------------------------

set deck [file join $work stress.sp]
set channel [open $deck w]
puts $channel "mudgm_hv terminal voltages, corner $env(SIGNOFF_CORNER)"
foreach include [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $top] {
    puts $channel ".include [file normalize $include]"
}
puts $channel ".options method=gear"
puts $channel ".param vddl=$env(SIGNOFF_VDDL) code=$env(SIGNOFF_TRIM)"
puts $channel ".param powerdown=0 vddl_on=1 sink_v=0.6 source_v=0.6"
puts $channel "vvddh vddh 0 {vdd}"
puts $channel "vvddl vddl 0 {vddl * vddl_on}"
puts $channel "vpd   pd   0 {vddl * vddl_on * powerdown}"
foreach bit {0 1 2 3} {
    set weight [expr {1 << $bit}]
    puts $channel "vtrim$bit trim$bit 0\
            {vddl * vddl_on * (floor(code / $weight) - 2 * floor(code / [expr {2 * $weight}]))}"
}
foreach pin {0 1 2 3} {
    puts $channel "vsink$pin isnk$pin 0 {sink_v < 0 ? vdd : sink_v}"
}
foreach pin {0 1} {
    puts $channel "vsource$pin isrc$pin 0 {source_v}"
}
puts $channel "xdut vddh vddl 0 pd trim0 trim1 trim2 trim3 isnk0 isnk1 isnk2 isnk3\
        isrc0 isrc1 mudgm_hv"
puts $channel ".control"
puts $channel "set num_threads=1"
puts $channel "optran 1 1 1 100n 200u 0"
set number 0
foreach state $states {
    lassign $state name code powerdown vddl_on sink_v source_v
    if {$code eq "trim"} {
        set code $env(SIGNOFF_TRIM)
    }
    puts $channel "alterparam code = $code"
    puts $channel "alterparam powerdown = $powerdown"
    puts $channel "alterparam vddl_on = $vddl_on"
    puts $channel "alterparam sink_v = $sink_v"
    puts $channel "alterparam source_v = $source_v"
    puts $channel "reset"
    puts $channel "op"
    puts $channel "let sink_a = -i(vsink0)"
    puts $channel "let source_a = i(vsource0)"
    puts $channel "echo staterow $number \$&sink_a \$&source_a"
    set index 0
    foreach device $devices {
        set path [lindex $device 0]
        puts $channel "echo stressrow $number $index\
                \$&@$path\[vds\] \$&@$path\[vgs\] \$&@$path\[vsb\]"
        incr index
    }
    incr number
}
puts $channel ".endc"
puts $channel ".end"
close $channel

set log [file join $work stress.log]
file delete $log
if {[catch {exec ngspice -b -o $log $deck 2>@1} output]} {
    fail "ngspice failed on $deck: [lindex [split [string trim $output] \n] end], see $log"
}
if {[catch {mudgm::spice::read_rows $log staterow 3} currents]
        || [catch {mudgm::spice::read_rows $log stressrow 5} rows]} {
    fail [expr {[info exists rows] ? $rows : $currents}]
}
if {[llength $currents] != [llength $states]
        || [llength $rows] != [llength $states] * [llength $devices]} {
    fail "$log holds [llength $currents] states and [llength $rows] device rows,\
            [llength $states] and [expr {[llength $states] * [llength $devices]}] expected"
}

# A running state that sits in the loop's dead state would understate the
# stress, so each must carry its outputs.
foreach row $currents {
    lassign $row number sink_a source_a
    set name [lindex $states [expr {int($number)}] 0]
    if {[string match running_pins_low $name] || [string match running_pins_high $name]
            || [string match vddl_absent* $name]} {
        if {$sink_a < $alive_a || $source_a < $alive_a} {
            fail "state $name carries [format %.2f [expr {1e6 * $sink_a}]] uA in a sink\
                    and [format %.2f [expr {1e6 * $source_a}]] uA in a source, so the loop is dead"
        }
    }
}

# ---------------------------------------------------------------------------
#  Table
# ---------------------------------------------------------------------------

if {[catch {mudgm::stress::worst $devices $rows} worst]} {
    fail "$log: $worst"
}
puts "stress at corner $env(SIGNOFF_CORNER), VDDH $env(SIGNOFF_VDD) V, VDDL $env(SIGNOFF_VDDL) V,\
        code $env(SIGNOFF_TRIM) (schematic leaves of signoff's netlist)"
puts "states: [join [lmap state $states {lindex $state 0}] {, }]"
puts [format "%-18s %-8s %-13s %-28s %-28s %-28s %-28s %-28s" \
        cell device model |vds| |vgs| |vgd| |vdb| |vsb|]
set largest {0 0 0 0 0}
foreach entry $worst {
    set line [format "%-18s %-8s %-13s" {*}[lrange $entry 0 2]]
    set position 0
    foreach pair [lrange $entry 3 end] {
        lassign $pair volts state
        set name [lindex $states [expr {int($state)}] 0]
        append line [format " %5.3f %-22s" $volts $name]
        if {$volts > [lindex $largest $position]} {
            lset largest $position $volts
        }
        incr position
    }
    puts $line
}
foreach terminal $mudgm::stress::terminals volts $largest {
    puts "largest_${terminal}_v = [format %.4f $volts]"
}
