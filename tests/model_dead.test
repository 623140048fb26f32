# ---------------------------------------------------------------------------
#  model_dead.test    model bench on a generator held dead
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests model_dead]

# In place of the start-up, 1 ohm clamps hold vp at vdd and vn at vss, and
# awake and sleep at their levels with PD low, so every output stays in the
# all-off state. The header stands in for the one
# of the tt corner.
proc deadCase {} {
    global env root work
    file delete -force $work
    file mkdir $work
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    file copy [file join $models .spiceinit] [file join $work .spiceinit]

    set channel [open [file join $work header.spice] w]
    foreach {file section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt
                            cornerRES.lib res_typ cornerCAP.lib cap_typ} {
        puts $channel ".lib [file join $models models $file] $section"
    }
    puts $channel ".temp 27"
    puts $channel ".param vdd=1.2 trim=8"
    close $channel

    set channel [open [file join $work cells.spice] w]
    foreach cell {mudgm_core mudgm_casbias mudgm_filter mudgm_bank} {
        set netlist [open [file join $root build xschem $cell.spice] r]
        puts $channel [read $netlist]
        close $netlist
    }
    puts $channel ".subckt mudgm_start vdd vss vp vcp vn pd awake sleep"
    puts $channel "rclamp_p vp vdd 1"
    puts $channel "rclamp_n vn vss 1"
    puts $channel "rawake awake vdd 1"
    puts $channel "rsleep sleep vss 1"
    puts $channel ".ends"
    close $channel
}

# Runs the model bench on the case and returns whether it exited non-zero,
# with what it wrote to stderr.
proc runBench {} {
    global env root work
    set saved [array get env]
    array set env [list \
        SIGNOFF_HEADER     [file join $work header.spice] \
        SIGNOFF_NETLIST    [file join $work cells.spice] \
        SIGNOFF_DIR        [file join $work run] \
        SIGNOFF_VDD        1.2 \
        SIGNOFF_CORNER     tt \
        SIGNOFF_PROCESS    tt \
        SPICE_USERINIT_DIR $work \
        PDK                ihp-sg13g2]
    cd $root
    set refused [catch {
        exec tclsh [file join $root bench model.tcl] 2> [file join $work stderr.txt]
    }]
    array unset env
    array set env $saved
    set channel [open [file join $work stderr.txt] r]
    set text [read $channel]
    close $channel
    return [list $refused $text]
}

test model-dead {every point of a dead generator is voided} -setup {
    deadCase
} -body {
    lassign [runBench] refused text
    list $refused [regexp {fit\.log: 63 void points} $text] \
        [regexp -all -line {^code [0-9]+ at .* C and .* V: output 0 carries} $text]
} -result {1 1 63}

cleanupTests
