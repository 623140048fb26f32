# ---------------------------------------------------------------------------
#  stress.tcl    terminal voltages of the hv devices
# ---------------------------------------------------------------------------

namespace eval mudgm::stress {
    variable models {sg13_hv_nmos sg13_hv_pmos}

    # Terminal voltages reported, each from the device's own vds, vgs, vsb
    variable terminals {vds vgs vgd vdb vsb}
}

# ---------------------------------------------------------------------------
#  Devices
# ---------------------------------------------------------------------------

# Subcircuit bodies of a netlist: a dict of cell name to its lines, with
# continuation lines joined and comments dropped.
proc mudgm::stress::subcircuits {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set cells {}
    set cell ""
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $fields 0] {
            .subckt {
                if {$cell ne ""} {
                    error "subcircuit $cell has no .ends before [lindex $fields 1]"
                }
                set cell [lindex $fields 1]
                dict set cells $cell {}
            }
            .ends {
                set cell ""
            }
            default {
                if {$cell ne ""} {
                    dict lappend cells $cell $fields
                }
            }
        }
    }
    if {$cell ne ""} {
        error "subcircuit $cell has no .ends"
    }
    return $cells
}

# Every hv MOS below the subcircuit TOP of the netlist text, as a list of
# {PATH CELL DEVICE MODEL}, where PATH is the inner PSP instance that
# ngspice names n.<instance path>.n<model>. PREFIX is the path of TOP.
proc mudgm::stress::devices {text top prefix} {
    variable models

    set cells [subcircuits $text]
    if {![dict exists $cells $top]} {
        error "the netlist has no subcircuit $top"
    }
    set found {}
    set pending [list [list $top $prefix]]
    while {[llength $pending] > 0} {
        set pending [lassign $pending entry]
        lassign $entry cell path
        foreach fields [dict get $cells $cell] {
            set name [lindex $fields 0]
            if {[string index $name 0] ne "x"} {
                continue
            }
            set words [lmap field $fields {
                if {[string first = $field] >= 0} break
                set field
            }]
            set model [lindex $words end]
            if {$model in $models} {
                if {[llength $words] != 6} {
                    error "$cell: $name has [expr {[llength $words] - 2}] nodes, 4 expected"
                }
                lappend found [list "n.$path.$name.n$model" $cell $name $model]
            } elseif {[dict exists $cells $model]} {
                lappend pending [list $model "$path.$name"]
            }
        }
    }
    if {[llength $found] == 0} {
        error "no hv device below $top"
    }
    return $found
}

# ---------------------------------------------------------------------------
#  Largest terminal voltages
# ---------------------------------------------------------------------------

# ROWS holds {STATE INDEX VDS VGS VSB} for each device and state, INDEX into
# DEVICES. Returns one entry per device: {CELL DEVICE MODEL {V STATE} ...},
# the largest magnitude of each terminal voltage and the state that gave it.
proc mudgm::stress::worst {devices rows} {
    variable terminals

    set count [llength $devices]
    set worst [lrepeat $count [lrepeat [llength $terminals] {-1 ""}]]
    foreach row $rows {
        lassign $row state index vds vgs vsb
        if {$index != int($index) || $index < 0 || $index >= $count} {
            error "row names device $index, outside 0 to [expr {$count - 1}]"
        }
        set index [expr {int($index)}]
        set values [list $vds $vgs [expr {$vgs - $vds}] [expr {$vds + $vsb}] $vsb]
        set entry [lindex $worst $index]
        set position 0
        foreach value $values {
            set magnitude [expr {abs($value)}]
            if {$magnitude > [lindex $entry $position 0]} {
                lset entry $position [list $magnitude $state]
            }
            incr position
        }
        lset worst $index $entry
    }
    set result {}
    foreach device $devices entry $worst {
        foreach pair $entry {
            if {[lindex $pair 0] < 0} {
                error "device [lindex $device 2] of [lindex $device 1] has no row"
            }
        }
        lappend result [list {*}[lrange $device 1 3] {*}$entry]
    }
    return $result
}
