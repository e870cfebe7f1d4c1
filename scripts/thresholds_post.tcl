source [file join [file dirname [info script]] measure.tcl]

set text [measure::read_log [file join $env(SIGNOFF_DIR) run.log]]
set records [measure::records $text fine]
measure::require_fields $records 3 fine
if {[llength $records] != 180} {
    error "expected 12 fine steps for each of 15 comparators, found [llength $records] records"
}

# THRESHOLD OF EACH COMPARATOR
set thresholds {}
for {set k 1} {$k <= 15} {incr k} {
    set own [lsearch -all -inline -exact -index 0 -real $records $k]
    set inputs [measure::column $own 1]
    set highs [measure::decisions [measure::column $own 2] $env(SIGNOFF_VDD)]
    if {[llength $inputs] != 12} {
        error "comparator $k has [llength $inputs] fine steps, not 12"
    }
    lappend thresholds [measure::ramp_threshold $inputs $highs]
}

measure::figure b_mid_err_mv [expr {1e3 * [measure::worst_abs [measure::b_midpoint_errors $thresholds]]}]
measure::figure offset_rms_mv [expr {1e3 * [measure::rms [measure::offsets $thresholds]]}]
