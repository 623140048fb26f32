# ---------------------------------------------------------------------------
#  model.tcl    model fit and comparison with transistor runs
# ---------------------------------------------------------------------------
# A point is a list {code celsius vdd isnk0 isnk1 isnk2 isnk3 isrc0 isrc1}
# with currents in A. The law is the one of model/mudgm.sv.

namespace eval mudgm::model {
    variable base_units 41
    variable r8_units   48
    variable t0_kelvin  300.15
    variable outputs    6
    variable codes      {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    variable celsius    {0 27 110}
    variable supplies   {1.08 1.32}
    # Each generator's supply range, low, nominal and high
    variable variants {
        mudgm    {1.08 1.2 1.32}
        mudgm_hv {2.97 3.3 3.63}
    }
    # Temperature and supply tolerances when a point is looked up
    variable celsius_tol 1e-3
    variable vdd_tol     1e-4
}

# ---------------------------------------------------------------------------
#  Generator variant
# ---------------------------------------------------------------------------

# Takes the supply ends of the fit and the grid from the variant's range and
# returns its three supplies.
proc mudgm::model::select {variant} {
    variable variants
    variable supplies
    if {![dict exists $variants $variant]} {
        error "generator \"$variant\" is none of [join [dict keys $variants] {, }]"
    }
    set range [dict get $variants $variant]
    set supplies [list [lindex $range 0] [lindex $range end]]
    return $range
}

# ---------------------------------------------------------------------------
#  Rs unit count
# ---------------------------------------------------------------------------

# A switch shorts its segment of 8, 4, 2 or 1 units while its bit is high.
proc mudgm::model::units {code} {
    variable base_units
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "trim code \"$code\" is not an integer in 0..15"
    }
    set count $base_units
    foreach bit {3 2 1 0} weight {8 4 2 1} {
        if {!(($code >> $bit) & 1)} {
            incr count $weight
        }
    }
    return $count
}

# ---------------------------------------------------------------------------
#  Point checks
# ---------------------------------------------------------------------------

proc mudgm::model::Checked {points {source "point table"}} {
    variable outputs
    if {[llength $points] == 0} {
        error "$source is empty"
    }
    set width [expr {3 + $outputs}]
    set seen [dict create]
    foreach point $points {
        if {[llength $point] != $width} {
            error "$source: \"$point\" has [llength $point] fields, $width expected"
        }
        foreach field $point {
            if {![string is double -strict $field] || $field != $field
                    || abs($field) == Inf} {
                error "$source: \"$field\" in \"$point\" is not a finite number"
            }
        }
        set code [lindex $point 0]
        if {$code != int($code) || $code < 0 || $code > 15} {
            error "$source: code \"$code\" is not an integer in 0..15"
        }
        foreach current [lrange $point 3 end] {
            if {$current <= 0} {
                error "$source: current $current at [Where $point] is not positive"
            }
        }
        set key [Key $point]
        if {[dict exists $seen $key]} {
            error "$source: [Where $point] appears more than once"
        }
        dict set seen $key 1
    }
    return $points
}

proc mudgm::model::Key {point} {
    lassign $point code celsius vdd
    format "%d %.2f %.3f" [expr {int($code)}] $celsius $vdd
}

proc mudgm::model::Where {point} {
    lassign $point code celsius vdd
    format "code %d at %g C and %g V" [expr {int($code)}] $celsius $vdd
}

# Returns the point at the code, temperature and supply.
proc mudgm::model::Find {points code celsius vdd source} {
    variable celsius_tol
    variable vdd_tol
    foreach point $points {
        lassign $point c t v
        if {$c == $code && abs($t - $celsius) < $celsius_tol
                && abs($v - $vdd) < $vdd_tol} {
            return $point
        }
    }
    error "$source has no point at code $code, $celsius C and $vdd V"
}

# ---------------------------------------------------------------------------
#  Dead states and DC solutions
# ---------------------------------------------------------------------------

# Rows carry the two filter-resistor drops after the currents. A point is
# void when any output sits below dead_a (the dead states carry a few nA)
# or when a drop reaches unsettled_v, which no DC solution allows. Returns
# the points without the drops, or an error naming every void point.
proc mudgm::model::judge {rows dead_a unsettled_v {source "transistor run"}} {
    variable outputs
    set width [expr {5 + $outputs}]
    if {[llength $rows] == 0} {
        error "$source is empty"
    }
    set points {}
    set void {}
    foreach row $rows {
        if {[llength $row] != $width} {
            error "$source: \"$row\" has [llength $row] fields, $width expected"
        }
        set point [lrange $row 0 end-2]
        set reasons {}
        set index 0
        foreach current [lrange $point 3 end] {
            if {[string is double -strict $current] && $current < $dead_a} {
                lappend reasons [format "output %d carries %.4g uA" $index \
                        [expr {1e6 * $current}]]
            }
            incr index
        }
        foreach volts [lrange $row end-1 end] {
            if {[string is double -strict $volts] && abs($volts) >= $unsettled_v} {
                lappend reasons [format "a filter resistor drops %.3f mV" \
                        [expr {1e3 * $volts}]]
                break
            }
        }
        if {[llength $reasons] > 0} {
            lappend void "[Where $point]: [join $reasons {, }]"
        }
        lappend points $point
    }
    Checked $points $source
    if {[llength $void] > 0} {
        error "$source: [llength $void] void points\n[join $void \n]"
    }
    return $points
}

