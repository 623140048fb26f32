#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
#  model.tcl    real-number model against the transistors
# ---------------------------------------------------------------------------

set root [pwd]
source [file join $root tcl model.tcl]
source [file join $root tcl spice_results.tcl]

# The dead states carry a few nA. Live points at low codes and 0 C sit near
# 14 uA at slow, so the 16 uA guard of the locked-code benches does not apply.
set dead_a      5e-6
set unsettled_v 1e-3
set probes {
    i(v.xtb.xsink0.vsense) i(v.xtb.xsink1.vsense)
    i(v.xtb.xsink2.vsense) i(v.xtb.xsink3.vsense)
    i(v.xtb.xsrc0.vsense)  i(v.xtb.xsrc1.vsense)
}
set sources [lmap name {mudgm.sv mudgm_tb.sv} {file join $root model $name}]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# ---------------------------------------------------------------------------
#  Environment
# ---------------------------------------------------------------------------

if {[catch {
    mudgm::spice::require_env {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR
        SIGNOFF_VDD SIGNOFF_CORNER} \
        {SIGNOFF_HEADER SIGNOFF_NETLIST}
} message]} {
    fail $message
}
foreach tool {ngspice iverilog vvp verilator} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
set work [file normalize $env(SIGNOFF_DIR)]
file mkdir $work

# The corners of mudgm_hv set vddl, and the fit and the grid then take its
# VDDH range.
if {[info exists env(SIGNOFF_VDDL)]} {
    set variant mudgm_hv
} else {
    set variant mudgm
}
set supplies [mudgm::model::select $variant]
lassign $supplies low nominal high

# The supply sweep steps from the end nearer the corner's supply to the
# other through the nominal supply, so the corner's own supply must be one of
# its points.
set vnom $env(SIGNOFF_VDD)
set found 0
foreach vdd $supplies {
    if {[string is double -strict $vnom] && abs($vnom - $vdd) < 1e-4} {
        set vnom $vdd
        set found 1
    }
}
if {!$found} {
    fail "corner supply \"$env(SIGNOFF_VDD)\" V is not one of $supplies"
}
set step [format %.4g [expr {$nominal - $low}]]
if {$vnom > $nominal} {
    set sweep "$high $low -$step"
} else {
    set sweep "$low $high $step"
}
set context "corner $env(SIGNOFF_CORNER), process $env(SIGNOFF_PROCESS)"

# ---------------------------------------------------------------------------
#  Transistor runs
# ---------------------------------------------------------------------------

