# ============================================================================
# schematics.test  committed schematics equal their generators' output
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cells {sar_sample sar_array sar_trim sar_switch sar_comp}
set out [makeDirectory schematics]

proc contents {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

foreach cell $cells {
    test schematic-$cell "$cell.sch is its generator's output" -body {
        set env(SCHGEN_OUT) $out
        exec [info nameofexecutable] [file join $root xschem $cell.tcl]
        unset env(SCHGEN_OUT)
        expr {[contents [file join $out $cell.sch]] eq [contents [file join $root xschem $cell.sch]]}
    } -result 1
}

removeDirectory schematics
cleanupTests
