# ============================================================================
# levels.tcl  logic levels and codes from sampled pin voltages
# ============================================================================

namespace eval levels {}

# A pin voltage as 0 or 1 against half the supply. A voltage beyond the rails
# by more than a tenth of the supply, or not a number, is an error.
proc levels::bit {value vdd what} {
    if {![string is double -strict $value]} {
        error "levels: $what is not a number: '$value'"
    }
    if {$value > 1.1 * $vdd || $value < -0.1 * $vdd} {
        error "levels: $what reads $value V, outside the logic levels of a $vdd V supply"
    }
    return [expr {$value > $vdd / 2.0}]
}

# A code from pin voltages, most significant bit first
proc levels::code {values vdd width what} {
    if {[llength $values] != $width} {
        error "levels: $what has [llength $values] bits, not $width"
    }
    set code 0
    set index [expr {$width - 1}]
    foreach value $values {
        set code [expr {$code * 2 + [bit $value $vdd "bit $index of $what"]}]
        incr index -1
    }
    return $code
}