# Each code starts from a cold operating point at 27 C, where every corner
# solves it, and walks out to 110 C and down to 0 C in steps. The load of
# the sink consumers follows the swept supply.
proc write_deck {name codes} {
    global env root work probes sweep context supplies variant
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts $channel "$variant model points, $context"
    # The corners of mudgm_hv set vddl, which selects mudgm_hv in the
    # fixture. ngspice expands both branches of the fixture's .if blocks, so
    # the other generator's schematic leaves are included as well, and only
    # those: signoff's netlist holds this generator's.
    if {[info exists env(SIGNOFF_VDDL)]} {
        set other mudgm_leaves.spice
    } else {
        set other mudgm_hv_leaves.spice
    }
    foreach include [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            [file join $root spice mudgm.spice] \
            [file join $root spice mudgm_hv.spice] \
            [file join $root build xschem $other] \
            [file join $root bench fixture.spice]] {
        puts $channel ".include [file normalize $include]"
    }
    # The fixture's default vddl of 0 must not override the header's.
    if {[info exists env(SIGNOFF_VDDL)]} {
        puts $channel ".param vddl=$env(SIGNOFF_VDDL)"
    }
    # Each sweep starts from a fresh operating point, which ngspice accepts
    # within its relative tolerance. At the default of 1e-3, mudgm_hv's
    # first point at code 2, 2.97 V and tt sat 1.1 % below the solution
    # that the sweep reached from 3.3 V; at 1e-5 the two agree.
    puts $channel ".options method=gear reltol=1e-5"
    puts $channel ".param code=[lindex $codes 0]"
    puts $channel "vsupply supply 0 {vdd}"
    puts $channel "eload   load   0 supply 0 1"
    puts $channel "xtb supply load s0 s1 s2 s3 s4 s5 mudgm_fixture code={code}"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    # The gear method and 200 us fallback operating point of signoff/mudgm.toml
    puts $channel "optran 1 1 1 100n 200u 0"
    puts $channel "save [join $probes] v(supply) v(xtb.xdut.xgen.vpf) v(xtb.xdut.xgen.vp)\
            v(xtb.xdut.xgen.vnf) v(xtb.xdut.xgen.vnr)"
    foreach code $codes {
        puts $channel "alterparam code = $code"
        foreach {tag start step} {warmrow 27 20.75 coldrow 27 -13.5} {
            set stop [expr {$step > 0 ? 110 : 0}]
            puts $channel [string trim "
reset
dc vsupply $sweep temp $start $stop $step
let offset_p = v(xtb.xdut.xgen.vpf) - v(xtb.xdut.xgen.vp)
let offset_n = v(xtb.xdut.xgen.vnf) - v(xtb.xdut.xgen.vnr)
let supply = v(supply)
let index = 0
while index < length(supply)
  let celsius = $start + $step * floor(index / [llength $supplies])
  let volts = supply\[index\]
  let drop_p = offset_p\[index\]
  let drop_n = offset_n\[index\]
  [join [lmap probe $probes {format {let %s = %s[index]} [Name $probe] $probe}] "\n  "]
  echo $tag $code \$&celsius \$&volts [join [lmap probe $probes {string cat "\$&" [Name $probe]}]] \$&drop_p \$&drop_n
  let index = index + 1
end"]
        }
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    return $path
}

# A vector name for each probe
proc Name {probe} {
    regexp {x(sink|src)([0-9])} $probe -> kind index
    return "out_$kind$index"
}

# Runs a deck and returns the points it solved. Rows of the cold sweep at
# 27 C repeat the warm sweep's first cold start and are dropped.
proc simulate {name codes} {
    global work dead_a unsettled_v
    set deck [write_deck $name $codes]
    set log  [file join $work $name.log]
    file delete $log
    if {[catch {exec ngspice -b -o $log $deck 2>@1} output]} {
        set reason "[lindex [split [string trim $output] \n] end], see $log"
        catch {mudgm::spice::read_rows $log warmrow 11} reason
        fail "ngspice failed on $deck: $reason"
    }
    if {[catch {
        set warm [mudgm::spice::read_rows $log warmrow 11]
        set cold [mudgm::spice::read_rows $log coldrow 11]
    } message]} {
        fail $message
    }
    set count [llength $codes]
    if {[llength $warm] != 15 * $count || [llength $cold] != 9 * $count} {
        fail "$log holds [llength $warm] warm and [llength $cold] cold rows,\
                [expr {15 * $count}] and [expr {9 * $count}] expected"
    }
    set rows $warm
    foreach row $cold {
        if {abs([lindex $row 1] - 27) > 1e-3} {
            lappend rows $row
        }
    }
    if {[catch {mudgm::model::judge $rows $dead_a $unsettled_v $log} points]} {
        fail $points
    }
    return $points
}

# ---------------------------------------------------------------------------
#  Fit
# ---------------------------------------------------------------------------

set points [simulate fit {0 8 15}]
if {[catch {mudgm::model::fit $points $vnom} figures]} {
    fail "fitting run: $figures"
}
set fit_path [file join $work fit.txt]
set channel [open $fit_path w]
puts $channel [join [dict values $figures]]
close $channel

# ---------------------------------------------------------------------------
#  Comparison grid on the transistors
# ---------------------------------------------------------------------------

set points [simulate grid {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}]
if {[catch {mudgm::model::on_grid $points} reference]} {
    fail $reference
}
set points_path [file join $work points.txt]
set channel [open $points_path w]
foreach point $reference {
    lassign $point code celsius vdd
    puts $channel "$code $celsius $vdd"
}
close $channel

# ---------------------------------------------------------------------------
#  Model in Icarus and in Verilator
# ---------------------------------------------------------------------------

proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[lindex $args 0] failed ($message), see $log"
    }
}

proc model_table {simulator} {
    global work fit_path points_path reference
    set path [file join $work $simulator.txt]
    file delete $path
    switch $simulator {
        icarus    {set command [list vvp -n [file join $work model.vvp]]}
        verilator {set command [list [file join $work verilator Vmudgm_tb]]}
    }
    run_logged [file join $work $simulator.log] {*}$command \
        +fit=$fit_path +points=$points_path +out=$path
    if {[catch {
        set table [mudgm::model::read_table $path 9]
        mudgm::model::compare $reference $table
    } result]} {
        fail "$simulator: $result"
    }
    return $result
}

run_logged [file join $work iverilog.log] \
    iverilog -g2012 -Wall -o [file join $work model.vvp] {*}$sources
run_logged [file join $work verilate.log] \
    verilator --binary --build-jobs 1 --top-module mudgm_tb \
    -Mdir [file join $work verilator] {*}$sources

set icarus    [model_table icarus]
set verilator [model_table verilator]

# ---------------------------------------------------------------------------
#  Figures
# ---------------------------------------------------------------------------

puts "fit: [join [lmap {key value} $figures {format %s=%.6g $key $value}]]"
foreach simulator {icarus verilator} {
    lassign [set $simulator] worst signed where output
    puts [format "%s worst: %+.3f %% at %s, output %d" $simulator $signed $where $output]
}
puts [format "icarus_err_pct = %.3f" [lindex $icarus 0]]
puts [format "verilator_err_pct = %.3f" [lindex $verilator 0]]
