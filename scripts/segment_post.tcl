source [file join [file dirname [info script]] measure.tcl]

set text [measure::read_log [file join $env(SIGNOFF_DIR) run.log]]
set points [measure::records $text point]
measure::require_fields $points 3 point
set inputs [measure::column $points 1]
set residues [measure::column $points 2]

if {[measure::worst_abs $residues] < 0.55} {
    error "the residue never reaches the ends of the +-600 mV range"
}
lassign [measure::fit_line $inputs $residues] slope intercept errors
measure::figure segment_gain $slope
measure::figure segment_inl_mv [expr {1e3 * [measure::worst_abs $errors]}]
measure::figure segment_span_mv [expr {1e3 * [measure::worst_abs $residues]}]