# ---------------------------------------------------------------------------
#  Fit
# ---------------------------------------------------------------------------

# Mean current of the sinks and of the sources at a point
proc mudgm::model::Kinds {point} {
    lassign [lrange $point 3 end] s0 s1 s2 s3 r0 r1
    list [expr {($s0 + $s1 + $s2 + $s3) / 4.0}] [expr {($r0 + $r1) / 2.0}]
}

# Takes the model's figures from the fitting set: codes 0, 8 and 15 at 27 C
# and vnom, code 8 at 0 and 110 C and vnom, code 8 at 27 C and both supply
# ends. I8 is the current at code 8, 27 C and vnom. a and b are least-squares
# slopes through that point on log scales, s the chord over the supply range.
# Returns a dict in the order of the model's fit file.
proc mudgm::model::fit {points vnom {source "fitting run"}} {
    variable r8_units
    variable t0_kelvin
    variable supplies
    Checked $points $source
    if {![string is double -strict $vnom] || $vnom <= 0} {
        error "supply \"$vnom\" is not a positive number"
    }
    lassign $supplies low high

    set centre [Kinds [Find $points 8 27 $vnom $source]]
    set result [dict create vnom $vnom]
    foreach kind {sink source} index {0 1} {
        set i8 [lindex $centre $index]

        set xy 0.0
        set xx 0.0
        foreach code {0 15} {
            set current [lindex [Kinds [Find $points $code 27 $vnom $source]] $index]
            set x [expr {log([units $code] / double($r8_units))}]
            set xy [expr {$xy + $x * log($current / $i8)}]
            set xx [expr {$xx + $x * $x}]
        }
        set a [expr {-$xy / $xx}]

        set xy 0.0
        set xx 0.0
        foreach celsius {0 110} {
            set current [lindex [Kinds [Find $points 8 $celsius $vnom $source]] $index]
            set x [expr {log(($celsius + 273.15) / $t0_kelvin)}]
            set xy [expr {$xy + $x * log($current / $i8)}]
            set xx [expr {$xx + $x * $x}]
        }
        set b [expr {$xy / $xx}]

        set bottom [lindex [Kinds [Find $points 8 27 $low $source]] $index]
        set top    [lindex [Kinds [Find $points 8 27 $high $source]] $index]
        set s [expr {($top - $bottom) / ($i8 * ($high - $low))}]

        dict set result i8_$kind $i8
        dict set result a_$kind  $a
        dict set result b_$kind  $b
        dict set result s_$kind  $s
    }
    return $result
}

# The law itself, for checks of a fit. Returns the six currents.
proc mudgm::model::law {figures code celsius vdd} {
    variable r8_units
    variable t0_kelvin
    set ratio [expr {[units $code] / double($r8_units)}]
    set heat  [expr {($celsius + 273.15) / $t0_kelvin}]
    set vnom  [dict get $figures vnom]
    foreach kind {sink source} {
        set $kind [expr {[dict get $figures i8_$kind]
                * $ratio ** -[dict get $figures a_$kind]
                * $heat ** [dict get $figures b_$kind]
                * (1 + [dict get $figures s_$kind] * ($vdd - $vnom))}]
    }
    list $sink $sink $sink $sink $source $source
}

# ---------------------------------------------------------------------------
#  Grid and comparison
# ---------------------------------------------------------------------------

# The 96 points of the comparison, as {code vdd celsius}
proc mudgm::model::grid {} {
    variable codes
    variable celsius
    variable supplies
    set result {}
    foreach code $codes {
        foreach vdd $supplies {
            foreach temperature $celsius {
                lappend result [list $code $vdd $temperature]
            }
        }
    }
    return $result
}

# Keeps the points of the grid, in grid order, and fails on a missing one.
proc mudgm::model::on_grid {points {source "transistor run"}} {
    Checked $points $source
    set result {}
    foreach spot [grid] {
        lassign $spot code vdd celsius
        lappend result [Find $points $code $celsius $vdd $source]
    }
    return $result
}

# Worst error of the model against the reference over every point and
# output, in percent of the reference. Both tables must hold the same
# points. Returns {worst_pct signed_pct where output}.
proc mudgm::model::compare {reference model} {
    Checked $reference "transistor table"
    Checked $model "model table"
    if {[llength $reference] != [llength $model]} {
        error "transistor table holds [llength $reference] points and model\
                table [llength $model]"
    }
    set worst -1.0
    foreach point $reference {
        lassign $point code celsius vdd
        set other [Find $model $code $celsius $vdd "model table"]
        set index 0
        foreach want [lrange $point 3 end] got [lrange $other 3 end] {
            set error [expr {100.0 * ($got / $want - 1)}]
            if {abs($error) > $worst} {
                set worst  [expr {abs($error)}]
                set result [list $worst $error [Where $point] $index]
            }
            incr index
        }
    }
    return $result
}

# ---------------------------------------------------------------------------
#  Plain tables
# ---------------------------------------------------------------------------

# Reads whitespace-separated numbers, one point a line, from a file that the
# model's testbench wrote.
proc mudgm::model::read_table {path width} {
    if {![file isfile $path] || ![file readable $path]} {
        error "table $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $number has [llength $fields] fields, $width expected"
        }
        foreach field $fields {
            if {![string is double -strict $field]
                    || [regexp -nocase {nan|inf} $field]} {
                error "$path line $number has \"$field\" where a number is expected"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "table $path is empty"
    }
    return $rows
}
