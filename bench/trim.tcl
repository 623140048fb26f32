#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
#  trim.tcl    trim code search and replica gm over temperature
# ---------------------------------------------------------------------------

set root [pwd]
source [file join $root tcl trim.tcl]
source [file join $root tcl spice_results.tcl]

set target_ua  20.0
set starved_ua 16.0
set unsettled_v 1e-3
set probes {
    i(v.xtb.xsink0.vsense) i(v.xtb.xsink1.vsense)
    i(v.xtb.xsink2.vsense) i(v.xtb.xsink3.vsense)
    i(v.xtb.xsrc0.vsense)  i(v.xtb.xsrc1.vsense)
}
# The replica consumer is an lv NMOS for mudgm and an hv NMOS for mudgm_hv.
if {[info exists env(SIGNOFF_VDDL)]} {
    set gm_probe @n.xtb.xsrc0.xinput.nsg13_hv_nmos\[gm\]
} else {
    set gm_probe @n.xtb.xsrc0.xinput.nsg13_lv_nmos\[gm\]
}

proc fail {message} {
    puts stderr "trim: $message"
    exit 1
}

# ---------------------------------------------------------------------------
#  Environment
# ---------------------------------------------------------------------------

if {[catch {
    mudgm::spice::require_env {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR
        SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_CORNER} \
        {SIGNOFF_HEADER SIGNOFF_NETLIST}
} message]} {
    fail $message
}
set work [file normalize $env(SIGNOFF_DIR)]
file mkdir $work
set context "corner $env(SIGNOFF_CORNER), $env(SIGNOFF_VDD) V"

# ---------------------------------------------------------------------------
#  Deck and ngspice run
# ---------------------------------------------------------------------------

proc write_deck {name title code control} {
    global env root work
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts $channel $title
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
    puts $channel ".options method=gear"
    puts $channel ".param code=$code"
    puts $channel "vsupply supply 0 {vdd}"
    puts $channel "vload   load   0 {vdd}"
    puts $channel "xtb supply load s0 s1 s2 s3 s4 s5 mudgm_fixture code={code}"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    # The gear method and 200 us fallback operating point of signoff/mudgm.toml
    puts $channel "optran 1 1 1 100n 200u 0"
    puts $channel [string trim $control]
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    return $path
}

# Runs a deck and returns its rows. ngspice writes the log itself (-o) to keep
# its stdout and stderr in order, because a shell redirection lets a warning
# split an echoed row. The banner it still prints is kept out of stdout, which
# carries only the figures.
proc simulate {name title code control tag width} {
    global work
    set deck [write_deck $name $title $code $control]
    set log  [file join $work $name.log]
    file delete $log
    if {[catch {exec ngspice -b -o $log $deck 2>@1} output]} {
        set reason "[lindex [split [string trim $output] \n] end], see $log"
        catch {mudgm::spice::read_rows $log $tag $width} reason
        fail "ngspice failed on $deck: $reason"
    }
    if {[catch {mudgm::spice::read_rows $log $tag $width} rows]} {
        fail $rows
    }
    return $rows
}

# ---------------------------------------------------------------------------
#  Sixteen codes at the header's temperature
# ---------------------------------------------------------------------------

# Each row ends with the drops across the two filter resistors, which only
# a DC solution holds to leakage level.
set echoed [join [lmap probe $probes {string cat "\$&" $probe}]]
set rows [simulate codes "mudgm trim codes, $context, $env(SIGNOFF_TEMP) C" 0 "
let code = 0
while code < 16
  alterparam code = \$&code
  reset
  op
  let offset_p = v(xtb.xdut.xgen.vpf) - v(xtb.xdut.xgen.vp)
  let offset_n = v(xtb.xdut.xgen.vnf) - v(xtb.xdut.xgen.vnr)
  echo trimrow \$&code $echoed \$&offset_p \$&offset_n
  let code = code + 1
end
" trimrow 9]

set log [file join $work codes.log]
if {[llength $rows] != 16} {
    fail "$log holds [llength $rows] trimrow lines, 16 expected"
}
foreach row $rows {
    foreach volts [lrange $row 7 8] {
        if {abs($volts) >= $unsettled_v} {
            fail "code [lindex $row 0] is not a DC solution: a filter\
                    resistor drops [format %.3f [expr {1e3 * $volts}]] mV\
                    (see $log)"
        }
    }
}
set rows [lmap row $rows {lrange $row 0 6}]
if {[catch {
    set table [mudgm::trim::table $rows 0]
    set code  [mudgm::trim::pick $table $target_ua]
    set steps [mudgm::trim::steps $table]
} message]} {
    fail "$log: $message"
}

foreach row $rows {
    if {[lindex $row 0] == $code} {
        set picked [lmap ampere [lrange $row 1 end] {expr {1e6 * $ampere}}]
    }
}
foreach current $picked {
    if {$current < $starved_ua} {
        fail "an output carries [format %.3f $current] uA at code $code,\
                below $starved_ua uA, so the generator is dead or starved\
                (see $log)"
    }
}

# ---------------------------------------------------------------------------
#  Replica gm over temperature at the picked code
# ---------------------------------------------------------------------------

# The sweep steps by 1 C so that 27 C is a point of the grid.
set rows [simulate temperature "mudgm replica gm over temperature, $context" $code "
save $gm_probe
dc temp 0 110 1
let celsius = \"temp-sweep\"
let gm = $gm_probe
let index = 0
while index < length(gm)
  let point = celsius\[index\]
  let value = gm\[index\]
  echo gmrow \$&point \$&value
  let index = index + 1
end
" gmrow 2]

set log [file join $work temperature.log]
set temperatures [lmap row $rows {lindex $row 0}]
if {[llength $rows] != 111 || abs([lindex $temperatures 0]) > 1e-6
        || abs([lindex $temperatures end] - 110) > 1e-6} {
    fail "$log does not hold a sweep of 0 to 110 C in 111 points"
}
set reference ""
foreach row $rows {
    lassign $row celsius gm
    if {$gm <= 0} {
        fail "$log shows a gm of $gm at $celsius C"
    }
    if {abs($celsius - 27) < 1e-6} {
        set reference $gm
    }
}
if {$reference eq ""} {
    fail "$log has no point at 27 C"
}
set deviation 0.0
foreach row $rows {
    set deviation [expr {max($deviation, abs([lindex $row 1] / $reference - 1))}]
}

# ---------------------------------------------------------------------------
#  Figures
# ---------------------------------------------------------------------------

puts "code = $code"
foreach current $picked {
    puts [format "iout_ua = %.4f" $current]
}
foreach step $steps {
    puts [format "step_pct = %.3f" $step]
}
puts [format "gm_dev_pct = %.3f" [expr {100 * $deviation}]]
