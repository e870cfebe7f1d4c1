source [file join [file dirname [info script]] measure.tcl]

set text [measure::read_log [file join $env(SIGNOFF_DIR) run.log]]

# The per-comparator rig ramps all 15 comparators by the step count it is given. The search on the
# flash runs one part and ramps 8 steps.
if {$argc} {
    set ramp_steps [lindex $argv 0]
    lassign {-7 7} first last
} else {
    set ramp_steps 8
    set parts [measure::records $text part]
    measure::require_fields $parts 1 part
    if {[llength $parts] != 1} {
        error "the log holds [llength $parts] part records, not 1"
    }
    switch -- [format %g [lindex $parts 0 0]] {
        0 {lassign {-7 0} first last}
        1 {lassign {0 7} first last}
        default {error "part [lindex $parts 0 0] is neither 0 nor 1"}
    }
}
set count [expr {$last - $first + 1}]

set records [measure::records $text ramp]
measure::require_fields $records 3 ramp
foreach record $records {
    set j [lindex $record 0]
    if {$j != round($j) || $j < $first || $j > $last} {
        error "ramp record for comparator [format %g $j], outside j = $first to $last: $record"
    }
}
if {[llength $records] != $count * $ramp_steps} {
    error "expected $ramp_steps ramp steps for each of $count thresholds, found [llength $records] records"
}

# THRESHOLD OF EACH COMPARATOR
set thresholds {}
for {set j $first} {$j <= $last} {incr j} {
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
puts "thresholds in mV, j from $first to $last: [join $listing]"
measure::figure b_mid_err_mv [expr {1e3 * [measure::worst_abs [measure::b_midpoint_errors_from $first $thresholds]]}]
measure::figure offset_rms_mv [expr {1e3 * [measure::rms [measure::offsets $thresholds $first]]}]
