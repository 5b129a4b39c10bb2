# ============================================================================
# flow.tcl  slack, violations and run time from the flow's reports
# ============================================================================

namespace eval flow {}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

proc flow::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "flow: cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# A finite number, or an error that names it
proc flow::number {text what} {
    if {![string is double -strict $text]
        || [catch {expr {abs($text) < 1e300}} finite] || !$finite} {
        error "flow: $what is '$text', not a number"
    }
    return [expr {double($text)}]
}

# Every "name = value" line of a tool's output, each name once
proc flow::values {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[dict exists $values $name]} {
                error "flow: $name is printed twice"
            }
            dict set values $name [flow::number $value $name]
        }
    }
    return $values
}

proc flow::value {values name} {
    if {![dict exists $values $name]} {
        error "flow: no value for $name"
    }
    return [dict get $values $name]
}

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

# Worst slack of an OpenSTA report_checks text. Every path must end on one
# slack line whose sign agrees with its MET or VIOLATED tag.
proc flow::worst_slack {text} {
    if {[string match "*No paths found*" $text]} {
        error "flow: the report holds no path"
    }
    set paths [regexp -all -line {^Startpoint: } $text]
    set slacks {}
    foreach line [split $text \n] {
        if {![string match "*slack*" $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value tag]} {
            error "flow: cannot read the slack line '[string trim $line]'"
        }
        set value [flow::number $value slack]
        if {($value < 0) != ($tag eq "VIOLATED")} {
            error "flow: slack $value is tagged $tag"
        }
        lappend slacks $value
    }
    if {$paths == 0} {
        error "flow: the report holds no path"
    }
    if {[llength $slacks] != $paths} {
        error "flow: $paths paths but [llength $slacks] slack lines"
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# Lowest of a list of slacks, one for each library of a corner
proc flow::worst {slacks} {
    if {[llength $slacks] == 0} {
        error "flow: no slack to compare"
    }
    foreach slack $slacks {
        flow::number $slack slack
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# check_setup, and report_check_types with -violators, print nothing when
# every endpoint is constrained, every register clocked and no limit broken.
proc flow::empty_report {text what} {
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    if {[llength $lines] > 0} {
        error "flow: $what reports: [join $lines {; }]"
    }
}

# A driver without parasitics may only drive a net of its own pin. Each
# listed pin comes with the count of pins and ports on its net.
proc flow::check_annotation {text} {
    if {![regexp -line {^Found (\d+) unannotated drivers\.$} $text -> count]} {
        error "flow: no count of unannotated drivers"
    }
    if {![regexp -line {^Found (\d+) partially unannotated drivers\.$} $text -> partial]} {
        error "flow: no count of partially unannotated drivers"
    }
    if {$partial > 0} {
        error "flow: $partial drivers are partly without parasitics"
    }
    set listed 0
    foreach line [split $text \n] {
        if {![string match "unannotated *" $line]} {
            continue
        }
        if {![regexp {^unannotated (\S+) (\d+) (\d+)$} $line -> pin pins ports]} {
            error "flow: cannot read '$line'"
        }
        if {$pins > 1 || $ports > 0} {
            error "flow: $pin drives a load but has no parasitics"
        }
        incr listed
    }
    if {$listed != $count} {
        error "flow: $count unannotated drivers but $listed listed"
    }
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

# Violations left by the detailed router: the count of its last iteration,
# from a log that reaches the end of detailed routing.
proc flow::route_violations {log} {
    set counts {}
    foreach line [split $log \n] {
        if {![string match "*Number of violations*" $line]} {
            continue
        }
        if {![regexp {Number of violations = (\d+)\.\s*$} $line -> count]} {
            error "flow: cannot read the violation line '[string trim $line]'"
        }
        lappend counts $count
    }
    if {[llength $counts] == 0} {
        error "flow: the router log holds no violation count"
    }
    set complete [string first "Complete detail routing" $log]
    set last [string last "Number of violations" $log]
    if {$complete < 0 || $complete < $last} {
        error "flow: the router log does not reach the end of detailed routing"
    }
    return [lindex $counts end]
}

# Violations listed in the router's DRC report, one "violation type" each
proc flow::report_violations {report} {
    return [regexp -all -line {^\s*violation type:} $report]
}

# ----------------------------------------------------------------------------
# Design size and run time
# ----------------------------------------------------------------------------

# Area and utilisation from OpenROAD's report_design_area
proc flow::design_area {text} {
    if {![regexp -line {^Design area (\S+) um\^2 (\S+)% utilization\.\s*$} $text -> area utilisation]} {
        error "flow: no design area line"
    }
    return [list [flow::number $area area] [flow::number $utilisation utilisation]]
}

# CPU seconds of a command's children from the two lines of bash's times
proc flow::cpu_seconds {text} {
    set lines [split [string trim $text] \n]
    set pattern {^(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s$}
    if {[llength $lines] != 2
        || ![regexp $pattern [string trim [lindex $lines 1]] -> user_m user_s system_m system_s]} {
        error "flow: cannot read CPU time from '$text'"
    }
    return [expr {60 * $user_m + $user_s + 60 * $system_m + $system_s}]
}
