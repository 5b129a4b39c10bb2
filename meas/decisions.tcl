# ============================================================================
# decisions.tcl  wrong decisions and state-dependent kick of conversions
# ============================================================================

namespace eval decisions {
    # columns of the wrdata table, after time
    variable columns {clk comp_en comp_out xp xn side_p side_n}
}

# Reads an ngspice wrdata table of the columns above. wrdata writes a time
# and a value for every vector, so a line holds 14 numbers. Returns a dict
# of column name to list, with time under "time".
proc decisions::read_table {path} {
    variable columns
    if {![file readable $path]} {
        error "decisions: cannot read $path"
    }
    set width [expr {2 * [llength $columns]}]
    set table [dict create time {}]
    foreach name $columns {
        dict set table $name {}
    }
    set file [open $path]
    set count 0
    set previous ""
    while {[gets $file line] >= 0} {
        incr count
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != $width} {
            close $file
            error "decisions: $path line $count holds [llength $words] fields, not $width"
        }
        foreach word $words {
            if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
                close $file
                error "decisions: $path line $count is not all numbers: '$line'"
            }
        }
        set time [lindex $words 0]
        if {$previous ne "" && $time < $previous} {
            close $file
            error "decisions: time runs backwards at $path line $count"
        }
        set previous $time
        dict lappend table time $time
        set index 1
        foreach name $columns {
            dict lappend table $name [lindex $words $index]
            incr index 2
        }
    }
    close $file
    if {[llength [dict get $table time]] < 2} {
        error "decisions: $path holds fewer than two points"
    }
    return $table
}

# Value of a column at time t, interpolated
proc decisions::at {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $last]} {
        error "decisions: $t s lies outside the table"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Times at which a column crosses level in one direction (rise or fall),
# interpolated
proc decisions::crossings {times values level direction} {
    set result {}
    set previous_t ""
    foreach t $times v $values {
        if {$previous_t ne ""} {
            set up   [expr {$previous_v < $level && $v >= $level}]
            set down [expr {$previous_v > $level && $v <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                lappend result [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# First time after start at which the mean of the two integrating nodes
# reaches level, or "" if it does not before stop
proc decisions::forming {table start stop level} {
    set times [dict get $table time]
    set first [lsearch -sorted -real -bisect $times $start]
    if {$first < 0} {
        set first 0
    }
    set side_p [dict get $table side_p]
    set side_n [dict get $table side_n]
    set previous_t ""
    for {set index $first} {$index < [llength $times]} {incr index} {
        set t [lindex $times $index]
        if {$t > $stop} {
            break
        }
        set v [expr {([lindex $side_p $index] + [lindex $side_n $index]) / 2.0}]
        if {$t >= $start && $v >= $level} {
            if {$previous_t eq "" || $previous_t < $start} {
                return $t
            }
            return [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return ""
}

proc decisions::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "decisions: no value to take a median of"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# Judges every evaluation whose falling clock edge lies in one of the frames
# (list of {start stop}, seconds). An evaluation is a falling edge of clk at
# which comp_en is high. Its residue is v(xp) - v(xn) 2 ns before the edge,
# and its decision is comp_out 2 ns before the next rising edge. The kick is
# the change of v(xp) - v(xn) from 2 ns before the edge to the moment the
# mean of side_p and side_n reaches forming_level, the middle of the
# integration, taken over evaluations whose residue lies within
# residue_limit, where the decision is at risk. kick_mv is the largest
# deviation of those kicks from their median.
#
# Returns a dict: evaluations, wrong_decisions, wrong (list of {time
# residue_mv decision}), kick_count, kick_median_mv, kick_mv, kick_time
# (edge of the worst), kicks (list of {time kick_mv}), per_frame
# (evaluations in each frame), residues (residue of every evaluation in
# time order, V).
proc decisions::judge {table frames vdd per_frame {forming_level 0.2} {residue_limit 4e-3}} {
    set times [dict get $table time]
    set half [expr {$vdd / 2.0}]
    set falls [crossings $times [dict get $table clk] $half fall]
    set rises [crossings $times [dict get $table clk] $half rise]
    if {[llength $falls] == 0 || [llength $rises] == 0} {
        error "decisions: clk has no edges in the table"
    }
    set evaluations 0
    set residues {}
    set wrong {}
    set kicks {}
    set counts {}
    foreach frame $frames {
        lassign $frame start stop
        set count 0
        foreach edge $falls {
            if {$edge < $start || $edge >= $stop} {
                continue
            }
            if {[at $times [dict get $table comp_en] $edge] <= $half} {
                continue
            }
            set next ""
            foreach rise $rises {
                if {$rise > $edge} {
                    set next $rise
                    break
                }
            }
            if {$next eq ""} {
                error "decisions: no rising edge of clk after the evaluation at $edge s"
            }
            incr count
            incr evaluations
            set before [expr {$edge - 2e-9}]
            set residue [expr {[at $times [dict get $table xp] $before] - [at $times [dict get $table xn] $before]}]
            set decision [expr {[at $times [dict get $table comp_out] [expr {$next - 2e-9}]] > $half}]
            lappend residues $residue
            if {$decision != ($residue > 0)} {
                lappend wrong [list $edge [expr {$residue * 1e3}] $decision]
            }
            if {abs($residue) <= $residue_limit} {
                set moment [forming $table $edge $next $forming_level]
                if {$moment eq ""} {
                    error "decisions: the integrating nodes never reach $forming_level V after the evaluation at $edge s"
                }
                set kick [expr {[at $times [dict get $table xp] $moment] - [at $times [dict get $table xn] $moment] - $residue}]
                lappend kicks [list $edge [expr {$kick * 1e3}]]
            }
        }
        lappend counts $count
        if {$count != $per_frame} {
            error "decisions: the frame from $start s holds $count evaluations, not $per_frame"
        }
    }
    if {[llength $kicks] == 0} {
        error "decisions: no evaluation has a residue within [expr {$residue_limit * 1e3}] mV, so the kick is not measured"
    }
    set centre [median [lmap pair $kicks {lindex $pair 1}]]
    set worst 0.0
    set worst_time [lindex $kicks 0 0]
    foreach pair $kicks {
        lassign $pair edge kick
        if {abs($kick - $centre) > $worst} {
            set worst [expr {abs($kick - $centre)}]
            set worst_time $edge
        }
    }
    return [dict create evaluations $evaluations wrong_decisions [llength $wrong] wrong $wrong \
        kick_count [llength $kicks] kick_median_mv $centre kick_mv $worst kick_time $worst_time \
        kicks $kicks per_frame $counts residues $residues]
}
