#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
#  noise_split.tcl    output noise of each class split by block
# ---------------------------------------------------------------------------

namespace eval mudgm::noise {
    variable classes {sink source}
    variable tolerance_pct 1.0

    # Blocks in the order printed, each with the instance paths it holds.
    # A path inside xtb.xdut.xgen that matches none of these is an error, so a
    # new device in the generator is never counted as part of the bench.
    variable blocks {
        core      {^xtb\.xdut\.xgen\.xcore\.}
        startup   {^xtb\.xdut\.xgen\.xstart\.}
        cascode   {^xtb\.xdut\.xgen\.(xcas|xbank\.xcpc[0-9]*)\.}
        filter    {^xtb\.xdut\.xgen\.xfilt\.}
        reference {^xtb\.xdut\.xgen\.xbank\.(xm(pr|prc|nr|nrc|nrd|pdvnrt)|xrsh)\.}
        output    {^xtb\.xdut\.xgen\.xbank\.xm(o|oc|po|poc|pdn|pdp)[0-9]+\.}
        bench     {^xtb\.(?!xdut\.)}
    }

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Component names of 1/f noise: the MOS models' flicker lines, the OSDI
    # resistors' body line and the 1/f line of a plain resistor
    variable flicker {(_flicker$|\m1/f\M|_1overf$)}
}

# ---------------------------------------------------------------------------
#  Listings from the deck's log
# ---------------------------------------------------------------------------

# Returns a dict of class to {total T generators {{NAME VALUE} ...}}, with
# the integrated output noise of every generator in volts (1 V per A). A
# class starts at the deck's "noise class NAME" line, and only its
# onoise_total lines are read.
proc mudgm::noise::read_log {path} {
    variable number

    if {![file exists $path]} {
        error "$path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }

    set listings [dict create]
    set class ""
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trimright $line]
        if {[regexp {=\s*void\M} $line]} {
            error "$path line $line_number: the deck voided its figures: $line"
        }
        if {[regexp {^noise class (\S+)$} $line -> name]} {
            if {[dict exists $listings $name]} {
                error "$path line $line_number: noise class $name appears twice"
            }
            set class $name
            dict set listings $class {total "" generators {}}
            continue
        }
        if {![string match onoise_total* $line]} {
            continue
        }

        if {![regexp {^onoise_total(?:_(.+))? = (\S+)$} $line -> generator value]
                || ![regexp $number $value]} {
            error "$path line $line_number is garbled: $line"
        }
        if {$value != $value || abs($value) == Inf || $value < 0} {
            error "$path line $line_number holds $value, which is no noise\
                    voltage: $line"
        }
        if {$class eq ""} {
            error "$path line $line_number comes before any noise class: $line"
        }
        if {$generator ne ""} {
            dict with listings $class {
                lappend generators [list $generator $value]
            }
        } elseif {[dict get $listings $class total] ne ""} {
            error "$path line $line_number: a second onoise_total for class $class"
        } else {
            dict set listings $class total $value
        }
    }

    if {[dict size $listings] == 0} {
        error "$path holds no noise class and no onoise_total"
    }
    dict for {class listing} $listings {
        if {[dict get $listing total] eq ""} {
            error "$path holds no onoise_total for class $class"
        }
        if {[dict get $listing total] == 0} {
            error "$path gives class $class an onoise_total of zero"
        }
    }
    return $listings
}

# ---------------------------------------------------------------------------
#  Components and blocks
# ---------------------------------------------------------------------------

# Drops every line whose name is followed by component lines (NAME_...).
# For the kit's OSDI devices that per-device line is not the device's noise,
# and for ideal elements it repeats its components, so only components add
# up to onoise_total. A name may repeat (two flicker lines) and may hold
# spaces ("nr1_body thermal noise").
proc mudgm::noise::components {generators} {
    set parents [dict create]
    foreach pair $generators {
        set name [lindex $pair 0]
        foreach index [lsearch -all [split $name ""] _] {
            dict set parents [string range $name 0 [expr {$index - 1}]] 1
        }
    }
    set result {}
    foreach pair $generators {
        if {![dict exists $parents [lindex $pair 0]]} {
            lappend result $pair
        }
    }
    return $result
}

# The instance path follows the element letter ("n." or "r.").
proc mudgm::noise::block_of {generator} {
    variable blocks

    set path [string tolower $generator]
    regexp {^[a-z]\.(.*)$} $path -> path
    dict for {block pattern} $blocks {
        if {[regexp $pattern $path]} {
            return $block
        }
    }
    error "noise generator \"$generator\" belongs to no block"
}

proc mudgm::noise::is_flicker {generator} {
    variable flicker
    regexp -nocase -- $flicker $generator
}

# Returns a dict of each block's noise, the total and the check, and then
# the 1/f part of each block and of all of them, the noise in amperes.
proc mudgm::noise::by_block {listing} {
    variable blocks

    set squares [dict create]
    set flickers [dict create]
    foreach block [dict keys $blocks] {
        dict set squares $block 0.0
        dict set flickers $block 0.0
    }
    foreach pair [components [dict get $listing generators]] {
        lassign $pair name value
        set block [block_of $name]
        dict set squares $block [expr {[dict get $squares $block] + $value ** 2}]
        if {[is_flicker $name]} {
            dict set flickers $block [expr {[dict get $flickers $block] + $value ** 2}]
        }
    }

    set result [dict create]
    set sum 0.0
    dict for {block square} $squares {
        dict set result $block [expr {sqrt($square)}]
        set sum [expr {$sum + $square}]
    }
    set total [dict get $listing total]
    dict set result total $total
    dict set result check_pct [expr {100.0 * (sqrt($sum) / $total - 1)}]

    set sum 0.0
    dict for {block square} $flickers {
        dict set result ${block}_flicker [expr {sqrt($square)}]
        set sum [expr {$sum + $square}]
    }
    dict set result flicker [expr {sqrt($sum)}]
    return $result
}

# ---------------------------------------------------------------------------
#  Figures
# ---------------------------------------------------------------------------

proc mudgm::noise::figures {class split} {
    set lines {}
    dict for {name value} $split {
        if {$name eq "check_pct"} {
            # Rounded first, so that a check of -1e-9 % reads 0.0000.
            set value [expr {round($value * 1e4) / 1e4}]
            lappend lines [format "%s_check_pct = %.4f" $class $value]
        } else {
            lappend lines [format "%s_%s_na = %.4g" $class $name [expr {1e9 * $value}]]
        }
    }
    return $lines
}

# ---------------------------------------------------------------------------
#  Post script of budget_noise
# ---------------------------------------------------------------------------

proc mudgm::noise::main {} {
    global env
    variable classes
    variable tolerance_pct

    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        return -code error "SIGNOFF_DIR is not set"
    }
    set log [file join $env(SIGNOFF_DIR) run.log]
    set listings [read_log $log]

    set failures {}
    foreach class $classes {
        if {![dict exists $listings $class]} {
            return -code error "$log holds no noise class $class"
        }
        set split [by_block [dict get $listings $class]]
        puts [join [figures $class $split] \n]
        set check [dict get $split check_pct]
        if {abs($check) > $tolerance_pct} {
            lappend failures "the $class blocks add up to [format %.3f $check] %\
                    off onoise_total, more than $tolerance_pct %"
        }
    }
    if {[llength $failures] > 0} {
        return -code error "[join $failures {; }] (see $log)"
    }
}

if {[info exists argv0]
        && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {mudgm::noise::main} message]} {
        puts stderr "noise_split: $message"
        exit 1
    }
}
