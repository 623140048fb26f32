# ---------------------------------------------------------------------------
#  noise_split.test    output noise split by block
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set noise_root [file dirname [file dirname [file normalize [info script]]]]
set noise_script [file join $noise_root tcl noise_split.tcl]
source $noise_script

proc noiseCase {name} {
    return [file join $::noise_root tests cases $name]
}

# Block noise of one class in nA, blocks in the printed order, then total
proc splitNa {name class} {
    set listing [dict get [mudgm::noise::read_log [noiseCase $name]] $class]
    set split [mudgm::noise::by_block $listing]
    return [lmap key {core startup cascode filter reference output bench total} {
        expr {1e9 * [dict get $split $key]}
    }]
}

# Lists of numbers compared within 1e-9
proc noiseNumbersMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($want - $got) > 1e-9} {
            return 0
        }
    }
    return 1
}
customMatch noise noiseNumbersMatch

# Lists compared element by element, so that a result can span lines
proc noiseListsMatch {expected actual} {
    expr {[list {*}$expected] eq [list {*}$actual]}
}
customMatch noiseList noiseListsMatch

# Runs the script as signoff does, on a case copied to run.log
proc runPost {name} {
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $temporary noise_split_[pid]]
    file mkdir $folder
    file copy -force [noiseCase $name] [file join $folder run.log]
    set status [catch {
        exec env SIGNOFF_DIR=$folder [info nameofexecutable] $::noise_script 2>@1
    } output]
    file delete -force $folder
    return [list $status $output]
}

# ---------------------------------------------------------------------------
#  Known answers
# ---------------------------------------------------------------------------

test split-known-sink {components of 3 and 4 nA in the core give 5 nA} -body {
    splitNa noise_split_known.txt sink
} -match noise -result {5 0 0 0 0 0 0 5}

test split-known-source {output device and supply resistor in their blocks} -body {
    splitNa noise_split_known.txt source
} -match noise -result {0 0 0 0 0 8 6 10}

test split-known-check {blocks that add up to onoise_total give a check of 0} -body {
    set listing [dict get [mudgm::noise::read_log [noiseCase noise_split_known.txt]] sink]
    dict get [mudgm::noise::by_block $listing] check_pct
} -match noise -result 0

test split-order {blocks and classes in either order give the same split} -body {
    list {*}[splitNa noise_split_order_ab.txt sink] \
        {*}[splitNa noise_split_order_ab.txt source]
} -match noise -result [list {*}[splitNa noise_split_order_ba.txt sink] \
    {*}[splitNa noise_split_order_ba.txt source]]

test split-order-values {the order case itself} -body {
    splitNa noise_split_order_ab.txt sink
} -match noise -result {3 0 0 4 0 0 0 5}

test split-space {component names holding spaces} -body {
    splitNa noise_split_space.txt sink
} -match noise -result {0 0 0 5 0 0 0 5}

# ---------------------------------------------------------------------------
#  Components
# ---------------------------------------------------------------------------

test components-device-line {a device line followed by its components is dropped} -body {
    mudgm::noise::components {
        {n.x.m1.nsg13_lv_nmos 1.5e-4} {n.x.m1.nsg13_lv_nmos_idid 3e-9}
        {r1 6e-9} {r1_thermal 6e-9} {r1_1overf 0}
    }
} -result {{n.x.m1.nsg13_lv_nmos_idid 3e-9} {r1_thermal 6e-9} {r1_1overf 0}}

test components-repeated {a repeated component name is kept each time} -body {
    llength [mudgm::noise::components {
        {n.m1.nsg13_lv_nmos_flicker 0} {n.m1.nsg13_lv_nmos_flicker 4e-9}
    }]
} -result 2

test components-lone {a generator without components stands for itself} -body {
    mudgm::noise::components {{n.xtb.xsink0.xinput.nsg13_lv_pmos 2e-9}}
} -result {{n.xtb.xsink0.xinput.nsg13_lv_pmos 2e-9}}

# ---------------------------------------------------------------------------
#  Blocks
# ---------------------------------------------------------------------------

