# ============================================================================
# settle.tcl  settling time of a step against a band
# ============================================================================

namespace eval settle {}

# Reads a whitespace table of time and value, as ngspice's wrdata writes it
proc settle::read_table {path} {
    if {![file readable $path]} {
        error "settle: cannot read $path"
    }
    set file [open $path]
    set times {}
    set values {}
    set count 0
    while {[gets $file line] >= 0} {
        incr count
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2 || ![string is double -strict [lindex $words 0]] || ![string is double -strict [lindex $words 1]]} {
            close $file
            error "settle: $path line $count is not two numbers: '$line'"
        }
        lappend times [lindex $words 0]
        lappend values [lindex $words 1]
    }
    close $file
    if {[llength $times] < 2} {
        error "settle: $path holds fewer than two points"
    }
    return [list $times $values]
}

# Time from the step until the value last leaves final +- band. The final
# value is the mean over the last window. Returns seconds.
proc settle::time {times values step window band} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "settle: times and values differ in length or are too short"
    }
    if {$band <= 0} {
        error "settle: band must be positive"
    }
    set end [lindex $times end]
    if {$step < [lindex $times 0] || $step >= $end - $window} {
        error "settle: the step at $step leaves no window before $end"
    }
    set sum 0.0
    set count 0
    foreach t $times v $values {
        if {$t >= $end - $window} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    set final [expr {$sum / $count}]
    set last $step
    set previous_t ""
    set previous_v ""
    foreach t $times v $values {
        if {$t >= $step && abs($v - $final) > $band} {
            set last $t
        }
        if {$t > $step && $previous_t ne "" && abs($previous_v - $final) > $band && abs($v - $final) <= $band} {
            # interpolate the exit between the two points
            set limit [expr {$previous_v > $final ? $final + $band : $final - $band}]
            set fraction [expr {($limit - $previous_v) / ($v - $previous_v)}]
            set last [expr {$previous_t + $fraction * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return [list [expr {$last - $step}] $final]
}

# Points with start <= t < stop, and the last value before start
proc settle::window {times values start stop} {
    set part_t {}
    set part_v {}
    set before ""
    foreach t $times v $values {
        if {$t < $start} {
            set before $v
        } elseif {$t < $stop} {
            lappend part_t $t
            lappend part_v $v
        }
    }
    if {$before eq "" || [llength $part_t] < 2} {
        error "settle: no points around the window $start to $stop"
    }
    return [list $part_t $part_v $before]
}
