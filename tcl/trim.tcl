# ---------------------------------------------------------------------------
#  trim.tcl    trim code choice and step size
# ---------------------------------------------------------------------------

namespace eval mudgm::trim {
    variable lowest  0
    variable highest 15
}

# ---------------------------------------------------------------------------
#  Table check
# ---------------------------------------------------------------------------

# Returns the table as a dict of code to current, sorted by code.
proc mudgm::trim::Checked {table} {
    variable lowest
    variable highest

    if {[llength $table] == 0} {
        error "trim table is empty"
    }
    set currents [dict create]
    foreach pair $table {
        if {[llength $pair] != 2} {
            error "trim table entry \"$pair\" is not a pair of code and current"
        }
        lassign $pair code current
        # Read the code as decimal, so that 010 is ten and not octal eight.
        if {![regexp {^[0-9]+$} $code] || [scan $code %d number] != 1
                || $number < $lowest || $number > $highest} {
            error "trim code \"$code\" is not an integer in $lowest..$highest"
        }
        set code $number
        if {[dict exists $currents $code]} {
            error "trim code $code appears more than once"
        }
        if {![string is double -strict $current] || [Nonfinite $current]} {
            error "current \"$current\" at trim code $code is not a finite number"
        }
        if {$current <= 0} {
            error "current $current at trim code $code is not positive"
        }
        dict set currents $code $current
    }
    return [lsort -integer -stride 2 -index 0 $currents]
}

proc mudgm::trim::Nonfinite {value} {
    expr {$value != $value || abs($value) == Inf}
}

# ---------------------------------------------------------------------------
#  Code nearest the target current
# ---------------------------------------------------------------------------

proc mudgm::trim::pick {table {target_ua 20.0}} {
    if {![string is double -strict $target_ua] || [Nonfinite $target_ua]
            || $target_ua <= 0} {
        error "target current \"$target_ua\" is not a positive finite number"
    }
    set best ""
    # Codes are visited in ascending order and only a strictly nearer current
    # replaces the best, so the lower code wins an exact tie.
    dict for {code current} [Checked $table] {
        set distance [expr {abs($current - $target_ua)}]
        if {$best eq "" || $distance < $nearest} {
            set best    $code
            set nearest $distance
        }
    }
    return $best
}

# ---------------------------------------------------------------------------
#  Step between adjacent codes, percent of the lower code
# ---------------------------------------------------------------------------

proc mudgm::trim::steps {table} {
    set currents [Checked $table]
    if {[dict size $currents] < 2} {
        error "trim table needs at least two codes for a step"
    }
    set result {}
    set previous ""
    dict for {code current} $currents {
        if {$previous ne ""} {
            if {$code != $previous + 1} {
                error "trim code [expr {$previous + 1}] is missing between\
                        codes $previous and $code"
            }
            lappend result [expr {100.0 * ($current - $below) / $below}]
        }
        set previous $code
        set below    $current
    }
    return $result
}

# ---------------------------------------------------------------------------
#  Table from result rows
# ---------------------------------------------------------------------------

# A row holds a code and then currents in amperes. Returns pairs of code and
# current in uA for one output, column 0 being the first current.
proc mudgm::trim::table {rows {column 0}} {
    set result {}
    foreach row $rows {
        set current [lindex $row [expr {$column + 1}]]
        if {$current eq ""} {
            error "result row \"$row\" has no current in column $column"
        }
        lappend result [list [lindex $row 0] [expr {1e6 * $current}]]
    }
    return $result
}
