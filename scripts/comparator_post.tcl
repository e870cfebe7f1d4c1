source [file join [file dirname [info script]] measure.tcl]

set text [measure::read_log [file join $env(SIGNOFF_DIR) run.log]]
set decisions [measure::records $text decision]
measure::require_fields $decisions 3 decision

set inputs {}
set highs {}
foreach record $decisions {
    lassign $record step vin q
    lappend inputs $vin
    lappend highs [expr {$q > $env(SIGNOFF_VDD) / 2.0}]
}

# j = +7 trips at 525 mV differential
measure::figure offset_mv [expr {1e3 * ([measure::ramp_threshold $inputs $highs] - 7 * $measure::segment)}]
