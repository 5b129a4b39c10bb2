# ============================================================================
# sinefit.tcl  three-parameter sine fit and SNDR
# ============================================================================

source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval sinefit {}

# Fit of A cos(w n) + B sin(w n) + C at the known w = 2 pi cycles / count,
# the three-parameter fit of a record whose frequency is known. SNDR is the
# fitted sine's power against the mean square residual.
proc sinefit::fit {samples cycles} {
    set count [llength $samples]
    if {$count < 16} {
        error "sinefit: $count samples are too few"
    }
    if {![string is double -strict $cycles] || $cycles <= 0 || $cycles >= $count / 2.0} {
        error "sinefit: $cycles cycles in $count samples"
    }
    set omega [expr {2.0 * acos(-1) * $cycles / $count}]
    set rows {}
    set index 0
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "sinefit: sample $index is not a number: '$value'"
        }
        lappend rows [list [expr {cos($omega * $index)}] [expr {sin($omega * $index)}] 1.0]
        incr index
    }
    lassign [fit::least_squares $rows $samples] a b c
    set squares 0.0
    foreach row $rows value $samples {
        set model [expr {$a * [lindex $row 0] + $b * [lindex $row 1] + $c}]
        set squares [expr {$squares + ($value - $model) ** 2}]
    }
    set noise [expr {$squares / $count}]
    set amplitude [expr {hypot($a, $b)}]
    if {$noise <= 0} {
        error "sinefit: the record has no residual, so no SNDR"
    }
    set sndr [expr {10.0 * log10($amplitude ** 2 / 2.0 / $noise)}]
    return [dict create amplitude $amplitude offset $c sndr_db $sndr \
        enob [expr {($sndr - 1.76) / 6.02}] noise_rms [expr {sqrt($noise)}] \
        phase [expr {atan2(-$b, $a)}]]
}
