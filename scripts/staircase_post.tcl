source [file join [file dirname [info script]] measure.tcl]

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set text [measure::read_log [file join $folder run.log]]

# CONVERSIONS
set conversions [measure::records $text conversion {A B}]
measure::require_fields $conversions 19 conversion
if {[llength $conversions] != 16} {
    error "expected 16 conversions, found [llength $conversions]"
}
set errors {}
set table [open [file join $folder staircase.dat] w]
puts $table "# step vin_v ones_a residue_a_v ones_b residue_b_v error_a_v error_b_v"
foreach record $conversions {
    lassign $record step vin residue_a residue_b
    set ones_a [measure::ones [lrange $record 4 10] [expr {$vdd / 2.0}]]
    set ones_b [measure::ones [lrange $record 11 18] [expr {$vdd / 2.0}]]
    set error_a [measure::reconstruction_error A $vin $residue_a $ones_a]
    set error_b [measure::reconstruction_error B $vin $residue_b $ones_b]
    lappend errors $error_a $error_b
    puts $table [format "%d %.6f %d %.6f %d %.6f %.6f %.6f" [expr {int($step)}] $vin $ones_a $residue_a $ones_b $residue_b $error_a $error_b]
}
close $table

# SUPPLY
set supply [measure::records $text supply]
measure::require_fields $supply 4 supply
lassign [lindex $supply end] vdd_current refp_current refn_current vcm_current

measure::figure recon_err_mv [expr {1e3 * [measure::worst_abs $errors]}]
measure::figure power_mw [measure::power_mw $vdd_current $refp_current $refn_current $vcm_current $vdd]
