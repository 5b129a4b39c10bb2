# ============================================================================
# logic.tcl  reads the logic bench and reset test logs
# ============================================================================

namespace eval logic {
    # The reset test lists at most this many points
    variable shown_limit 20
}

# Figure line "name = integer", each name once
proc logic::figure {figures line name} {
    if {![regexp "^$name = (\\d+)\$" $line -> value]} {
        error "logic: garbled line '$line'"
    }
    if {[dict exists $figures $name]} {
        error "logic: $name is printed twice"
    }
    return [dict set figures $name [scan $value %d]]
}

proc logic::require {figures names} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "logic: no $name line"
        }
    }
}

# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------

# Check lines are "pass  NAME DETAIL" or "FAIL  NAME DETAIL", and both
# counts follow the last of them. Returns checks, failures and the failed
# lines.
proc logic::bench {text} {
    set figures [dict create]
    set passed 0
    set failed {}
    foreach line [split $text \n] {
        if {[regexp {^(pass|FAIL)\M} $line -> verdict]} {
            if {![regexp {^(pass|FAIL)  \S} $line]} {
                error "logic: garbled check line '$line'"
            }
            if {[dict size $figures] > 0} {
                error "logic: check line after the counts: '$line'"
            }
            if {$verdict eq "pass"} {
                incr passed
            } else {
                lappend failed $line
            }
        } elseif {[regexp {^(bench_checks|bench_failures)\M} $line -> name]} {
            set figures [figure $figures $line $name]
        }
    }
    require $figures {bench_checks bench_failures}
    set checks [dict get $figures bench_checks]
    set failures [dict get $figures bench_failures]
    set total [expr {$passed + [llength $failed]}]
    if {$total == 0} {
        error "logic: the bench printed no check lines"
    }
    if {$checks != $total} {
        error "logic: the bench counts $checks checks but prints $total"
    }
    if {$failures != [llength $failed]} {
        error "logic: the bench counts $failures failures but prints [llength $failed]"
    }
    return [dict create checks $checks failures $failures failed $failed]
}

# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

# Lines "unknown  WHERE N bits, ..." for the first points with unknown
# outputs, then power_on_unknowns, reset_points and reset_unknowns

proc logic::reset {text} {
    variable shown_limit
    set figures [dict create]
    set shown {}
    foreach line [split $text \n] {
        if {[regexp {^unknown\M} $line]} {
            if {![regexp {^unknown  (\S.*?) +(\d+) bits,} $line -> where count]} {
                error "logic: garbled line '$line'"
            }
            if {$count == 0} {
                error "logic: a point with no unknown bits is listed: '$line'"
            }
            lappend shown $count
        } elseif {[regexp {^(power_on_unknowns|reset_points|reset_unknowns)\M} $line -> name]} {
            set figures [figure $figures $line $name]
        }
    }
    require $figures {power_on_unknowns reset_points reset_unknowns}
    set unknowns [dict get $figures reset_unknowns]
    if {[dict get $figures power_on_unknowns] == 0} {
        error "logic: the reset test did not start from unknown outputs"
    }
    if {[dict get $figures reset_points] == 0} {
        error "logic: the reset test looked at no point"
    }
    set sum [tcl::mathop::+ 0 {*}$shown]
    if {[llength $shown] > $shown_limit} {
        error "logic: [llength $shown] points listed, more than $shown_limit"
    }
    if {$sum > $unknowns || ([llength $shown] < $shown_limit && $sum != $unknowns)} {
        error "logic: the test counts $unknowns unknown bits but lists $sum"
    }
    return [dict merge $figures [dict create shown [llength $shown]]]
}

# ----------------------------------------------------------------------------
# CPU time
# ----------------------------------------------------------------------------

# Output of the shell's times: its own user and system time, then its
# children's. Returns the children's sum in seconds.
proc logic::cpu_seconds {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "logic: no CPU times in '$text'"
    }
    set total 0.0
    foreach word [regexp -all -inline {\S+} [lindex $lines end]] {
        if {![regexp {^(\d+)m([0-9.]+)s$} $word -> minutes seconds]} {
            error "logic: cannot read the CPU time '$word'"
        }
        set total [expr {$total + 60 * $minutes + $seconds}]
    }
    return $total
}
