# ---------------------------------------------------------------------------
#  paths.tcl    wiring resistance between terminals of an rc netlist
# ---------------------------------------------------------------------------

namespace eval mudgm::paths {
    variable iteration_limit 20000
    variable tolerance       1e-9
    variable mos_models      {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable cap_models      {cap_cmim}
    variable scales {
        ""   1.0
        t    1e12
        g    1e9
        meg  1e6
        k    1e3
        m    1e-3
        u    1e-6
        n    1e-9
        p    1e-12
        f    1e-15
    }
}

# ---------------------------------------------------------------------------
#  Numbers and nets
# ---------------------------------------------------------------------------

# SPICE number with an optional scale suffix. Anything after the suffix
# (10kohm) is refused rather than ignored as SPICE would.
proc mudgm::paths::number {text} {
    variable scales

    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text -> mantissa suffix]} {
        error "\"$text\" is not a number"
    }
    # scan and not expr, so that 010 is ten and not octal eight
    scan $mantissa %lg value
    set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    if {$value != $value || abs($value) == Inf} {
        error "\"$text\" is not a finite number"
    }
    return $value
}

proc mudgm::paths::net_of {node} {
    set split [string first __ $node]
    if {$split > 0} {
        return [string range $node 0 [expr {$split - 1}]]
    }
    return $node
}

# ---------------------------------------------------------------------------
#  Netlist
# ---------------------------------------------------------------------------

# Statements of a SPICE file as pairs of line number and text, continuation
# lines joined to their statement
proc mudgm::paths::Statements {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                error "$path:$number: continuation line with nothing to continue"
            }
            set last [lindex $statements end]
            lset statements end 1 "[lindex $last 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }
    return $statements
}

# Returns a dict of file, resistors {a b ohm}, rppd {name end1 end2 body}
# and mos {name drain gate source body}.
proc mudgm::paths::read_netlist {path} {
    variable mos_models
    variable cap_models

    set resistors {}
    set rppd      {}
    set mos       {}
    set inside    ""
    set seen      0
    foreach statement [Statements $path] {
        lassign $statement line text
        set where "$path:$line"
        set words [regexp -all -inline {\S+} $text]
        set name [lindex $words 0]
        switch -- [string tolower [string index $name 0]] {
            r {
                if {[llength $words] != 4} {
                    error "$where: resistor $name needs two nodes and a value"
                }
                lassign $words - a b value
                if {[catch {number $value} ohm]} {
                    error "$where: resistor $name: $ohm"
                }
                if {$ohm <= 0} {
                    error "$where: resistor $name has value $value, not above zero"
                }
                lappend resistors [list $a $b $ohm]
            }
            c {
                if {[llength $words] < 4} {
                    error "$where: capacitor $name needs two nodes and a value"
                }
            }
            x {
                set nodes {}
                set parameters 0
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        if {![regexp {^[^=]+=[^=]+$} $word]} {
                            error "$where: device $name has a garbled parameter \"$word\""
                        }
                        set parameters 1
                    } elseif {$parameters} {
                        error "$where: device $name has \"$word\" among its parameters"
                    } else {
                        lappend nodes $word
                    }
                }
                set model [string tolower [lindex $nodes end]]
                set nodes [lrange $nodes 0 end-1]
                if {$model eq "rppd"} {
                    if {[llength $nodes] != 3} {
                        error "$where: rppd $name needs 3 terminals, not [llength $nodes]"
                    }
                    lappend rppd [list $name {*}$nodes]
                } elseif {$model in $mos_models} {
                    if {[llength $nodes] != 4} {
                        error "$where: $model $name needs 4 terminals, not [llength $nodes]"
                    }
                    lappend mos [list $name {*}$nodes]
                } elseif {$model in $cap_models} {
                    # A MIM passes no DC current
                } else {
                    error "$where: device $name has unknown model \"$model\""
                }
            }
            . {
                switch -- [string tolower $name] {
                    .subckt {
                        if {$inside ne "" || $seen} {
                            error "$where: second .subckt, the netlist must be flat"
                        }
                        set inside [lindex $words 1]
                        set seen 1
                    }
                    .ends {
                        if {$inside eq ""} {
                            error "$where: .ends without .subckt"
                        }
                        set inside ""
                    }
                    .end {}
                    default {
                        error "$where: unexpected control line \"$name\""
                    }
                }
            }
            default {
                error "$where: cannot parse \"$text\""
            }
        }
    }
    if {$inside ne ""} {
        error "$path: .subckt $inside has no .ends"
    }
    if {[llength $resistors] == 0} {
        error "$path holds no resistor, extract it with resistance"
    }
    return [dict create file $path resistors $resistors rppd $rppd mos $mos]
}

