source [file join [file dirname [info script]] measure.tcl]

set text [measure::read_log [file join $env(SIGNOFF_DIR) run.log]]
set records [measure::records $text fine]
measure::require_fields $records 3 fine
if {[llength $records] != 240} {
    error "expected 16 fine steps for each of 15 comparators, found [llength $records] records"
}

# THRESHOLD OF EACH COMPARATOR
set thresholds {}
for {set k 1} {$k <= 15} {incr k} {
    set inputs {}
    set highs {}
    foreach record $records {
        lassign $record comparator vin q
        if {int($comparator) == $k} {
            lappend inputs $vin
            lappend highs [expr {$q > $env(SIGNOFF_VDD) / 2.0}]
        }
    }
    if {[llength $inputs] != 16} {
        error "comparator $k has [llength $inputs] fine steps, not 16"
    }
    lappend thresholds [measure::ramp_threshold $inputs $highs]
}

measure::figure b_mid_err_mv [expr {1e3 * [measure::worst_abs [measure::b_midpoint_errors $thresholds]]}]
measure::figure offset_rms_mv [expr {1e3 * [measure::rms [measure::offsets $thresholds]]}]
