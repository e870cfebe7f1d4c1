source [file join [file dirname [info script]] measure.tcl]

set text [measure::read_log [file join $env(SIGNOFF_DIR) run.log]]
set normal [measure::records $text normal]
set reference [measure::records $text reference]
measure::require_fields $normal 6 normal
measure::require_fields $reference 6 reference
if {[llength $normal] != [llength $reference] || [llength $normal] < 8} {
    error "settling needs 8 conversions in each run, found [llength $normal] and [llength $reference]"
}

# Both runs must have sampled the same input, or the comparison means nothing.
set errors {}
foreach first $normal second $reference {
    lassign $first step vin residue_a residue_b ones_a ones_b
    lassign $second step_reference vin_reference residue_a_reference residue_b_reference ones_a_reference ones_b_reference
    if {$step != $step_reference || abs($vin - $vin_reference) > 1e-3} {
        error "conversion $step sampled [format %.4f $vin] V and [format %.4f $vin_reference] V in the two runs"
    }
    if {$ones_a != $ones_a_reference || $ones_b != $ones_b_reference} {
        error "conversion $step took other decisions in the two runs"
    }
    lappend errors [expr {$residue_a - $residue_a_reference}] [expr {$residue_b - $residue_b_reference}]
}
measure::figure settle_err_mv [expr {1e3 * [measure::worst_abs $errors]}]