# ---------------------------------------------------------------------------
#  Terminal selectors
# ---------------------------------------------------------------------------

# A selector is {rppd NET}, {mos NET ?gate=NET? ?drain=NET?} or {port NET}.
# Returns the sorted nodes of the matching terminals.
proc mudgm::paths::select {netlist selector} {
    set options [Options $selector]
    lassign $selector kind net
    set nodes {}
    switch -- $kind {
        rppd {
            # A unit with both ends on the net is a dummy shorted over its
            # body and is not a terminal of the resistor string.
            foreach device [dict get $netlist rppd] {
                lassign $device - first second
                set on_first  [expr {[net_of $first] eq $net}]
                set on_second [expr {[net_of $second] eq $net}]
                if {$on_first && !$on_second} {
                    lappend nodes $first
                } elseif {$on_second && !$on_first} {
                    lappend nodes $second
                }
            }
        }
        mos {
            # Extraction does not keep which diffusion is the drain, so drain=
            # is matched on the opposite source or drain terminal.
            foreach device [dict get $netlist mos] {
                lassign $device - drain gate source
                if {[dict exists $options gate]
                        && [net_of $gate] ne [dict get $options gate]} {
                    continue
                }
                foreach {this other} [list $drain $source $source $drain] {
                    if {[net_of $this] ne $net} {
                        continue
                    }
                    if {[dict exists $options drain]
                            && [net_of $other] ne [dict get $options drain]} {
                        continue
                    }
                    lappend nodes $this
                }
            }
        }
        port {
            # The node of the port's label, such as a rail's star point
            foreach resistor [dict get $netlist resistors] {
                if {$net in [lrange $resistor 0 1]} {
                    lappend nodes $net
                    break
                }
            }
        }
    }
    if {[llength $nodes] == 0} {
        error "selector \"$selector\" matches no terminal in [dict get $netlist file]"
    }
    return [lsort -unique $nodes]
}

proc mudgm::paths::Options {selector} {
    if {[llength $selector] < 2} {
        error "selector \"$selector\" needs a kind and a net"
    }
    set kind [lindex $selector 0]
    switch -- $kind {
        rppd    {set allowed {}}
        mos     {set allowed {gate drain}}
        port    {set allowed {}}
        default {error "selector \"$selector\" has unknown kind \"$kind\""}
    }
    set options [dict create]
    foreach word [lrange $selector 2 end] {
        if {![regexp {^([a-z]+)=([^=\s]+)$} $word -> key value]
                || $key ni $allowed} {
            error "selector \"$selector\" has unknown option \"$word\""
        }
        if {[dict exists $options $key]} {
            error "selector \"$selector\" gives $key twice"
        }
        dict set options $key $value
    }
    return $options
}

# ---------------------------------------------------------------------------
#  Resistor network
# ---------------------------------------------------------------------------

# Returns a dict of index (node to number) and adjacency (per node a flat
# list of neighbour and conductance).
proc mudgm::paths::network {netlist} {
    set index     [dict create]
    set adjacency {}
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor a b ohm
        if {$a eq $b} {
            continue
        }
        foreach node [list $a $b] {
            if {![dict exists $index $node]} {
                dict set index $node [llength $adjacency]
                lappend adjacency {}
            }
        }
        set i [dict get $index $a]
        set j [dict get $index $b]
        set conductance [expr {1.0 / $ohm}]
        lset adjacency $i end+1 $j
        lset adjacency $i end+1 $conductance
        lset adjacency $j end+1 $i
        lset adjacency $j end+1 $conductance
    }
    return [dict create index $index adjacency $adjacency]
}

