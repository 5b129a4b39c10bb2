# ============================================================================
# endpoint.tcl  endpoint correction and inner-code error
# ============================================================================
# Codes come in as a dict {ideal code -> list of measured codes}. The two
# outer codes set gain and offset; the inner ones are judged after that.

namespace eval endpoint {
    variable outer {96 928}
}

proc endpoint::check_code {value what} {
    if {![string is double -strict $value]} {
        error "endpoint: $what is not a number: '$value'"
    }
    if {$value < 0 || $value > 1023} {
        error "endpoint: $what lies outside 0 to 1023: $value"
    }
}

# Mean of the measured codes of one input
proc endpoint::mean {values what} {
    if {[llength $values] == 0} {
        error "endpoint: no measured code for $what"
    }
    set sum 0.0
    foreach value $values {
        check_code $value "a code measured for $what"
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Returns a dict: inner_error_lsb, worst_code, gain (measured codes per
# ideal code), offset_lsb (at zero input), errors (ideal code -> corrected
# error of each conversion)
proc endpoint::inner_error {codes} {
    variable outer
    if {[catch {dict size $codes}]} {
        error "endpoint: the codes are not a dict of ideal code to measured codes"
    }
    foreach code [dict keys $codes] {
        check_code $code "ideal code"
    }
    lassign $outer low high
    foreach code $outer {
        if {![dict exists $codes $code]} {
            error "endpoint: outer input $code is missing"
        }
        if {$code % 64 != 32} {
            error "endpoint: outer input $code does not sit at c mod 64 = 32"
        }
    }
    set inner [lsort -integer [lmap code [dict keys $codes] {
        expr {$code in $outer ? [continue] : $code}
    }]]
    if {[llength $inner] == 0} {
        error "endpoint: no inner input"
    }

    # gain and offset from the outer inputs
    set measured_low [mean [dict get $codes $low] "code $low"]
    set measured_high [mean [dict get $codes $high] "code $high"]
    if {$measured_high <= $measured_low} {
        error "endpoint: outer codes do not rise ($measured_low at $low, $measured_high at $high)"
    }
    set gain [expr {($measured_high - $measured_low) / double($high - $low)}]
    set offset [expr {$measured_low + (511.5 - $low) * $gain - 511.5}]

    # corrected inner codes
    set worst 0.0
    set worst_code ""
    set errors [dict create]
    foreach code $inner {
        set list {}
        foreach value [dict get $codes $code] {
            check_code $value "a code measured for code $code"
            set corrected [expr {$low + ($value - $measured_low) / $gain}]
            set error [expr {$corrected - $code}]
            lappend list $error
            if {abs($error) > $worst || $worst_code eq ""} {
                set worst [expr {abs($error)}]
                set worst_code $code
            }
        }
        if {[llength $list] == 0} {
            error "endpoint: no measured code for code $code"
        }
        dict set errors $code $list
    }
    return [dict create inner_error_lsb $worst worst_code $worst_code \
        gain $gain offset_lsb $offset errors $errors]
}

# Differential input at the centre of code c, for an LSB in volts
proc endpoint::centre {code lsb} {
    return [expr {($code - 511.5) * $lsb}]
}
