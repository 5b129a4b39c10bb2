# ============================================================================
# logvalues.tcl  named values from an ngspice log
# ============================================================================

namespace eval logvalues {}

# Returns a dict of name -> last value for every name asked for. A name that
# is missing, failed or not a number is an error.
proc logvalues::read {text names} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set result [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "logvalues: $name is missing from the log"
        }
        set value [dict get $found $key]
        if {![string is double -strict $value]} {
            error "logvalues: $name is not a number: '$value'"
        }
        dict set result $name $value
    }
    return $result
}
