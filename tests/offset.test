# ============================================================================
# offset.test  known-answer tests of the comparator offset bench
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] odisar-offset-[pid]]
file mkdir $scratch

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc write {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# The bench's title line, the kit's typical section, the stand-in cells,
# then the rest of the bench, as sign-off assembles a deck
proc simulate {name cells} {
    global root cases scratch env
    if {![info exists env(PDK_ROOT)]} {
        error "offset: PDK_ROOT is not set"
    }
    set lines [split [slurp [file join $root bench comparator_offset.sp]] \n]
    set text "[lindex $lines 0]\n"
    append text ".lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt\n"
    append text ".param vdd=1.8 vref=1.2 vcm=0.6\n.temp 27\n"
    foreach cell $cells {
        append text [slurp [file join $cases $cell]]
    }
    append text [join [lrange $lines 1 end] \n]

    set folder [file join $scratch $name]
    file mkdir $folder
    write [file join $folder .spiceinit] "set num_threads=1\n"
    write [file join $folder run.sp] $text
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec -ignorestderr timeout 300 ngspice -b run.sp 2>@1} output options]
    } finally {
        cd $here
    }
    write [file join $folder run.log] $output
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code == 124 || $code >= 125 || [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "offset: ngspice did not run in $folder: $output"
        }
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> figure value]} {
            dict set values $figure $value
        }
    }
    return $values
}

proc near {values name answer tolerance} {
    if {![dict exists $values $name]} {
        return "$name missing"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value] || !(abs($value - $answer) <= $tolerance)} {
        return "$name = $value, not $answer +- $tolerance"
    }
    return ok
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

# The fine staircase steps by 0.02 mV, so the printed offset lies within
# 0.01 mV of the stand-in's own.
test offset-plus {a +2.345 mV stand-in reads +2.345 mV} -body {
    set values [simulate plus {comparator_ideal.spice comparator_offset_plus.spice}]
    list [near $values offset_mv 2.345 0.011] [near $values offset_magnitude_mv 2.345 0.011] \
         [near $values offset_coarse_mv 2.345 0.26]
} -result {ok ok ok}

test offset-minus {a -7.061 mV stand-in reads -7.061 mV} -body {
    set values [simulate minus {comparator_ideal.spice comparator_offset_minus.spice}]
    list [near $values offset_mv -7.061 0.011] [near $values offset_magnitude_mv 7.061 0.011] \
         [near $values offset_coarse_mv -7.061 0.26]
} -result {ok ok ok}

# ----------------------------------------------------------------------------
# Stand-ins that must leave no offset
# ----------------------------------------------------------------------------

test offset-inverted {an inverted output leaves no offset} -body {
    set values [simulate inverted {comparator_ideal.spice comparator_inverted.spice}]
    dict exists $values offset_mv
} -result 0

test offset-toggle {an output that ignores its inputs leaves no offset} -body {
    set values [simulate toggle {comparator_ideal.spice comparator_toggle.spice}]
    dict exists $values offset_mv
} -result 0

test offset-open {an undriven comp_out leaves no offset} -body {
    set values [simulate open {comparator_ideal.spice comparator_open.spice}]
    dict exists $values offset_mv
} -result 0

test offset-beyond {an offset beyond the coarse range leaves no offset} -body {
    set values [simulate beyond {comparator_ideal.spice comparator_offset_beyond.spice}]
    dict exists $values offset_mv
} -result 0

file delete -force $scratch
cleanupTests
