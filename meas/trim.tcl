# ============================================================================
# trim.tcl  zero, reach and worst cases of the trim bench
# ============================================================================

namespace eval trim {}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# Every "name = value" line of a log, the last one of a name standing
proc trim::read_log {path} {
    if {![file readable $path]} {
        error "trim: cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# A finite number, or an error that names it
proc trim::value {values name} {
    if {![dict exists $values $name]} {
        error "trim: no value for $name"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value]
        || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
        error "trim: $name is '$value', not a number"
    }
    return [expr {double($value)}]
}

# Bridge error by code, sorted by code
proc trim::table {values codes} {
    set table {}
    foreach code $codes {
        lappend table [list $code [value $values d_code_$code]]
    }
    return [lsort -integer -index 0 $table]
}

# ----------------------------------------------------------------------------
# Zero and steps
# ----------------------------------------------------------------------------

# First rising zero crossing, by linear interpolation between the codes
# that hold it. With no crossing the end pair is extrapolated, so a bank out
# of reach reads below its first code or above its last. Also returns the
# step per code across the crossing.
proc trim::zero {table} {
    set table [lsort -integer -index 0 $table]
    set count [llength $table]
    if {$count < 2} {
        error "trim: a zero needs two codes, not $count"
    }
    set low [expr {$count - 2}]
    if {[lindex $table 0 1] > 0} {
        set low 0
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        if {[lindex $table $k 1] <= 0 && [lindex $table [expr {$k + 1}] 1] > 0} {
            set low $k
            break
        }
    }
    lassign [lindex $table $low] code_a error_a
    lassign [lindex $table [expr {$low + 1}]] code_b error_b
    set step [expr {($error_b - $error_a) / double($code_b - $code_a)}]
    if {$step == 0} {
        error "trim: D is flat between codes $code_a and $code_b"
    }
    return [list [expr {$code_a - $error_a / $step}] $step]
}

# Steps between neighbouring codes from first to last. Returns the largest
# step, and the largest difference between a step and the one expected
# from its neighbours, as a fraction of that expected step (or of half the
# median step, if larger), which a binary transition or a swapped bit
# shows. An end step is expected on the line through the next two.
proc trim::steps {table first last} {
    set errors [dict create]
    foreach row $table {
        dict set errors {*}$row
    }
    set steps {}
    for {set code $first} {$code < $last} {incr code} {
        foreach need [list $code [expr {$code + 1}]] {
            if {![dict exists $errors $need]} {
                error "trim: no bridge error at code $need"
            }
        }
        lappend steps [expr {[dict get $errors [expr {$code + 1}]] - [dict get $errors $code]}]
    }
    set count [llength $steps]
    if {$count < 3} {
        error "trim: steps need four codes or more"
    }
    set median [lindex [lsort -real $steps] [expr {$count / 2}]]
    if {$median <= 0} {
        error "trim: D does not rise from code $first to $last"
    }
    set deviation 0.0
    set worst $first
    for {set k 0} {$k < $count} {incr k} {
        if {$k == 0} {
            set expected [expr {2 * [lindex $steps 1] - [lindex $steps 2]}]
        } elseif {$k == $count - 1} {
            set expected [expr {2 * [lindex $steps end-1] - [lindex $steps end-2]}]
        } else {
            set expected [expr {([lindex $steps [expr {$k - 1}]] + [lindex $steps [expr {$k + 1}]]) / 2.0}]
        }
        set here [expr {abs([lindex $steps $k] - $expected) / max($expected, $median / 2.0)}]
        if {$here > $deviation} {
            set deviation $here
            set worst [expr {$first + $k}]
        }
    }
    return [list [tcl::mathfunc::max {*}$steps] $deviation $worst]
}

# ----------------------------------------------------------------------------
# Worst cases
# ----------------------------------------------------------------------------

# The named value of largest magnitude, sign kept; the first of equals
proc trim::worst {values names} {
    if {[llength $names] == 0} {
        error "trim: no values to compare"
    }
    set best ""
    foreach name $names {
        set value [value $values $name]
        if {$best eq "" || abs($value) > abs($worst)} {
            set best $name
            set worst $value
        }
    }
    return [list $best $worst]
}

# The named value that is largest (max) or smallest (min)
proc trim::extreme {values names sense} {
    if {$sense ni {max min}} {
        error "trim: sense must be max or min, not $sense"
    }
    if {[llength $names] == 0} {
        error "trim: no values to compare"
    }
    set best ""
    foreach name $names {
        set value [value $values $name]
        if {$best eq "" || ($sense eq "max" ? $value > $extreme : $value < $extreme)} {
            set best $name
            set extreme $value
        }
    }
    return [list $best $extreme]
}

# ----------------------------------------------------------------------------
# Reach
# ----------------------------------------------------------------------------

# Reach needed at each end, in LSB: 4 sigma of comparator offset at the
# top plate's LSB of the corner, plus 1 LSB for the error in C_Y
proc trim::need {sigma_mv lsb_mv} {
    if {$lsb_mv <= 0} {
        error "trim: the LSB must be positive, not $lsb_mv mV"
    }
    expr {4.0 * $sigma_mv / $lsb_mv + 1.0}
}