# ---------------------------------------------------------------------------
#  Effective resistance
# ---------------------------------------------------------------------------

# The nodes of each group are tied together. 1 A goes into group A while
# group B is held at 0 V, and the resistance is the voltage of A.
proc mudgm::paths::resistance {network from to {limit ""}} {
    variable iteration_limit
    variable tolerance

    if {$limit eq ""} {
        set limit $iteration_limit
    }
    if {![string is integer -strict $limit] || $limit < 1} {
        error "iteration limit \"$limit\" is not a positive integer"
    }
    set from [lsort -unique $from]
    set to   [lsort -unique $to]
    if {[llength $from] == 0 || [llength $to] == 0} {
        error "a group of nodes is empty"
    }
    set shared {}
    foreach node $from {
        if {$node in $to} {
            lappend shared $node
        }
    }
    if {[llength $shared] > 0} {
        error "the groups share [llength $shared] node(s): [lrange $shared 0 4]"
    }

    # Group members by node number
    set index     [dict get $network index]
    set adjacency [dict get $network adjacency]
    set grounded [dict create]
    foreach node $to {
        if {[dict exists $index $node]} {
            dict set grounded [dict get $index $node] 1
        }
    }
    set unknown [dict create]
    set queue {}
    foreach node $from {
        if {[dict exists $index $node]} {
            set i [dict get $index $node]
            dict set unknown $i 0
            lappend queue $i
        }
    }

    # Nodes reached from A without passing B
    set count   1
    set reached 0
    set head    0
    while {$head < [llength $queue]} {
        set i [lindex $queue $head]
        incr head
        foreach {j conductance} [lindex $adjacency $i] {
            if {[dict exists $grounded $j]} {
                set reached 1
            } elseif {![dict exists $unknown $j]} {
                dict set unknown $j $count
                incr count
                lappend queue $j
            }
        }
    }
    if {!$reached} {
        error "the groups are not connected by resistors\
                ([lindex $from 0] ... and [lindex $to 0] ...)"
    }

    # Conductance rows
    set diagonal [lrepeat $count 0.0]
    set columns  [lrepeat $count {}]
    set values   [lrepeat $count {}]
    foreach i $queue {
        set row [dict get $unknown $i]
        set sum [lindex $diagonal $row]
        set rowcolumns [lindex $columns $row]
        set rowvalues  [lindex $values $row]
        foreach {j conductance} [lindex $adjacency $i] {
            if {[dict exists $grounded $j]} {
                set sum [expr {$sum + $conductance}]
                continue
            }
            set column [dict get $unknown $j]
            if {$column == $row} {
                continue
            }
            set sum [expr {$sum + $conductance}]
            lappend rowcolumns $column
            lappend rowvalues  $conductance
        }
        lset diagonal $row $sum
        lset columns  $row $rowcolumns
        lset values   $row $rowvalues
    }

    return [Conjugate $diagonal $columns $values $limit $tolerance]
}

proc mudgm::paths::Product {diagonal columns values vector} {
    set result {}
    foreach d $diagonal rowcolumns $columns rowvalues $values v $vector {
        set sum [expr {$d * $v}]
        foreach j $rowcolumns g $rowvalues {
            set sum [expr {$sum - $g * [lindex $vector $j]}]
        }
        lappend result $sum
    }
    return $result
}

proc mudgm::paths::Dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

proc mudgm::paths::Residual {vector} {
    set sum 0.0
    foreach x $vector {
        set sum [expr {$sum + abs($x)}]
    }
    return $sum
}

