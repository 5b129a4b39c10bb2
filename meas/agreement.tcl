# ============================================================================
# agreement.tcl  model against transistors, residue by residue
# ============================================================================

namespace eval agreement {}

proc agreement::numbers {values what} {
    if {[llength $values] == 0} {
        error "agreement: no $what"
    }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "agreement: a value of the $what is not a number: '$value'"
        }
    }
}

# Residues before each decision, in volts, of the same conversions in the
# same order. Returns a dict: count, worst_lsb (largest magnitude of model
# minus transistor, in LSB), worst_signed_lsb, worst_index (from 0) and
# differences (every model minus transistor, LSB).
proc agreement::residues {transistor model lsb} {
    numbers $transistor "transistor residues"
    numbers $model "model residues"
    if {![string is double -strict $lsb] || $lsb <= 0} {
        error "agreement: the LSB must be a positive number, not '$lsb'"
    }
    if {[llength $transistor] != [llength $model]} {
        error "agreement: [llength $transistor] transistor residues against [llength $model] of the model"
    }
    set worst -1.0
    set index 0
    set differences {}
    foreach t $transistor m $model {
        set difference [expr {($m - $t) / $lsb}]
        lappend differences $difference
        if {abs($difference) > $worst} {
            set worst [expr {abs($difference)}]
            set signed $difference
            set worst_index $index
        }
        incr index
    }
    return [dict create count [llength $transistor] worst_lsb $worst worst_signed_lsb $signed \
        worst_index $worst_index differences $differences]
}

# Full scale of the model against the transistors', in percent of the
# transistors'
proc agreement::fullscale {transistor model} {
    numbers [list $transistor] "transistor full scale"
    numbers [list $model] "model full scale"
    if {$transistor <= 0 || $model <= 0} {
        error "agreement: a full scale must be positive ($transistor, $model)"
    }
    return [expr {100.0 * ($model - $transistor) / $transistor}]
}
