# ---------------------------------------------------------------------------
#  stress.test    hv device list and largest terminal voltages
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set stress_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $stress_root tcl stress.tcl]

proc stressCase {name} {
    set channel [open [file join $::stress_root tests cases $name.spice] r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
#  Device list
# ---------------------------------------------------------------------------

test devices-paths {hv devices below the top, with their PSP paths} -body {
    mudgm::stress::devices [stressCase stress_top] top xdut
} -result [list \
    {n.xdut.xone.xm1.nsg13_hv_nmos leaf_a xm1 sg13_hv_nmos} \
    {n.xdut.xone.xm2.nsg13_hv_pmos leaf_a xm2 sg13_hv_pmos} \
    {n.xdut.xtwo.xma.nsg13_hv_nmos leaf_b xma sg13_hv_nmos} \
    {n.xdut.xtwo.xinner.xm1.nsg13_hv_nmos leaf_a xm1 sg13_hv_nmos} \
    {n.xdut.xtwo.xinner.xm2.nsg13_hv_pmos leaf_a xm2 sg13_hv_pmos}]

test devices-no-top {a missing top is an error} -body {
    mudgm::stress::devices [stressCase stress_top] nokit xdut
} -returnCodes error -result {the netlist has no subcircuit nokit}

test devices-no-hv {a top without hv devices is an error} -body {
    mudgm::stress::devices ".subckt top a\nR1 a 0 1k\n.ends" top xdut
} -returnCodes error -result {no hv device below top}

test devices-open {a subcircuit without .ends is an error} -body {
    mudgm::stress::devices [stressCase stress_open] top xdut
} -returnCodes error -result {subcircuit top has no .ends}

test devices-nodes {an hv device without four nodes is an error} -body {
    mudgm::stress::devices [stressCase stress_three_nodes] top xdut
} -returnCodes error -result {top: xm1 has 3 nodes, 4 expected}

# ---------------------------------------------------------------------------
#  Largest terminal voltages
# ---------------------------------------------------------------------------
# Device 0 in state 1: vgd = 1.0 - 3.0 = -2.0, vdb = 3.0 + 0.2 = 3.2.

set twoDevices {{p0 cell_a m1 sg13_hv_nmos} {p1 cell_b m2 sg13_hv_pmos}}

test worst-known {largest magnitude of each voltage and its state} -body {
    mudgm::stress::worst $::twoDevices {
        {0 0 1.0 0.5 0.0} {1 0 3.0 1.0 0.2}
        {0 1 -0.3 -2.5 0.0} {1 1 -0.1 -0.6 -0.4}
    }
} -result {{cell_a m1 sg13_hv_nmos {3.0 1} {1.0 1} {2.0 1} {3.2 1} {0.2 1}} {cell_b m2 sg13_hv_pmos {0.3 0} {2.5 0} {2.2 0} {0.5 1} {0.4 1}}}

test worst-missing {a device without a row is an error} -body {
    mudgm::stress::worst $::twoDevices {{0 0 1.0 0.5 0.0}}
} -returnCodes error -result {device m2 of cell_b has no row}

test worst-index {a row naming no device is an error} -body {
    mudgm::stress::worst $::twoDevices {{0 2 1.0 0.5 0.0}}
} -returnCodes error -result {row names device 2, outside 0 to 1}

cleanupTests