# Conjugate gradient with a diagonal preconditioner, 1 A into unknown 0.
# The error of the voltage at unknown 0 is at most the resistance times the
# sum of the residual currents, so that sum is held under the tolerance in
# amperes and the result is good to that fraction.
proc mudgm::paths::Conjugate {diagonal columns values limit tolerance} {
    set size [llength $diagonal]
    set inverse [lmap d $diagonal {expr {1.0 / $d}}]
    set load [lreplace [lrepeat $size 0.0] 0 0 1.0]

    set x [lrepeat $size 0.0]
    set r $load
    set z [lmap a $r w $inverse {expr {$a * $w}}]
    set p $z
    set rz [Dot $r $z]
    set iteration 0
    while 1 {
        if {[Residual $r] <= $tolerance} {
            # The updated residual drifts from the true one over many steps,
            # so it is recomputed and the search restarted if it is off.
            set r [lmap b $load a [Product $diagonal $columns $values $x] {
                expr {$b - $a}
            }]
            if {[Residual $r] <= $tolerance} {
                break
            }
            set z [lmap a $r w $inverse {expr {$a * $w}}]
            set p $z
            set rz [Dot $r $z]
        }
        if {$iteration >= $limit} {
            error "no convergence within $limit iterations\
                    (residual [format %.3g [Residual $r]] A)"
        }
        incr iteration

        set q [Product $diagonal $columns $values $p]
        set alpha [expr {$rz / [Dot $p $q]}]
        set x [lmap a $x b $p {expr {$a + $alpha * $b}}]
        set r [lmap a $r b $q {expr {$a - $alpha * $b}}]
        set z [lmap a $r w $inverse {expr {$a * $w}}]
        set next [Dot $r $z]
        set beta [expr {$next / $rz}]
        set rz $next
        set p [lmap a $z b $p {expr {$a + $beta * $b}}]
    }

    set ohm [lindex $x 0]
    if {!($ohm > 0)} {
        error "solution gives a resistance of $ohm ohm"
    }
    return $ohm
}

# ---------------------------------------------------------------------------
#  Path table
# ---------------------------------------------------------------------------

# One path a line: a name and two selectors, each starting with its kind,
# for example "sw3_r8  rppd r8  mos r8 gate=trim3". Returns a list of
# {name selector selector}.
proc mudgm::paths::read_table {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read path table $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set result {}
    set names  {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set comment [string first # $line]
        if {$comment >= 0} {
            set line [string range $line 0 [expr {$comment - 1}]]
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set name [lindex $words 0]
        if {$name in {rppd mos port} || ![regexp {^[A-Za-z0-9_.]+$} $name]} {
            error "$path:$number: \"$name\" is not a path name"
        }
        if {$name in $names} {
            error "$path:$number: path $name appears more than once"
        }
        set selectors {}
        foreach word [lrange $words 1 end] {
            if {$word in {rppd mos port}} {
                lappend selectors [list $word]
            } elseif {[llength $selectors] == 0} {
                error "$path:$number: path $name has \"$word\" before a selector"
            } else {
                lset selectors end [concat [lindex $selectors end] [list $word]]
            }
        }
        if {[llength $selectors] != 2} {
            error "$path:$number: path $name needs two selectors,\
                    not [llength $selectors]"
        }
        foreach selector $selectors {
            if {[catch {Options $selector} message]} {
                error "$path:$number: $message"
            }
        }
        lappend names $name
        lappend result [list $name {*}$selectors]
    }
    if {[llength $result] == 0} {
        error "path table $path holds no path"
    }
    return $result
}

# ---------------------------------------------------------------------------
#  Command line
# ---------------------------------------------------------------------------

# Every path is computed before anything is printed, so that a failure
# leaves no partial table behind.
proc mudgm::paths::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh paths.tcl NETLIST TABLE"
    }
    lassign $arguments netlist_file table_file
    set table   [read_table $table_file]
    set netlist [read_netlist $netlist_file]
    set network [network $netlist]

    set lines [list "# resistance in ohm, netlist $netlist_file"]
    foreach row $table {
        lassign $row name first second
        if {[catch {
            resistance $network [select $netlist $first] [select $netlist $second]
        } ohm]} {
            error "path $name: $ohm"
        }
        lappend lines [format "%-16s %12.3f" $name $ohm]
    }
    puts [join $lines \n]
}

if {[info exists argv0]
        && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {mudgm::paths::main $argv} message]} {
        puts stderr "paths: $message"
        exit 1
    }
}