test block-each {one generator of every block} -body {
    lmap name {
        n.xtb.xdut.xgen.xcore.xrb[12].nr1_body\ thermal\ noise
        n.xtb.xdut.xgen.xstart.xmsd1.nsg13_lv_nmos_idid
        n.xtb.xdut.xgen.xcas.xrp.nr1_body\ 1/f\ noise
        r.xtb.xdut.xgen.xfilt.xcn1.r1_thermal
        n.xtb.xdut.xgen.xbank.xmprc.nsg13_lv_pmos_idid
        n.xtb.xdut.xgen.xbank.xmnr.nsg13_lv_nmos_flicker
        n.xtb.xdut.xgen.xbank.xmoc3.nsg13_lv_nmos_idid
        n.xtb.xdut.xgen.xbank.xmpoc1.nsg13_lv_pmos_igs
        n.xtb.xsink2.xinput.nsg13_lv_pmos_idid
        r.xtb.rsupply_thermal
        r.xtb.xtrim.rbit0_1overf
    } {mudgm::noise::block_of $name}
} -result {core startup cascode filter reference reference output output bench bench bench}

test block-park {power-down devices of the bank in the blocks that they serve} -body {
    lmap name {
        n.xtb.xdut.xgen.xbank.xmpdn2.nsg13_lv_pmos_flicker
        n.xtb.xdut.xgen.xbank.xmpdp1.nsg13_lv_nmos_idid
        n.xtb.xdut.xgen.xbank.xmpdvnrt.nsg13_lv_nmos_idid
        n.xtb.xdut.xgen.xcore.xmpdvp.nsg13_lv_pmos_idid
        n.xtb.xdut.xgen.xfilt.xmpdvnf2.nsg13_lv_nmos_idid
    } {mudgm::noise::block_of $name}
} -result {output output reference core filter}

test block-unknown-dut {a generator inside the generator but in no block} -body {
    mudgm::noise::block_of n.xtb.xdut.xgen.xbank.xmspare.nsg13_lv_nmos_idid
} -returnCodes error -match glob -result {*xmspare* belongs to no block*}

test block-top-level {a generator outside the fixture} -body {
    mudgm::noise::block_of r1_thermal
} -returnCodes error -match glob -result {*"r1_thermal" belongs to no block*}

test block-in-log {a log with a generator in no block} -body {
    set listing [dict get [mudgm::noise::read_log [noiseCase noise_split_no_block.txt]] sink]
    mudgm::noise::by_block $listing
} -returnCodes error -match glob -result {*xspare* belongs to no block*}

# ---------------------------------------------------------------------------
#  1/f part
# ---------------------------------------------------------------------------

# 1/f part of each block of one class in nA, blocks in the printed order,
# then all of them
proc flickerNa {name class} {
    set listing [dict get [mudgm::noise::read_log [noiseCase $name]] $class]
    set split [mudgm::noise::by_block $listing]
    concat [lmap key {core startup cascode filter reference output bench} {
        expr {1e9 * [dict get $split ${key}_flicker]}
    }] [expr {1e9 * [dict get $split flicker]}]
}

test flicker-names {flicker lines of MOS, OSDI resistors and plain resistors} -body {
    lmap name {
        n.xtb.xdut.xgen.xbank.xmo0.nsg13_hv_nmos_flicker
        n.xtb.xdut.xgen.xbank.xmpo1.nsg13_hv_pmos_flicker
        n.xtb.xdut.xgen.xfilt.xrp.nr1_body\ 1/f\ noise
        r.xtb.rsupply_1overf
        n.xtb.xdut.xgen.xbank.xmo0.nsg13_hv_nmos_idid
        n.xtb.xdut.xgen.xfilt.xrp.nr1_body\ thermal\ noise
        n.xtb.xdut.xgen.xcore.xflickerless.nsg13_hv_nmos_igig
        r.xtb.rsupply_thermal
    } {mudgm::noise::is_flicker $name}
} -result {1 1 1 1 0 0 0 0}

