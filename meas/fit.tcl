# ============================================================================
# fit.tcl  linear least squares, mean and sigma
# ============================================================================

namespace eval fit {}

proc fit::check_number {value what} {
    if {![string is double -strict $value]} {
        error "fit: $what is not a number: '$value'"
    }
}

# Coefficients b minimising |A b - y|, from the normal equations by Gaussian
# elimination with partial pivoting. rows is a list of rows of A.
proc fit::least_squares {rows targets} {
    set count [llength $rows]
    if {$count == 0 || $count != [llength $targets]} {
        error "fit: [llength $rows] rows against [llength $targets] targets"
    }
    set width [llength [lindex $rows 0]]
    if {$count < $width} {
        error "fit: $count points for $width coefficients"
    }
    for {set i 0} {$i < $width} {incr i} {
        for {set j 0} {$j <= $width} {incr j} {
            set m($i,$j) 0.0
        }
    }
    foreach row $rows target $targets {
        if {[llength $row] != $width} {
            error "fit: a row of [llength $row] values among rows of $width"
        }
        check_number $target "a target"
        foreach value $row {
            check_number $value "a value of a row"
        }
        for {set i 0} {$i < $width} {incr i} {
            set a [lindex $row $i]
            for {set j 0} {$j < $width} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + $a * [lindex $row $j]}]
            }
            set m($i,$width) [expr {$m($i,$width) + $a * $target}]
        }
    }

    # elimination
    for {set col 0} {$col < $width} {incr col} {
        set pivot $col
        for {set i $col} {$i < $width} {incr i} {
            if {abs($m($i,$col)) > abs($m($pivot,$col))} {
                set pivot $i
            }
        }
        if {abs($m($pivot,$col)) < 1e-300} {
            error "fit: the points do not fix coefficient $col"
        }
        for {set j 0} {$j <= $width} {incr j} {
            set swap $m($col,$j)
            set m($col,$j) $m($pivot,$j)
            set m($pivot,$j) $swap
        }
        for {set i [expr {$col + 1}]} {$i < $width} {incr i} {
            set factor [expr {$m($i,$col) / $m($col,$col)}]
            for {set j $col} {$j <= $width} {incr j} {
                set m($i,$j) [expr {$m($i,$j) - $factor * $m($col,$j)}]
            }
        }
    }
    set result [lrepeat $width 0.0]
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        set sum $m($i,$width)
        for {set j [expr {$i + 1}]} {$j < $width} {incr j} {
            set sum [expr {$sum - $m($i,$j) * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / $m($i,$i)}]
    }
    return $result
}

# Largest magnitude of A b - y
proc fit::residual {rows targets coefficients} {
    set worst 0.0
    foreach row $rows target $targets {
        set value 0.0
        foreach a $row b $coefficients {
            set value [expr {$value + $a * $b}]
        }
        set worst [expr {max($worst, abs($value - $target))}]
    }
    return $worst
}

# Mean and sample sigma (n - 1)
proc fit::mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "fit: $count values give no sigma"
    }
    set sum 0.0
    foreach value $values {
        check_number $value "a value"
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}
