# ============================================================================
# offset.tcl  records and spread of comparator offset samples
# ============================================================================

source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval offset {}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

# One line "offset SEED MV" a sample and one line "cpu_s SECONDS" a worker
proc offset::write {path seeds offsets cpu} {
    if {[llength $seeds] != [llength $offsets]} {
        error "offset: [llength $seeds] seeds against [llength $offsets] offsets"
    }
    set lines {}
    foreach seed $seeds value $offsets {
        fit::check_number $value "the offset of seed $seed"
        lappend lines [format "offset %d %.6f" $seed [expr {$value * 1e3}]]
    }
    lappend lines [format "cpu_s %.2f" $cpu]
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
}

# Returns a dict of seed -> offset in mV and the CPU time of the record. Any
# line that is not one of the two forms, a repeated seed, a missing CPU line
# or an empty record is an error.
proc offset::read {path} {
    if {![file readable $path]} {
        error "offset: cannot read $path"
    }
    set file [open $path]
    set text [::read $file]
    close $file

    set values [dict create]
    set cpu ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        switch -- [lindex $words 0] {
            offset {
                lassign $words -> seed value
                if {[llength $words] != 3 || ![string is integer -strict $seed] || $seed < 1
                    || ![string is double -strict $value]} {
                    error "offset: cannot read line $number of $path: '$line'"
                }
                set seed [expr {int($seed)}]
                if {[dict exists $values $seed]} {
                    error "offset: seed $seed twice in $path"
                }
                dict set values $seed [expr {double($value)}]
            }
            cpu_s {
                if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]
                    || $cpu ne ""} {
                    error "offset: cannot read line $number of $path: '$line'"
                }
                set cpu [expr {double([lindex $words 1])}]
            }
            default {
                error "offset: cannot read line $number of $path: '$line'"
            }
        }
    }
    if {[dict size $values] == 0} {
        error "offset: no samples in $path"
    }
    if {$cpu eq ""} {
        error "offset: no CPU time in $path"
    }
    return [list $values $cpu]
}

# Samples of several records, which together must hold exactly the seeds
# first to last
proc offset::merge {paths first last} {
    if {[llength $paths] == 0} {
        error "offset: no records given"
    }
    set values [dict create]
    set cpu 0.0
    foreach path $paths {
        lassign [read $path] part time
        dict for {seed value} $part {
            if {[dict exists $values $seed]} {
                error "offset: seed $seed in more than one record"
            }
            dict set values $seed $value
        }
        set cpu [expr {$cpu + $time}]
    }
    set missing {}
    for {set seed $first} {$seed <= $last} {incr seed} {
        if {![dict exists $values $seed]} {
            lappend missing $seed
        }
    }
    if {[llength $missing] > 0} {
        error "offset: no sample of seeds [join $missing {, }]"
    }
    foreach seed [dict keys $values] {
        if {$seed < $first || $seed > $last} {
            error "offset: seed $seed lies outside $first to $last"
        }
    }
    return [list $values $cpu]
}

# ----------------------------------------------------------------------------
# Spread
# ----------------------------------------------------------------------------

# Count, mean, sample sigma and the largest magnitude with its seed and
# signed value, all in the unit of the samples
proc offset::summary {values} {
    set seeds [lsort -integer [dict keys $values]]
    set samples [lmap seed $seeds {dict get $values $seed}]
    lassign [fit::mean_sigma $samples] mean sigma

    set worst_seed ""
    foreach seed $seeds value $samples {
        if {$worst_seed eq "" || abs($value) > abs($worst)} {
            set worst_seed $seed
            set worst $value
        }
    }
    return [dict create count [llength $samples] mean $mean sigma $sigma \
        worst [expr {abs($worst)}] worst_signed $worst worst_seed $worst_seed]
}

# Offset term of the trim reach: the larger of the budget and the 95 %
# upper bound of the measured sigma, which is 1.37 sigma for 20 samples and
# 1.1 sigma for 200
proc offset::reach_sigma {sigma count budget} {
    fit::check_number $sigma "the sigma"
    fit::check_number $budget "the budget"
    if {$sigma < 0 || $budget <= 0} {
        error "offset: a sigma of $sigma against a budget of $budget"
    }
    set bounds {20 1.37 200 1.1}
    if {![dict exists $bounds $count]} {
        error "offset: no upper bound of sigma for $count samples"
    }
    expr {max($budget, [dict get $bounds $count] * $sigma)}
}