test flicker-known-sink {the 4 nA flicker line of the core's 5 nA} -body {
    flickerNa noise_split_known.txt sink
} -match noise -result {4 0 0 0 0 0 0 4}

test flicker-known-source {no flicker among thermal and zero 1/f lines} -body {
    flickerNa noise_split_known.txt source
} -match noise -result {0 0 0 0 0 0 0 0}

test flicker-hv {thick-oxide flicker of outputs and filter in quadrature} -body {
    flickerNa noise_split_flicker.txt sink
} -match noise -result {0 0 0 5 0 12 0 13}

test flicker-hv-total {the hv case adds up to its onoise_total} -body {
    set listing [dict get [mudgm::noise::read_log [noiseCase noise_split_flicker.txt]] sink]
    set split [mudgm::noise::by_block $listing]
    list [expr {1e9 * [dict get $split output]}] [dict get $split check_pct]
} -match noise -result {15 0}

# ---------------------------------------------------------------------------
#  Rejected logs
# ---------------------------------------------------------------------------

test log-missing {a log that does not exist} -body {
    mudgm::noise::read_log [noiseCase noise_split_absent.txt]
} -returnCodes error -match glob -result {*noise_split_absent.txt does not exist*}

test log-empty {an empty log} -body {
    mudgm::noise::read_log [noiseCase noise_split_empty.txt]
} -returnCodes error -match glob -result {*noise_split_empty.txt is empty*}

test log-no-total {a class without onoise_total} -body {
    mudgm::noise::read_log [noiseCase noise_split_no_total.txt]
} -returnCodes error -match glob -result {*no onoise_total for class sink*}

test log-garbled {a number with a letter in it} -body {
    mudgm::noise::read_log [noiseCase noise_split_garbled.txt]
} -returnCodes error -match glob -result {*line 3 is garbled*}

test log-void {a deck that voided its figures} -body {
    mudgm::noise::read_log [noiseCase noise_split_void.txt]
} -returnCodes error -match glob -result {*line 2: the deck voided its figures*}

# ---------------------------------------------------------------------------
#  Post script
# ---------------------------------------------------------------------------

test post-good {figures in nA and a zero check for both classes} -body {
    lassign [runPost noise_split_known.txt] status output
    set lines [split $output \n]
    list $status [lsearch -all -inline $lines *_total_na*] \
        [lsearch -all -inline $lines *check_pct*]
} -result {0 {{sink_total_na = 5} {source_total_na = 10}} {{sink_check_pct = 0.0000} {source_check_pct = 0.0000}}}

test post-figures {every block of both classes is printed} -body {
    lassign [runPost noise_split_known.txt] status output
    lmap line [split $output \n] {lindex $line 0}
} -match noiseList -result {sink_core_na sink_startup_na sink_cascode_na sink_filter_na
    sink_reference_na sink_output_na sink_bench_na sink_total_na sink_check_pct
    sink_core_flicker_na sink_startup_flicker_na sink_cascode_flicker_na
    sink_filter_flicker_na sink_reference_flicker_na sink_output_flicker_na
    sink_bench_flicker_na sink_flicker_na
    source_core_na source_startup_na source_cascode_na source_filter_na
    source_reference_na source_output_na source_bench_na source_total_na
    source_check_pct
    source_core_flicker_na source_startup_flicker_na source_cascode_flicker_na
    source_filter_flicker_na source_reference_flicker_na source_output_flicker_na
    source_bench_flicker_na source_flicker_na}

test post-off {blocks 16.7 % under onoise_total fail the run} -body {
    lassign [runPost noise_split_off.txt] status output
    list $status [string match "*sink blocks add up to -16.667 %*" $output]
} -result {1 1}

test post-no-class {a log with one class only} -body {
    runPost noise_split_space.txt
} -match glob -result {1 *holds no noise class source*}

test post-empty {an empty log fails the run} -body {
    runPost noise_split_empty.txt
} -match glob -result {1 *noise_split: *run.log is empty*}

cleanupTests
