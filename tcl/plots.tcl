#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
#  plots.tcl    datasheet plots doc/plot_*.png from signoff sim
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here runs.tcl]
source [file join $here spice_results.tcl]
source [file join $here trim.tcl]
cd [file dirname $here]

set config  bench/plots.toml
set drawn   {mudgm_core mudgm_start mudgm_casbias mudgm_filter mudgm_bank}
set origin  "Transistor simulation, core extracted (R and C), start-up, cascode bias, filter and bank extracted (C)"
set palette {#1f5fa8 #c0392b #2e8b57 #8e44ad #d35400}

# ---------------------------------------------------------------------------
#  Simulation runs
# ---------------------------------------------------------------------------

# Runs one bench at the given corners, one core for each corner, and returns
# its command line for the plot's footnote. These benches judge no row, so
# any exit other than 0 is a failed run.
proc sim {bench corners args} {
    global config
    set command [list signoff sim $config $bench --corner [join $corners ,] {*}$args]
    puts [join $command]
    if {[catch {exec {*}$command -j [llength $corners] 2>@1} output]} {
        fail "[join $command] failed:\n$output"
    }
    foreach corner $corners {
        if {![regexp -line "^$bench $corner\[ :\]" $output]} {
            fail "signoff sim printed no line for $bench at $corner:\n$output"
        }
    }
    # signoff prints a figure with any void value as NAME=none
    if {[regexp -line {^.*=none\M.*$} $output line]} {
        fail "a figure of $bench is void: $line"
    }
    return [join $command]
}

# Returns the run folder of a bench at a corner, which signoff names after
# the corner and any --at or row setting.
proc run_folder {bench corner} {
    set base build/signoff/plots.sim.$bench/spec/$bench
    set folders [glob -nocomplain -types d $base/$corner $base/${corner}_*]
    if {[llength $folders] != 1} {
        fail "no single run folder for $bench at $corner under $base"
    }
    set folder [lindex $folders 0]
    check_extracted $folder
    foreach log [glob -nocomplain $folder/run.log $folder/command.log] {
        if {[regexp -line {^\S+ = void.*$} [read_text $log] line]} {
            fail "$log holds a void figure: $line"
        }
    }
    return $folder
}

proc read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Every plot says that the drawn cells were extracted, so a run on their
# schematics fails here.
proc check_extracted {folder} {
    global drawn
    set text [read_text $folder/cells.spice]
    foreach cell $drawn {
        if {![regexp -line "^\\* $cell, extracted by Magic\$" $text]} {
            fail "$folder/cells.spice does not hold $cell extracted by Magic"
        }
    }
}

# Process, supply, temperature and trim code of a deck's run. signoff
# appends its own .param lines after the deck, so the last trim holds.
proc conditions {folder} {
    set text [read_text $folder/run.sp]
    set codes [regexp -all -line -inline {^\.param trim=([0-9]+)$} $text]
    if {![regexp -line {^\* run at ([^,]+, [^,]+, [^,]+)} $text -> corner]
            || [llength $codes] == 0} {
        fail "$folder/run.sp names no corner or trim code"
    }
    return "$corner, code [lindex $codes end]"
}

# A figure that a deck printed once into its run.log
proc figure {folder name} {
    set values [regexp -all -line -inline "^$name = (\\S+)\$" [read_text $folder/run.log]]
    if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
        fail "$folder/run.log holds no single number for $name"
    }
    return [lindex $values 1]
}

# ---------------------------------------------------------------------------
#  Data files
# ---------------------------------------------------------------------------

