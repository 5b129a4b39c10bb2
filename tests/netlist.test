# ============================================================================
# netlist.test  junction areas and devices of the leaf netlists
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cells {sar_sample sar_array sar_trim sar_switch sar_comp}
set allowed {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__cap_mim_m3_1}

# Joins continuation lines of a netlist
proc cards {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return [split [regsub -all {\n\+} $text " "] "\n"]
}

foreach cell $cells {
    set path [file join $root build xschem $cell.spice]

    test netlist-$cell-devices "$cell uses only the three kit devices" -body {
        set odd {}
        foreach card [cards $path] {
            if {[regexp {^[Xx]\S+\s} $card]} {
                set model [lindex [regexp -all -inline {sky130_fd_pr__\w+} $card] 0]
                if {$model ni $allowed} {
                    lappend odd [lindex $card 0]
                }
            } elseif {[regexp {^[A-Wa-wYyZz]} $card]} {
                lappend odd [lindex $card 0]
            }
        }
        set odd
    } -result {}

    test netlist-$cell-junctions "every MOSFET of $cell has junction areas" -body {
        set bare {}
        set count 0
        foreach card [cards $path] {
            if {[regexp {sky130_fd_pr__[np]fet_01v8} $card]} {
                incr count
                foreach key {ad as pd ps} {
                    if {![regexp "\\s$key=\\S" $card]} {
                        lappend bare "[lindex $card 0] $key"
                    }
                }
            }
        }
        list [expr {$count > 0}] $bare
    } -result {1 {}}
}

cleanupTests
