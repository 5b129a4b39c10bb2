# ============================================================================
# settling_post.tcl  settling times from the settling bench's waveform
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas settle.tcl]

# Step instants of bench/settling.sp, each window closing 5 ns before the
# next control edge
set steps  {up 750e-9 1244.5e-9 down 1750e-9 2245e-9}
set window 50e-9

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [lindex $argv 0]}]
lassign [settle::read_table [file join $folder settle.dat]] times values

set worst 0.0
foreach {sense start stop} $steps {
    lassign [settle::window $times $values $start $stop] part_t part_v

    # the level before the 1 ns control ramp that starts the step
    lassign [settle::window $times $values [expr {$start - 0.5e-9}] $stop] - - before

    # 0.25 LSB of a 256 LSB step
    set final [lindex [settle::time $part_t $part_v $start $window 1.0] 1]
    set band [expr {abs($final - $before) / 1024.0}]
    lassign [settle::time $part_t $part_v $start $window $band] seconds
    puts [format "settle_%s_ns = %.4f" $sense [expr {$seconds * 1e9}]]
    puts [format "step_%s_mv = %.4f" $sense [expr {($final - $before) * 1e3}]]
    set worst [expr {max($worst, $seconds)}]
}
puts [format "settle_ns = %.4f" [expr {$worst * 1e9}]]
