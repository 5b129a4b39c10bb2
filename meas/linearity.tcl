# ============================================================================
# linearity.tcl  ramp DNL, INL, gain and offset
# ============================================================================

namespace eval linearity {
    variable span 1024
}

proc linearity::check_code {value} {
    variable span
    if {![string is integer -strict $value] || $value < 0 || $value >= $span} {
        error "linearity: '$value' is not a code from 0 to [expr {$span - 1}]"
    }
}

# Code density of a ramp that runs past both ends. The end codes hold the
# overrange and are left out. DNL is each inner code's hits against the mean
# of the inner codes, less one. INL is the transition error against the line
# through the first and last inner transitions, in LSB.
proc linearity::ramp {codes} {
    variable span
    set count [llength $codes]
    if {$count == 0} {
        error "linearity: no codes"
    }
    set last [expr {$span - 1}]
    set hits [lrepeat $span 0]
    foreach code $codes {
        check_code $code
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    if {[lindex $hits 0] == 0 || [lindex $hits $last] == 0} {
        error "linearity: the ramp does not reach both end codes"
    }
    set inner [lrange $hits 1 end-1]
    set mean [expr {[::tcl::mathop::+ {*}$inner] / double([llength $inner])}]
    if {$mean < 1} {
        error "linearity: under one hit a code ($mean)"
    }

    set dnl_worst 0.0
    set dnl_code 1
    set missing 0
    set dnl {}
    for {set code 1} {$code < $last} {incr code} {
        set value [expr {[lindex $hits $code] / $mean - 1.0}]
        lappend dnl $value
        if {[lindex $hits $code] == 0} {
            incr missing
        }
        if {abs($value) > abs($dnl_worst)} {
            set dnl_worst $value
            set dnl_code $code
        }
    }

    # transition k lies at the hits below code k, in mean hits a code
    set edges {}
    set sum [lindex $hits 0]
    for {set code 1} {$code <= $last} {incr code} {
        lappend edges [expr {$sum / $mean}]
        set sum [expr {$sum + [lindex $hits $code]}]
    }
    set first [lindex $edges 0]
    set slope [expr {([lindex $edges end] - $first) / double($last - 1)}]
    set inl_worst 0.0
    set inl_code 1
    set inl {}
    for {set code 1} {$code <= $last} {incr code} {
        set value [expr {([lindex $edges [expr {$code - 1}]] - $first) / $slope - ($code - 1)}]
        lappend inl $value
        if {abs($value) > abs($inl_worst)} {
            set inl_worst $value
            set inl_code $code
        }
    }
    return [dict create dnl_lsb [expr {abs($dnl_worst)}] dnl_signed $dnl_worst \
        dnl_code $dnl_code inl_lsb [expr {abs($inl_worst)}] inl_signed $inl_worst \
        inl_code $inl_code missing $missing hits_mean $mean dnl $dnl inl $inl]
}

# Gain and offset of a ramp from its held inputs (V) and codes. Transition k
# is the mean of the last input below code k and the first at or above it,
# taken where the codes first reach k. Against an ideal converter with the
# transitions at (k - 512) * 2 vref / 1024, the gain error is the ideal LSB
# over the endpoint LSB less one, and the offset is the mid-point of the
# first and last transitions, in endpoint LSB.
proc linearity::endpoints {inputs codes vref} {
    variable span
    if {[llength $inputs] != [llength $codes] || [llength $codes] < 2} {
        error "linearity: [llength $inputs] inputs against [llength $codes] codes"
    }
    set last [expr {$span - 1}]
    set low ""
    set high ""
    set previous ""
    foreach input $inputs code $codes {
        check_code $code
        if {![string is double -strict $input]} {
            error "linearity: input '$input' is not a number"
        }
        if {$previous ne "" && $input < $previous} {
            error "linearity: the ramp's inputs fall at $input"
        }
        if {$low eq "" && $code >= 1 && $previous ne ""} {
            set low [expr {($previous + $input) / 2.0}]
        }
        if {$high eq "" && $code >= $last && $previous ne ""} {
            set high [expr {($previous + $input) / 2.0}]
        }
        set previous $input
    }
    if {$low eq "" || $high eq ""} {
        error "linearity: the ramp does not cross both end transitions"
    }
    set lsb [expr {($high - $low) / double($last - 1)}]
    if {$lsb <= 0} {
        error "linearity: the end transitions do not rise"
    }
    set ideal [expr {2.0 * $vref / $span}]
    return [dict create lsb_v $lsb fullscale_v [expr {$lsb * $span / 2.0}] \
        gain_error_pct [expr {($ideal / $lsb - 1.0) * 100.0}] \
        offset_lsb [expr {($low + $high) / 2.0 / $lsb}]]
}
