source [file join [file dirname [info script]] measure.tcl]

# The per-comparator rig walks 12 steps, the search on the flash 8
set ramp_steps [expr {$argc ? [lindex $argv 0] : 8}]

set text [measure::read_log [file join $env(SIGNOFF_DIR) run.log]]
set records [measure::records $text ramp]
measure::require_fields $records 3 ramp
if {[llength $records] != 15 * $ramp_steps} {
    error "expected $ramp_steps ramp steps for each of 15 thresholds, found [llength $records] records"
}

# THRESHOLD OF EACH COMPARATOR
set thresholds {}
for {set j -7} {$j <= 7} {incr j} {
    set own [lsearch -all -inline -exact -index 0 -real $records $j]
    if {[llength $own] != $ramp_steps} {
        error "threshold $j has [llength $own] ramp steps, not $ramp_steps"
    }
    set inputs [measure::column $own 1]
    set highs [measure::decisions [measure::column $own 2] $env(SIGNOFF_VDD)]
    if {[catch {measure::ramp_threshold $inputs $highs} threshold]} {
        error "threshold $j: $threshold"
    }
    lappend thresholds $threshold
}

set listing {}
foreach threshold $thresholds {
    lappend listing [format %.1f [expr {1e3 * $threshold}]]
}
puts "thresholds in mV, j from -7 to 7: [join $listing]"
measure::figure b_mid_err_mv [expr {1e3 * [measure::worst_abs [measure::b_midpoint_errors $thresholds]]}]
measure::figure offset_rms_mv [expr {1e3 * [measure::rms [measure::offsets $thresholds]]}]
