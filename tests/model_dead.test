# ---------------------------------------------------------------------------
#  model_dead.test    model bench on a generator held dead
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests model_dead]

# In place of the start-up, 1 ohm clamps hold vp at vdd and vn at vss, and
# awake and sleep at their levels with PD low, so every output stays in the
# all-off state. The header stands in for the one of the tt corner, which
# sets vddl for mudgm_hv.
proc deadCase {variant} {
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
    if {$variant eq "mudgm_hv"} {
        puts $channel ".param vdd=3.3 trim=8 vddl=1.2"
        set prefix mudgm_hv
        set ports "vdd vddl vss vp vcp vn pd awake sleep"
    } else {
        puts $channel ".param vdd=1.2 trim=8"
        set prefix mudgm
        set ports "vdd vss vp vcp vn pd awake sleep"
    }
    close $channel

    set channel [open [file join $work cells.spice] w]
    foreach cell {core casbias filter bank} {
        set netlist [open [file join $root build xschem ${prefix}_$cell.spice] r]
        puts $channel [read $netlist]
        close $netlist
    }
    puts $channel ".subckt ${prefix}_start $ports"
    puts $channel "rclamp_p vp vdd 1"
    puts $channel "rclamp_n vn vss 1"
    puts $channel "rawake awake vdd 1"
    puts $channel "rsleep sleep vss 1"
    puts $channel ".ends"
    close $channel
}

# Runs the model bench on the case with the given environment and returns
# whether it exited non-zero, with what it wrote to stderr. The variables
# are set for the one run and then restored.
proc runBench {variant args} {
    global env root work
    set settings [list \
        SIGNOFF_HEADER     [file join $work header.spice] \
        SIGNOFF_NETLIST    [file join $work cells.spice] \
        SIGNOFF_DIR        [file join $work run] \
        SIGNOFF_VDD        1.2 \
        SIGNOFF_VDDL       "" \
        SIGNOFF_CORNER     tt \
        SIGNOFF_PROCESS    tt \
        SPICE_USERINIT_DIR $work \
        PDK                ihp-sg13g2]
    if {$variant eq "mudgm_hv"} {
        dict set settings SIGNOFF_VDD 3.3
        dict set settings SIGNOFF_VDDL 1.2
    }
    set settings [dict merge $settings $args]
    set saved {}
    dict for {name value} $settings {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
        if {$value eq ""} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    cd $root
    set refused [catch {
        exec tclsh [file join $root bench model.tcl] 2> [file join $work stderr.txt]
    }]
    dict for {name value} $settings {
        if {[dict exists $saved $name]} {
            set env($name) [dict get $saved $name]
        } else {
            unset -nocomplain env($name)
        }
    }
    set channel [open [file join $work stderr.txt] r]
    set text [read $channel]
    close $channel
    return [list $refused $text]
}

test model-dead {every point of a dead generator is voided} -setup {
    deadCase mudgm
} -body {
    lassign [runBench mudgm] refused text
    list $refused [regexp {fit\.log: 63 void points} $text] \
        [regexp -all -line {^code [0-9]+ at .* C and .* V: output 0 carries} $text]
} -result {1 1 63}

test model-dead-hv {every point of a dead mudgm_hv is voided over its VDDH range} -setup {
    deadCase mudgm_hv
} -body {
    lassign [runBench mudgm_hv] refused text
    list $refused [regexp {fit\.log: 63 void points} $text] \
        [regexp -all -line {^code [0-9]+ at .* C and (2\.97|3\.3|3\.63) V: output 0 carries} $text]
} -result {1 1 63}

test model-supply-hv {a corner of mudgm_hv at a 1.2 V supply is refused} -setup {
    deadCase mudgm_hv
} -body {
    lassign [runBench mudgm_hv SIGNOFF_VDD 1.2] refused text
    list $refused [string trim $text]
} -result {1 {model: corner supply "1.2" V is not one of 2.97 3.3 3.63}}

cleanupTests
