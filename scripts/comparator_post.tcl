source [file join [file dirname [info script]] measure.tcl]

set text [measure::read_log [file join $env(SIGNOFF_DIR) run.log]]
set records [measure::records $text decision]
measure::require_fields $records 3 decision
set highs [measure::decisions [measure::column $records 2] $env(SIGNOFF_VDD)]

# j = +7 trips at 525 mV differential
set threshold [measure::ramp_threshold [measure::column $records 1] $highs]
measure::figure offset_mv [expr {1e3 * ($threshold - 7 * $measure::segment)}]
