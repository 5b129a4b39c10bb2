# ============================================================================
# weights.tcl  effective bit weights and major transitions of the array
# ============================================================================

namespace eval weights {
    # capacitor of each decision: bit k of dac_hi moves after decision k
    variable nominal {9 256 8 128 7 64 6 32 5 16 4 8 3 4 2 2 1 1 0 1}
}

# The model's parameter file: values, name -> number, and couple,
# {node plate} -> fF of every coupling between a node and a bottom plate,
# wiring included. A comment follows #.
proc weights::read {path} {
    if {![file readable $path]} {
        error "weights: cannot read $path"
    }
    set file [open $path]
    set text [::read $file]
    close $file
    set values [dict create]
    set couple [dict create]
    foreach line [split $text \n] {
        regsub {#.*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[lindex $words 0] eq "couple"} {
            lassign $words - node plate total
            if {[llength $words] != 7 || $node ni {xp xn yp yn} || ![string is integer -strict $plate]
                || ![string is double -strict $total]} {
                error "weights: bad couple line in $path: '$line'"
            }
            dict set couple "$node $plate" $total
        } elseif {[llength $words] == 2 && [string is double -strict [lindex $words 1]]} {
            dict set values [lindex $words 0] [lindex $words 1]
        } else {
            error "weights: bad line in $path: '$line'"
        }
    }
    if {[dict size $couple] == 0} {
        error "weights: $path has no couplings"
    }
    return [dict create values $values couple $couple]
}

proc weights::value {parameters name} {
    if {![dict exists $parameters values $name]} {
        error "weights: the parameter file has no $name"
    }
    return [dict get $parameters values $name]
}

proc weights::coupling {parameters node plate} {
    set couple [dict get $parameters couple]
    if {[dict exists $couple "$node $plate"]} {
        return [dict get $couple "$node $plate"]
    }
    return 0.0
}

# Differential top-plate step of capacitor bit (p plate up by 1 V, n plate
# down by 1 V) with X and Y floating and trim fF added to each lower node
# over its total at code 0. Each side solves cx dX - cb dY = qX,
# cy dY - cb dX = qY.
proc weights::step {parameters bit trim} {
    set moves [list $bit 1.0 [expr {$bit + 10}] -1.0]
    set result 0.0
    foreach side {p n} sign {1 -1} {
        set cx [value $parameters total_x$side]
        set cy [expr {[value $parameters total_y0$side] + $trim}]
        set cb [value $parameters bridge_$side]
        set determinant [expr {$cx * $cy - $cb * $cb}]
        if {$determinant <= 0} {
            error "weights: node totals $cx and $cy fF do not exceed the bridge $cb fF"
        }
        set qx 0.0
        set qy 0.0
        foreach {plate move} $moves {
            set qx [expr {$qx + $move * [coupling $parameters x$side $plate]}]
            set qy [expr {$qy + $move * [coupling $parameters y$side $plate]}]
        }
        set dx [expr {($cy * $qx + $cb * $qy) / $determinant}]
        set result [expr {$result + $sign * $dx}]
    }
    return $result
}

# Trim capacitance at which the lower segment with its calibration unit
# weighs as much as bit 6, which is where the calibration leaves the trim
proc weights::calibrated_trim {parameters} {
    set low [expr {-0.9 * min([value $parameters total_y0p], [value $parameters total_y0n])}]
    set high [expr {3.0 * max([value $parameters total_y0p], [value $parameters total_y0n])}]
    set error_low [bridge_error $parameters $low]
    set error_high [bridge_error $parameters $high]
    if {$error_low * $error_high > 0} {
        error "weights: the bridge error keeps its sign from $low to $high fF of trim"
    }
    for {set pass 0} {$pass < 100} {incr pass} {
        set middle [expr {($low + $high) / 2.0}]
        set error_middle [bridge_error $parameters $middle]
        if {$error_middle * $error_low > 0} {
            set low $middle
            set error_low $error_middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc weights::bridge_error {parameters trim} {
    set lower 0.0
    foreach bit {5 4 3 2 1 0} {
        set lower [expr {$lower + [step $parameters $bit $trim]}]
    }
    return [expr {[step $parameters 6 $trim] - $lower}]
}

# Weight of each capacitor in LSB of bit 6 (32 LSB) at the calibrated lower
# node, and its error against its nominal weight
proc weights::errors {parameters} {
    variable nominal
    set trim [calibrated_trim $parameters]
    set reference [step $parameters 6 $trim]
    if {$reference <= 0} {
        error "weights: bit 6 does not move the top plates up"
    }
    set result [dict create]
    foreach {bit weight} $nominal {
        set actual [expr {32.0 * [step $parameters $bit $trim] / $reference}]
        dict set result $bit [expr {$actual - $weight}]
    }
    return $result
}

# Systematic error of the threshold into code c: decision j (the lowest set
# bit of c) compares against the capacitors moved by the decisions above it,
# each up for a one of c and down for a zero
proc weights::threshold_error {errors code} {
    set lowest 0
    while {!(($code >> $lowest) & 1)} {
        incr lowest
    }
    set total 0.0
    for {set bit 9} {$bit > $lowest} {incr bit -1} {
        set sign [expr {(($code >> $bit) & 1) ? 1 : -1}]
        set total [expr {$total + $sign * [dict get $errors $bit]}]
    }
    return $total
}

# Width error of the code below each multiple of 64, in LSB
proc weights::transitions {errors} {
    set result [dict create]
    for {set code 64} {$code < 1024} {incr code 64} {
        dict set result $code [expr {[threshold_error $errors $code] - [threshold_error $errors [expr {$code - 1}]]}]
    }
    return $result
}

proc weights::worst {transitions} {
    set worst 0.0
    dict for {code value} $transitions {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}