# Reads a wrdata file with one scale and named columns, and returns one list
# of numbers per line. A missing file, other column names, a wrong number of
# points or a field that is not a finite number fails.
proc read_data {path names {count ""}} {
    set lines [split [string trim [read_text $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        fail "$path has columns \"$header\", \"$names\" expected"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            fail "$path line $number has [llength $fields] fields,\
                    [llength $names] expected"
        }
        foreach field $fields {
            if {![string is double -strict $field]
                    || [regexp -nocase {nan|inf} $field]} {
                fail "$path line $number has \"$field\" where a number\
                        is expected"
            }
        }
        lappend rows $fields
    }
    if {$count ne "" && [llength $rows] != $count} {
        fail "$path holds [llength $rows] points, $count expected"
    }
    if {[llength $rows] < 2} {
        fail "$path holds [llength $rows] points"
    }
    return $rows
}

# Rows in display units, each column times its factor
proc scaled {rows factors} {
    lmap row $rows {
        lmap value $row factor $factors {format %.6g [expr {$value * $factor}]}
    }
}

# Returns how long after the time from sink 0 and source 0 (columns 2 and 3
# of the rows) last lie outside 1 % of their final values.
proc settled_after {path rows from} {
    set last 0.0
    foreach column {2 3} {
        set final [lindex $rows end $column]
        if {$final < 16e-6} {
            fail "$path ends with [format %.2f [expr {1e6 * $final}]] uA"
        }
        foreach row $rows {
            if {[lindex $row 0] > $from && abs([lindex $row $column] / $final - 1) > 0.01} {
                set last [expr {max($last, [lindex $row 0] - $from)}]
            }
        }
    }
    return $last
}

# ---------------------------------------------------------------------------
#  gnuplot
# ---------------------------------------------------------------------------

proc datablock {name rows} {
    set lines [list "\$$name << EOD"]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    lappend lines EOD ""
    return [join $lines \n]
}

# Terminal, output and a three-line heading: the title, where the netlist
# comes from and the run. A layout such as 2,1 puts the heading over a
# multiplot. Underscores are escaped for enhanced text.
proc preamble {name title run {layout ""}} {
    global origin
    set heading [string map {_ \\\\_} \
        "$title\\n{/*0.75 $origin}\\n{/*0.75 Generated by make plots from $run}"]
    if {$layout eq ""} {
        set heading "set title \"$heading\" enhanced"
    } else {
        set heading "set multiplot layout $layout title \"$heading\" enhanced"
    }
    return [join [list \
        "set terminal pngcairo size 640,420 font \"DejaVu Sans,9\"" \
        "set output \"doc/plot_$name.png\"" \
        "set grid lc rgb \"#d8d8d8\"" \
        "set key box opaque" \
        "set tics nomirror" \
        $heading \
        ""] \n]
}

# Writes the script beside the bench's runs and draws doc/plot_NAME.png.
# Any message from gnuplot fails the plot, because its warnings mean empty
# or missing curves.
proc draw {bench name script} {
    set path build/signoff/plots.sim.$bench/plot_$name.gp
    set png doc/plot_$name.png
    set channel [open $path w]
    puts $channel "# Generated by tcl/plots.tcl (make plots) from the $bench runs"
    puts -nonewline $channel $script
    close $channel
    file delete $png
    if {[catch {exec gnuplot $path 2>@1} output] || [string trim $output] ne ""} {
        fail "gnuplot failed on $path:\n$output"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png from $path"
    }
    puts "$png [expr {([file size $png] + 1023) / 1024}] kB"
}

# ---------------------------------------------------------------------------
#  Sink current against temperature, tt
# ---------------------------------------------------------------------------

set run [sim plot_temperature tt]
set folder [run_folder plot_temperature tt]

lassign [split [conditions $folder] ,] process supply
set script [preamble temperature "Sink 0 current against temperature, tt,$supply" $run]
set plots {}
foreach code {0 4 8 12 15} color $palette {
    set hot  [read_data $folder/temperature_${code}_110.dat {temp-sweep iout_a} 84]
    set cold [read_data $folder/temperature_${code}_0.dat {temp-sweep iout_a} 28]
    set rows [lsort -real -index 0 [concat [lrange $cold 1 end] $hot]]
    set expected 0
    foreach row $rows {
        if {abs([lindex $row 0] - $expected) > 1e-6} {
            fail "the sweeps of code $code in $folder do not step from 0 to\
                    110 C by 1 C"
        }
        incr expected
    }
    append script [datablock code$code [scaled $rows {1 1e6}]]
    lappend plots "\$code$code using 1:2 with lines lw 2 lc rgb \"$color\" title \"code $code\""
}
append script [join [list \
    "set xlabel \"Temperature (C)\"" \
    "set ylabel \"Sink 0 current (uA)\"" \
    "set xrange \[0:110\]" \
    "set key top left" \
    "plot [join $plots {, }]" \
    ""] \n]
draw plot_temperature temperature $script

# ---------------------------------------------------------------------------
#  Output noise density, fast
# ---------------------------------------------------------------------------

set run [sim plot_noise fast]
set folder [run_folder plot_noise fast]

set script [preamble noise "Output noise density, fast ([conditions $folder])" $run]
foreach output {s0 s4} {
    set path $folder/noise_$output.dat
    set rows [read_data $path {frequency onoise_spectrum} 121]
    if {abs([lindex $rows 0 0] - 100) > 1e-3 || abs([lindex $rows end 0] - 1e8) > 1} {
        fail "$path does not run from 100 Hz to 100 MHz"
    }
    foreach row $rows {
        if {[lindex $row 1] <= 0} {
            fail "$path holds a density of [lindex $row 1] at [lindex $row 0] Hz"
        }
    }
    append script [datablock $output [scaled $rows {1 1e12}]]
}

# Band of the noise row
append script [join [list \
    "set object 1 rect from 1e4, graph 0 to 1e7, graph 1 behind fc rgb \"#eeeeee\" fs solid noborder" \
    "set label 1 \"10 kHz to 10 MHz\" at 1.5e4, graph 0.06 font \",8\"" \
    "set logscale xy" \
    "set format x \"10^{%T}\"" \
    "set xlabel \"Frequency (Hz)\"" \
    "set ylabel \"Output noise current (pA/√Hz)\"" \
    "set xrange \[100:1e8\]" \
    "set key top right" \
    "plot \$s0 using 1:2 with lines lw 2 lc rgb \"[lindex $palette 0]\" title \"sink 0\",\
        \$s4 using 1:2 with lines lw 2 lc rgb \"[lindex $palette 1]\" title \"source 0\"" \
    ""] \n]
draw plot_noise noise $script

# ---------------------------------------------------------------------------
#  Compliance at 1.08 V, tt and slow
# ---------------------------------------------------------------------------

set run [sim plot_compliance {tt slow} --at vdd=1.08]

# The window of each compliance row is shaded, and the knee is the last pin
# voltage within 1 % of the current at the window's centre.
set where {}
foreach corner {tt slow} {
    lassign [split [conditions [run_folder plot_compliance $corner]] ,] process supply celsius code
    lappend where "$corner ($process,$celsius,$code)"
}
set script [preamble compliance "Output current against pin voltage at 1.08 V, [join $where { and }]" $run 1,2]
foreach side {sink source} window {{0.35 0.85} {0.2 0.73}} place {{0.96 0.45 right} {0.04 0.45 left}} {
    set plots {}
    foreach corner {tt slow} color [lrange $palette 0 1] {
        set folder [run_folder plot_compliance $corner]
        set path $folder/compliance_$side.dat
        set rows [read_data $path {v-sweep iout_a} 109]
        if {abs([lindex $rows 0 0]) > 1e-6 || abs([lindex $rows end 0] - 1.08) > 1e-6} {
            fail "$path does not run from 0 to 1.08 V"
        }
        set knee [format %.2f [figure $folder ${side}_knee_v]]
        append script [datablock $side$corner [scaled $rows {1 1e6}]]
        lappend plots "\$$side$corner using 1:2 with lines lw 2 lc rgb \"$color\" title \"$corner, $knee V\""
    }
    lassign $window low high
    lassign $place x y justify
    append script [join [list \
        "set object 1 rect from $low, graph 0 to $high, graph 1 behind fc rgb \"#eeeeee\" fs solid noborder" \
        "set xlabel \"[string totitle $side] 0 pin voltage (V)\"" \
        "set ylabel \"[string totitle $side] 0 current (uA)\"" \
        "set xrange \[0:1.08\]" \
        "set yrange \[0:25\]" \
        "set key at graph $x, graph $y $justify title \"1 % knee\" font \",8\"" \
        "plot [join $plots {, }]" \
        ""] \n]
}
append script "unset multiplot\n"
draw plot_compliance compliance $script

# ---------------------------------------------------------------------------
#  Start-up after 1 us and 100 us supply ramps, slow
# ---------------------------------------------------------------------------

set run [sim plot_startup slow]
set folder [run_folder plot_startup slow]

# Settling is counted from the end of the ramp.
set script [preamble startup "Start-up, slow ([conditions $folder])" $run 2,1]
foreach rise {1 100} {
    set path $folder/startup_${rise}us.dat
    set rows [read_data $path {time vdd_v sink_a source_a}]
    set ramp_end [expr {1e-6 * (1 + $rise)}]
    if {abs([lindex $rows end 0] - $ramp_end - 250e-6) > 1e-9} {
        fail "$path does not end 250 us after the ramp"
    }
    set settled [settled_after $path $rows $ramp_end]
    set stop [expr {1 + $rise + 60}]
    set shown [lmap row $rows {
        if {[lindex $row 0] > 1e-6 * $stop} break
        set row
    }]
    append script [datablock ramp$rise [scaled $shown {1e6 1 1e6 1e6}]]
    append script [join [list \
        "set xrange \[0:$stop\]" \
        "set yrange \[0:*\]" \
        "set y2range \[0:1.25\]" \
        "set y2tics 0.25" \
        "set xlabel \"Time (us), $rise us ramp, settled to 1 % [format %.1f [expr {1e6 * $settled}]] us after it\"" \
        "set ylabel \"Current (uA)\"" \
        "set y2label \"VDD (V)\"" \
        "set key center right font \",8\"" \
        "plot \$ramp$rise using 1:3 with lines lw 2 lc rgb \"[lindex $palette 0]\" title \"sink 0\",\
            \$ramp$rise using 1:4 with lines lw 2 lc rgb \"[lindex $palette 1]\" title \"source 0\",\
            \$ramp$rise using 1:2 axes x1y2 with lines lw 1 dt 2 lc rgb \"#404040\" title \"VDD\"" \
        ""] \n]
}
append script "unset multiplot\n"
draw plot_startup startup $script

# ---------------------------------------------------------------------------
#  Power-down and wake, slow
# ---------------------------------------------------------------------------

set run [sim plot_wake slow]
set folder [run_folder plot_wake slow]
set path $folder/wake.dat
set rows [read_data $path {time pd_v sink_a source_a}]
if {abs([lindex $rows end 0] - 400e-6) > 1e-9} {
    fail "$path does not end at 400 us"
}

# Wake is counted from the PD fall at 200 us
set woken [settled_after $path $rows 200e-6]

set script [preamble wake "Power-down and wake, slow ([conditions $folder])" $run]
append script [datablock wake [scaled $rows {1e6 1 1e6 1e6}]]
append script [join [list \
    "set xrange \[0:400\]" \
    "set yrange \[0:*\]" \
    "set y2range \[0:1.25\]" \
    "set y2tics 0.25" \
    "set xlabel \"Time (us), PD high from 100 to 200 us, within 1 % [format %.1f [expr {1e6 * $woken}]] us after PD falls\"" \
    "set ylabel \"Current (uA)\"" \
    "set y2label \"PD (V)\"" \
    "set key center right font \",8\"" \
    "plot \$wake using 1:3 with lines lw 2 lc rgb \"[lindex $palette 0]\" title \"sink 0\",\
        \$wake using 1:4 with lines lw 2 lc rgb \"[lindex $palette 1]\" title \"source 0\",\
        \$wake using 1:2 axes x1y2 with lines lw 1 dt 2 lc rgb \"#404040\" title \"PD\"" \
    ""] \n]
draw plot_wake wake $script

# ---------------------------------------------------------------------------
#  Trim codes at 27 C, tt, slow and fast
# ---------------------------------------------------------------------------

set corners {tt slow fast}
set run [sim trim $corners]

# The code that the trim bench picked at each corner is ringed.
set blocks {}
set currents {}
set steps {}
foreach corner $corners color [lrange $palette 0 2] {
    set folder [run_folder trim $corner]
    set header [read_text $folder/header.spice]
    if {![regexp -line {^\* \S+ temp=27$} $header]
            || ![regexp -line {^\.lib \S+ mos_([a-z]+)$} $header -> process]
            || ![regexp -line {^\.param vdd=([0-9.]+)$} $header -> supply]} {
        fail "$folder/header.spice is not a run at 27 C with a process and supply"
    }
    if {[catch {mudgm::spice::read_rows $folder/codes.log trimrow 9} rows]} {
        fail $rows
    }
    if {[llength $rows] != 16} {
        fail "$folder/codes.log holds [llength $rows] trimrow lines, 16 expected"
    }
    if {![regexp -line {^code = ([0-9]+)$} [read_text $folder/command.log] -> picked]} {
        fail "$folder/command.log holds no picked code"
    }
    if {[catch {
        set table [mudgm::trim::table $rows 0]
        set percents [mudgm::trim::steps $table]
    } message]} {
        fail "$folder/codes.log: $message"
    }
    set code 0
    append blocks [datablock current$corner [lmap pair $table {format "%d %.6g" {*}$pair}]]
    append blocks [datablock picked$corner [list [lindex $table $picked]]]
    append blocks [datablock step$corner [lmap percent $percents {format "%d %.6g" [incr code] $percent}]]
    lappend currents "\$current$corner using 1:2 with linespoints pt 7 ps 0.6 lw 2 lc rgb \"$color\"\
        title \"$corner ($process, $supply V), code $picked picked\"" \
        "\$picked$corner using 1:2 with points pt 6 ps 2 lw 2 lc rgb \"$color\" notitle"
    lappend steps "\$step$corner using 1:2 with linespoints pt 7 ps 0.6 lw 2 lc rgb \"$color\" title \"$corner\""
}

set script [preamble trim "Sink 0 current against trim code at 27 C, tt, slow and fast" $run 2,1]
append script $blocks
append script [join [list \
    "set xrange \[-0.5:15.5\]" \
    "set xtics 1" \
    "set format x \"\"" \
    "set ylabel \"Sink 0 current (uA)\"" \
    "set key top left font \",8\"" \
    "set arrow 1 from -0.5,20 to 15.5,20 nohead dt 2 lc rgb \"#404040\"" \
    "plot [join $currents {, }]" \
    "unset arrow 1" \
    "set format x \"%g\"" \
    "set xlabel \"Trim code\"" \
    "set ylabel \"Step from code below (%)\"" \
    "set ytics 0.2" \
    "set key top left" \
    "plot [join $steps {, }]" \
    "unset multiplot" \
    ""] \n]
draw trim trim $script
