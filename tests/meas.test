# ============================================================================
# meas.test  known-answer tests of the measurement scripts
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas endpoint.tcl]
source [file join $root meas settle.tcl]
source [file join $root meas logvalues.tcl]
source [file join $root meas levels.tcl]
source [file join $root meas fullscale.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Synthetic transfers
# ----------------------------------------------------------------------------

# A lower-segment weight error e moves code c by e ((c mod 64) - 32); gain
# and offset are laid over it and must be taken out by the outer codes.
proc transfer {codes e gain offset} {
    set result [dict create]
    foreach code $codes {
        set bent [expr {$code + $e * (($code % 64) - 32)}]
        dict set result $code [list [expr {511.5 + $offset + $gain * ($bent - 511.5)}]]
    }
    return $result
}

set inputs {96 252 388 636 772 928}

test endpoint-1 {5 % lower-weight error gives 1.4 LSB} {
    set result [endpoint::inner_error [transfer $inputs 0.05 1.0 0.0]]
    near [dict get $result inner_error_lsb] 1.4 1e-9
} 1

test endpoint-2 {gain and offset are taken out} {
    set result [endpoint::inner_error [transfer $inputs 0.05 1.1 3.0]]
    list [near [dict get $result inner_error_lsb] 1.4 1e-9] \
         [near [dict get $result gain] 1.1 1e-9] \
         [near [dict get $result offset_lsb] 3.0 1e-9]
} {1 1 1}

test endpoint-3 {sign of the error follows c mod 64} {
    set result [endpoint::inner_error [transfer $inputs 0.05 1.0 0.0]]
    set errors [dict get $result errors]
    list [near [lindex [dict get $errors 252] 0] 1.4 1e-9] \
         [near [lindex [dict get $errors 388] 0] -1.4 1e-9]
} {1 1}

test endpoint-4 {an ideal transfer has no inner error} {
    set result [endpoint::inner_error [transfer $inputs 0.0 1.0 0.0]]
    near [dict get $result inner_error_lsb] 0.0 1e-12
} 1

# unequal errors, worst first and worst last
test endpoint-5 {worst is found in either order} {
    set first [dict create 96 {96} 252 {253.7} 388 {388.2} 636 {636} 772 {772} 928 {928}]
    set last [dict create 928 {928} 772 {772.2} 636 {634.3} 388 {388} 252 {252} 96 {96}]
    set a [endpoint::inner_error $first]
    set b [endpoint::inner_error $last]
    list [near [dict get $a inner_error_lsb] 1.7 1e-9] [dict get $a worst_code] \
         [near [dict get $b inner_error_lsb] 1.7 1e-9] [dict get $b worst_code]
} {1 252 1 636}

test endpoint-6 {worst over both conversions of one input} {
    set codes [dict create 96 {96 96} 252 {252 253} 388 {388 388} 636 {636 636} 772 {771.5 772} 928 {928 928}]
    set result [endpoint::inner_error $codes]
    list [near [dict get $result inner_error_lsb] 1.0 1e-9] [dict get $result worst_code]
} {1 252}

test endpoint-7 {centre of a code} {
    list [near [endpoint::centre 512 0.002] 0.001 1e-12] [near [endpoint::centre 96 0.002] -0.831 1e-12]
} {1 1}

test endpoint-bad-1 {missing outer input fails} -body {
    endpoint::inner_error [dict create 96 {96} 252 {252}]
} -returnCodes error -match glob -result {*outer input 928 is missing*}

test endpoint-bad-2 {garbled code fails} -body {
    endpoint::inner_error [dict create 96 {96} 252 {x25} 928 {928}]
} -returnCodes error -match glob -result {*not a number*}

test endpoint-bad-3 {code out of range fails} -body {
    endpoint::inner_error [dict create 96 {96} 252 {1500} 928 {928}]
} -returnCodes error -match glob -result {*outside 0 to 1023*}

test endpoint-bad-4 {no inner input fails} -body {
    endpoint::inner_error [dict create 96 {96} 928 {928}]
} -returnCodes error -match glob -result {*no inner input*}

test endpoint-bad-5 {an input with no conversion fails} -body {
    endpoint::inner_error [dict create 96 {96} 252 {} 928 {928}]
} -returnCodes error -match glob -result {*no measured code*}

test endpoint-bad-6 {outer codes that fall fail} -body {
    endpoint::inner_error [dict create 96 {928} 252 {252} 928 {96}]
} -returnCodes error -match glob -result {*do not rise*}

test endpoint-bad-7 {not a dict fails} -body {
    endpoint::inner_error {96 252 388}
} -returnCodes error -match glob -result {*not a dict*}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

# First-order step from t = 10 ns on 10 ps points, with an optional ring
# that decays at half the rate
proc exponential {size tau {ring 0.0}} {
    set times {}
    set values {}
    for {set n 0} {$n <= 40000} {incr n} {
        set t [expr {$n * 10e-12}]
        set v 0.0
        if {$t > 10e-9} {
            set x [expr {($t - 10e-9) / $tau}]
            set v [expr {$size * (1.0 - exp(-$x)) + $ring * $size * exp(-0.5 * $x) * sin(3.0 * $x)}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

test settle-1 {first-order step against the analytic time} {
    lassign [exponential 0.5 5e-9] times values
    lassign [settle::time $times $values 10e-9 50e-9 [expr {0.5 / 4096}]] seconds final
    list [near $seconds [expr {5e-9 * log(4096)}] 20e-12] [near $final 0.5 1e-6]
} {1 1}

test settle-2 {falling step of the same size} {
    lassign [exponential -0.5 5e-9] times values
    lassign [settle::time $times $values 10e-9 50e-9 [expr {0.5 / 4096}]] seconds final
    list [near $seconds [expr {5e-9 * log(4096)}] 20e-12] [near $final -0.5 1e-6]
} {1 1}

test settle-3 {a slower step takes longer, in either order} {
    lassign [exponential 0.5 5e-9] t1 v1
    lassign [exponential 0.5 8e-9] t2 v2
    set fast [lindex [settle::time $t1 $v1 10e-9 50e-9 1e-4] 0]
    set slow [lindex [settle::time $t2 $v2 10e-9 50e-9 1e-4] 0]
    list [expr {$slow > $fast}] [near [expr {$slow / $fast}] 1.6 0.01] \
         [near [expr {max($fast, $slow)}] $slow 0] [near [expr {max($slow, $fast)}] $slow 0]
} {1 1 1 1}

test settle-4 {ringing is judged by its last exit} {
    lassign [exponential 0.5 5e-9 0.8] times values
    set ringing [lindex [settle::time $times $values 10e-9 50e-9 1e-4] 0]
    lassign [exponential 0.5 5e-9] times values
    set plain [lindex [settle::time $times $values 10e-9 50e-9 1e-4] 0]
    expr {$ringing > $plain}
} 1

test settle-bad-1 {garbled table fails} -setup {
    set path [makeFile "0 0\n1e-9 x\n" garbled.dat]
} -body {
    settle::read_table $path
} -cleanup {
    removeFile garbled.dat
} -returnCodes error -match glob -result {*line 2 is not two numbers*}

test settle-bad-2 {missing table fails} -body {
    settle::read_table /nonexistent/settle.dat
} -returnCodes error -match glob -result {*cannot read*}

test settle-bad-3 {step without a window fails} -body {
    settle::time {0 1 2} {0 1 1} 1.5 1 0.1
} -returnCodes error -match glob -result {*leaves no window*}

test settle-window {window excludes its stop and keeps the value before} {
    lassign [settle::window {0 1 2 3 4} {10 11 12 13 14} 1 3] times values before
    list $times $values $before
} {{1 2} {11 12} 10}

test settle-window-bad {window with no point before fails} -body {
    settle::window {0 1 2 3 4} {10 11 12 13 14} 0 3
} -returnCodes error -match glob -result {*no points around*}

test settle-read {table round trip} -setup {
    set path [makeFile "0 0.0\n1e-9 0.25\n2e-9 0.5\n" good.dat]
} -body {
    lassign [settle::read_table $path] times values
    list [llength $times] [lindex $values 2]
} -cleanup {
    removeFile good.dat
} -result {3 0.5}

# ----------------------------------------------------------------------------
# Log values
# ----------------------------------------------------------------------------

test logvalues-1 {values are read by name} {
    set log "Circuit: x\nvstep               =  1.500000e-02 at=  1.0e-07\nifoo = -2.5e-06\n"
    set values [logvalues::read $log {vstep ifoo}]
    list [dict get $values vstep] [dict get $values ifoo]
} {1.500000e-02 -2.5e-06}

test logvalues-bad-1 {a missing value fails} -body {
    logvalues::read "a = 1\n" {a b}
} -returnCodes error -match glob -result {*b is missing*}

test logvalues-bad-2 {a failed measure fails} -body {
    logvalues::read "a = failed\n" {a}
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
# Levels and codes
# ----------------------------------------------------------------------------

test levels-1 {most significant bit first} {
    list [levels::code {1.8 0 0 0 0 0 0 0 0 0} 1.8 10 dout] \
         [levels::code {0 0 0 0 0 0 0 0 0 1.8} 1.8 10 dout] \
         [levels::code {1.62 0.02 0 0 0 1.6 0 0 0 0} 1.62 10 dout]
} {512 1 528}

test levels-2 {threshold at half the supply} {
    list [levels::bit 0.91 1.8 x] [levels::bit 0.89 1.8 x] [levels::bit 0.82 1.62 x]
} {1 0 1}

test levels-bad-1 {a voltage beyond the rails fails} -body {
    levels::bit 2.5 1.8 valid
} -returnCodes error -match glob -result {*outside the logic levels*}

test levels-bad-2 {a code of the wrong width fails} -body {
    levels::code {1.8 0} 1.8 10 dout
} -returnCodes error -match glob -result {*2 bits, not 10*}

test levels-bad-3 {a garbled level fails} -body {
    levels::bit failed 1.8 valid
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
# Full scale from residues
# ----------------------------------------------------------------------------

# An ideal converter of 2 mV LSB leaves r = v - ((c - D0) - 511) LSB
proc residue {code input lsb gain offset} {
    set held [expr {$gain * $input + $offset * $lsb}]
    return [expr {$held - (($code - ($code & 1)) - 511) * $lsb}]
}

test fullscale-1 {ideal transfer gives v / LSB + 512} {
    set lsb 0.002
    set v1 [expr {-415.5 * $lsb}]
    set v2 [expr {416.5 * $lsb}]
    lassign [fullscale::line [list 96 $v1 [residue 96 $v1 $lsb 1.0 0]] [list 928 $v2 [residue 928 $v2 $lsb 1.0 0]] $lsb] slope intercept
    list [near $slope 500.0 1e-9] [near $intercept 512.0 1e-9] [near [fullscale::centre 96 [list $slope $intercept]] $v1 1e-12]
} {1 1 1}

test fullscale-2 {gain and offset of the held input are found} {
    set lsb 0.002
    set v1 -0.83
    set v2 0.83
    lassign [fullscale::line [list 96 $v1 [residue 96 $v1 $lsb 0.98 3.0]] [list 928 $v2 [residue 928 $v2 $lsb 0.98 3.0]] $lsb] slope intercept
    list [near $slope [expr {0.98 * 500.0}] 1e-9] [near $intercept 515.0 1e-9]
} {1 1}

test fullscale-3 {odd and even codes sit on one line} {
    set lsb 0.002
    set v 0.1
    set line [fullscale::line [list 562 $v [residue 562 $v $lsb 1.0 0]] [list 563 -0.1 [residue 563 -0.1 $lsb 1.0 0]] $lsb]
    list [near [lindex $line 0] 500.0 1e-9] [near [lindex $line 1] 512.0 1e-9]
} {1 1}

test fullscale-4 {a positive residue moves the code up} {
    set below [fullscale::position 96 -0.001 0.002]
    set above [fullscale::position 96 0.001 0.002]
    list [near $below 96.5 1e-12] [near $above 97.5 1e-12]
} {1 1}

test fullscale-5 {pattern of a code} {
    list [fullscale::pattern 96] [fullscale::pattern 928] [fullscale::pattern 1]
} {{926 96} {94 928} {1022 0}}

test fullscale-bad-1 {equal inputs fail} -body {
    fullscale::line {96 0.1 0} {928 0.1 0} 0.002
} -returnCodes error -match glob -result {*inputs are equal*}

test fullscale-bad-2 {a falling transfer fails} -body {
    fullscale::line {96 0.8 0} {928 -0.8 0} 0.002
} -returnCodes error -match glob -result {*does not rise*}

test fullscale-bad-3 {a garbled residue fails} -body {
    fullscale::position 96 nan? 0.002
} -returnCodes error -match glob -result {*not a number*}

test fullscale-bad-4 {a code out of range fails} -body {
    fullscale::position 1100 0 0.002
} -returnCodes error -match glob -result {*not a code*}

cleanupTests
