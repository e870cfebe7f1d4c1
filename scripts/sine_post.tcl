source [file join [file dirname [info script]] measure.tcl]

set text [measure::read_log [file join $env(SIGNOFF_DIR) run.log]]
set samples [measure::records $text sample {A B}]
measure::require_fields $samples 18 sample
if {[llength $samples] != 32} {
    error "expected 32 samples, found [llength $samples]"
}

# RECONSTRUCTION OF EACH HALF AGAINST ITS FITTED SINE
set half_volts [expr {$env(SIGNOFF_VDD) / 2.0}]
foreach half {A B} first {3 10} last {9 17} residue_field {1 2} {
    set estimates {}
    foreach record $samples {
        set ones [measure::ones [lrange $record $first $last] $half_volts]
        lappend estimates [measure::reconstruct $half [lindex $record $residue_field] $ones]
    }
    lassign [measure::fit_sine $estimates 15] offset cosine sine errors
    set name [string tolower $half]
    measure::figure sine_err_${name}_mv [expr {1e3 * [measure::worst_abs $errors]}]
    measure::figure sine_rms_${name}_mv [expr {1e3 * [measure::rms $errors]}]
    measure::figure sndr_${name}_db [measure::sndr_db $cosine $sine $errors]
}
