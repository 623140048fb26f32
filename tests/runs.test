# ---------------------------------------------------------------------------
#  runs.test    generator, configuration entries and printed figures
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl runs.tcl]

# Configurations name their includes from the project's root.
cd $root

proc case {name} {
    file join tests cases $name
}

proc output {} {
    set channel [open [case runs_output.txt]]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a driver script with arguments and returns its exit status and what
# it wrote to stderr, without starting a simulation.
proc runScript {script args} {
    set status [catch {
        exec [info nameofexecutable] [file join tcl $script] {*}$args 2>@1
    } output]
    list $status [lindex [split $output \n] 0]
}

# ---------------------------------------------------------------------------
#  variant
# ---------------------------------------------------------------------------

test variant-default {no argument names mudgm} -body {
    mudgm::runs::variant {}
} -result mudgm

test variant-hv {the 3.3 V variant by name} -body {
    mudgm::runs::variant mudgm_hv
} -result mudgm_hv

test variant-unknown {an unknown generator is refused} -body {
    mudgm::runs::variant mudgm_lv
} -returnCodes error -result {generator "mudgm_lv" is none of mudgm, mudgm_hv}

test variant-two {two generators at once are refused} -body {
    mudgm::runs::variant {mudgm mudgm_hv}
} -returnCodes error -result {one generator expected, got "mudgm mudgm_hv"}

# ---------------------------------------------------------------------------
#  jobs
# ---------------------------------------------------------------------------

# Returns what jobs gives with JOBS set to the value, or unset for "unset",
# and restores the environment.
proc jobsWith {value} {
    global env
    set saved [array get env JOBS]
    unset -nocomplain env(JOBS)
    if {$value ne "unset"} {
        set env(JOBS) $value
    }
    set status [catch {mudgm::runs::jobs} result]
    unset -nocomplain env(JOBS)
    array set env $saved
    list $status $result
}

test jobs-unset {every core where JOBS is unset or empty} -body {
    list [jobsWith unset] [jobsWith ""]
} -result {{0 {}} {0 {}}}

test jobs-two {two cores} -body {
    jobsWith 2
} -result {0 {-j 2}}

test jobs-garbled {a JOBS that is no whole number is refused} -body {
    list [jobsWith two] [jobsWith 0] [jobsWith -2]
} -result [list {1 {JOBS "two" is not a whole number of cores}} \
    {1 {JOBS "0" is not a whole number of cores}} \
    {1 {JOBS "-2" is not a whole number of cores}}]

test drivers-jobs {each driver refuses a garbled JOBS before any run} -body {
    lmap script {crossings.tcl mismatch.tcl budget.tcl} {
        set status [catch {
            exec env JOBS=many [info nameofexecutable] [file join tcl $script] \
                mudgm_hv 2>@1
        } output]
        list $status [lindex [split $output \n] 0]
    }
} -result [lmap name {crossings mismatch budget} {
    list 1 "$name: JOBS \"many\" is not a whole number of cores"
}]

# ---------------------------------------------------------------------------
#  entries and require
# ---------------------------------------------------------------------------

test entries-corners {corners of the included file come first} -body {
    mudgm::runs::entries [case runs_config.toml] corner
} -result {tt slow slow_hot}

test entries-benches {bench names wherever the name key stands} -body {
    mudgm::runs::entries [case runs_config.toml] bench
} -result {dc trim vddl_late}

test entries-none {a table that the file lacks gives no names} -body {
    mudgm::runs::entries [case runs_limits.toml] bench
} -result {}

test entries-missing {a missing configuration is refused} -body {
    mudgm::runs::entries [case runs_absent.toml] corner
} -returnCodes error -result {configuration tests/cases/runs_absent.toml is missing or unreadable}

test entries-unnamed {an entry without a name is refused} -body {
    mudgm::runs::entries [case runs_unnamed.toml] bench
} -returnCodes error -result {tests/cases/runs_unnamed.toml: the [[bench]] entry above line 8 has no name}

test entries-unnamed-other {an unnamed entry of another table is not read} -body {
    mudgm::runs::entries [case runs_unnamed.toml] corner
} -result tt

test entries-twice {a corner in two files is refused} -body {
    mudgm::runs::entries [case runs_twice.toml] corner
} -returnCodes error -result {tests/cases/runs_twice.toml: corner slow appears twice}

test entries-cycle {a file that includes itself is refused} -body {
    mudgm::runs::entries [case runs_cycle.toml] corner
} -returnCodes error -result {tests/cases/runs_cycle.toml includes itself}

test entries-unquoted {a name that is no quoted string is refused} -body {
    mudgm::runs::entries [case runs_unquoted.toml] corner
} -returnCodes error -result {tests/cases/runs_unquoted.toml line 3: the name tt is not a quoted string}

test require-known {known corners pass} -body {
    mudgm::runs::require [case runs_config.toml] corner {tt slow_hot}
} -result {}

test require-unknown {an unknown corner is named with the known ones} -body {
    mudgm::runs::require [case runs_config.toml] corner {tt slow_cold}
} -returnCodes error -result {corner slow_cold is not in tests/cases/runs_config.toml, which holds tt, slow, slow_hot}

test require-project {the crossings of mudgm_hv hold their corners and the trim bench} -body {
    mudgm::runs::require bench/crossings_hv.toml corner \
        {slow_bcs fast_wcs slow_hot fast_release slow_shifter tt slow fast}
    mudgm::runs::require bench/crossings_hv.toml bench {trim dc pd pd_ramp kick startup}
} -result {}

# ---------------------------------------------------------------------------
#  bench_lines and figure
# ---------------------------------------------------------------------------

test lines-one {one line of a bench at a code} -body {
    mudgm::runs::bench_lines [output] dc slow_hot
} -result {{dc slow_hot trim=11.0: filter_offset_mv=0.0013387, iout_ua=27.31..27.35}}

test lines-several {a line for each value of at} -body {
    llength [mudgm::runs::bench_lines [output] pd slow_hot]
} -result 2

test lines-prefix {a bench whose name begins another's is kept apart} -body {
    llength [mudgm::runs::bench_lines [output] pd_brownout slow_hot]
} -result 1

test lines-samples {a line of mismatch samples with their sigma} -body {
    llength [mudgm::runs::bench_lines [output] mismatch fast]
} -result 1

test lines-absent {a bench that printed nothing} -body {
    mudgm::runs::bench_lines [output] startup fast_release
} -returnCodes error -result {signoff sim printed no line for startup at fast_release}

test lines-other-corner {a bench printed at another corner only} -body {
    mudgm::runs::bench_lines [output] dc slow
} -returnCodes error -result {signoff sim printed no line for dc at slow}

test lines-command-failed {a command bench that exited non-zero} -body {
    mudgm::runs::bench_lines [output] release fast_release
} -returnCodes error -match glob -result {release failed at fast_release: the command of bench release exited with 1:*}

test lines-deck-failed {a deck that ngspice could not run} -body {
    mudgm::runs::bench_lines [output] kick fast_release
} -returnCodes error -match glob -result {kick failed at fast_release: ngspice: Error: Transient op failed*}

test figure-one {a single value} -body {
    mudgm::runs::figure [lindex [mudgm::runs::bench_lines [output] dc slow_hot] 0] filter_offset_mv
} -result 0.0013387

test figure-range {both ends of a range} -body {
    mudgm::runs::figure [lindex [mudgm::runs::bench_lines [output] dc slow_hot] 0] iout_ua
} -result {27.31 27.35}

test figure-first {the first figure of a line} -body {
    mudgm::runs::figure [lindex [mudgm::runs::bench_lines [output] pd slow_hot] 1] idd_ua
} -result 0.47

test figure-void {a voided figure is refused} -body {
    mudgm::runs::figure [lindex [mudgm::runs::bench_lines [output] pd_brownout slow_hot] 0] idd_ua
} -returnCodes error -match glob -result {figure idd_ua is "none", not a number, in: pd_brownout*}

test figure-missing {a figure that the line lacks} -body {
    mudgm::runs::figure [lindex [mudgm::runs::bench_lines [output] dc slow_hot] 0] idd_ua
} -returnCodes error -match glob -result {no figure idd_ua in: dc slow_hot*}

test figure-suffix {a name is not found inside a longer one} -body {
    mudgm::runs::figure "pd tt: leak_na=0.5, off_pct=0.1" na
} -returnCodes error -match glob -result {no figure na in:*}

# ---------------------------------------------------------------------------
#  logged_figures
# ---------------------------------------------------------------------------

# Writes the logs given as name and text pairs into a fresh folder, whose
# name it returns.
proc logFolder {args} {
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $temporary runs_logs_[pid]]
    file delete -force $folder
    file mkdir $folder
    foreach {name text} $args {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

test logged-both {figures of the deck and then of its post script} -body {
    mudgm::runs::logged_figures [logFolder \
        run.log "Circuit: * run at fast\nfilter_offset_mv = 1.3379685564e-03\n\
onoise_total_n.xtb.xdut.xgen.xbank.xmo0.nsg13_hv_nmos = 5.03e-02\n\
inoise_total = 7.3693545122e-02\n  echo a = b c\n" \
        post.log "sink_core_na = 3.477\nsink_check_pct = 0.0000\n"]
} -result {{filter_offset_mv = 1.3379685564e-03} {inoise_total = 7.3693545122e-02} {sink_core_na = 3.477} {sink_check_pct = 0.0000}}

test logged-deck {a deck without a post script} -body {
    mudgm::runs::logged_figures [logFolder run.log "iout_ua = 19.8\n"]
} -result {{iout_ua = 19.8}}

test logged-none {a folder without logs is refused} -body {
    mudgm::runs::logged_figures [logFolder]
} -returnCodes error -match glob -result {*runs_logs_* holds no run.log or post.log}

test logged-silent {logs that print no figure are refused} -body {
    mudgm::runs::logged_figures [logFolder run.log "Note: Simulation executed\n"]
} -returnCodes error -match glob -result {*runs_logs_*: its logs print no figure}

# ---------------------------------------------------------------------------
#  cut_figures
# ---------------------------------------------------------------------------

# A run folder as signoff sim lays it out under --out, with one log
proc cutOut {} {
    set folder [logFolder]
    file mkdir [file join $folder spec noise fast_hot_a]
    set channel [open [file join $folder spec noise fast_hot_a run.log] w]
    puts $channel "inoise_total = 7.4e-02\nnoise_na = 7.78"
    close $channel
    return $folder
}

test cut-whole {a line that was not cut gives no extra figures} -body {
    mudgm::runs::cut_figures "noise fast_hot: noise_na=7.78" [cutOut] fast_hot
} -result {}

test cut-plain {a run folder named by the corner alone} -body {
    set folder [cutOut]
    file rename [file join $folder spec noise fast_hot_a] [file join $folder spec noise fast]
    mudgm::runs::cut_figures "noise fast: noise_na=7.78, and 1 more" $folder fast
} -result {{inoise_total = 7.4e-02} {noise_na = 7.78}}

test cut-logged {a cut line gives every figure of its run} -body {
    mudgm::runs::cut_figures "noise fast_hot: noise_na=7.78, and 1 more" [cutOut] fast_hot
} -result {{inoise_total = 7.4e-02} {noise_na = 7.78}}

test cut-no-folder {a cut line whose run folder is missing} -body {
    mudgm::runs::cut_figures "noise slow: noise_na=7.1, and 3 more" [cutOut] slow
} -returnCodes error -match glob -result {no single run folder of noise at slow in *}

file delete -force [logFolder]

# ---------------------------------------------------------------------------
#  Drivers refuse an unknown generator before any run
# ---------------------------------------------------------------------------

test drivers-unknown {each driver names the generators it knows} -body {
    lmap script {crossings.tcl mismatch.tcl budget.tcl} {
        runScript $script mudgm_3v3
    }
} -result [lmap name {crossings mismatch budget} {
    list 1 "$name: generator \"mudgm_3v3\" is none of mudgm, mudgm_hv"
}]

test drivers-two {each driver takes one generator} -body {
    lindex [runScript budget.tcl mudgm mudgm_hv] 1
} -match glob -result {*one generator expected, got "mudgm mudgm_hv"}

cleanupTests
