# ============================================================================
# run.tcl  runs of the Verilator model and their records
# ============================================================================

namespace eval modelrun {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable binary [file join $root build model Vtb_model]
    variable cpu 0.0
}

# Record of a run: calibration {t1 t2 trim clip}, offset, bridge_error,
# msb_step, trials {search code difference}, codes and inputs (held
# differential input of each code), and residues (differential top plate
# before each decision, when the run records them)
proc modelrun::read {path} {
    if {![file readable $path]} {
        error "modelrun: no record $path"
    }
    set file [open $path]
    set text [::read $file]
    close $file
    set result [dict create codes {} inputs {} trials {} residues {}]
    set ended ""
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        switch -- $key {
            calibration {
                if {[llength $words] != 6} {
                    error "modelrun: bad calibration line in $path: '$line'"
                }
                foreach word [lrange $words 1 end] {
                    if {![string is integer -strict $word]} {
                        error "modelrun: bad calibration line in $path: '$line'"
                    }
                }
                if {[lindex $words 5] != 1} {
                    error "modelrun: cal_done is low at the end of calibration in $path"
                }
                dict set result calibration [lrange $words 1 4]
            }
            offset - bridge_error - msb_step {
                if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]} {
                    error "modelrun: bad $key line in $path: '$line'"
                }
                dict set result $key [lindex $words 1]
            }
            code {
                if {[llength $words] != 3 || ![string is integer -strict [lindex $words 1]]
                    || ![string is double -strict [lindex $words 2]]} {
                    error "modelrun: bad code line in $path: '$line'"
                }
                dict lappend result codes [lindex $words 1]
                dict lappend result inputs [lindex $words 2]
            }
            residue {
                if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]} {
                    error "modelrun: bad residue line in $path: '$line'"
                }
                dict lappend result residues [lindex $words 1]
            }
            trial {
                if {[llength $words] != 4 || ![string is integer -strict [lindex $words 1]]
                    || ![string is integer -strict [lindex $words 2]]
                    || ![string is double -strict [lindex $words 3]]} {
                    error "modelrun: bad trial line in $path: '$line'"
                }
                dict lappend result trials [lrange $words 1 3]
            }
            end {
                set ended [lindex $words 1]
            }
            default {
                error "modelrun: unknown line in $path: '$line'"
            }
        }
    }
    if {$ended eq "" || $ended != [llength [dict get $result codes]]} {
        error "modelrun: $path ends early ([llength [dict get $result codes]] codes, end '$ended')"
    }
    foreach key {calibration offset bridge_error msb_step} {
        if {![dict exists $result $key]} {
            error "modelrun: $path has no $key line"
        }
    }
    return $result
}

proc modelrun::run {folder name parameters arguments} {
    variable binary
    variable cpu
    if {![file executable $binary]} {
        error "modelrun: $binary is missing; run make model-bin"
    }
    set record [file join $folder $name.txt]
    file delete $record
    set status [catch {exec -ignorestderr bash -c "TIMEFORMAT='%3U %3S' && { time '$binary' +params='$parameters' +out='$record' [join $arguments] >'$folder/$name.log' 2>&1 ; } 2>'$folder/$name.cpu'"} message]
    if {$status} {
        error "modelrun: the model failed in run $name: $message (see $folder/$name.log)"
    }
    set file [open [file join $folder $name.cpu]]
    set times [string trim [::read $file]]
    close $file
    if {![regexp {^([0-9.]+) ([0-9.]+)$} $times -> user system]} {
        error "modelrun: no CPU time for run $name: '$times'"
    }
    set cpu [expr {$cpu + $user + $system}]
    return [read $record]
}
