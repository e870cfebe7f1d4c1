source [file join [file dirname [info script]] measure.tcl]

# Sweep ends of the residue, V differential, as the deck sets them
set reach 0.536

set text [measure::read_log [file join $env(SIGNOFF_DIR) run.log]]
set points [measure::labelled_records $text point 1]
foreach record $points {
    lassign $record labels values
    if {[llength $values] != 5} {
        error "point record needs 5 numbers: $labels $values"
    }
    lassign $values code length step vin residue
    set half [lindex $labels 0]
    if {$half ni {A B}} {
        error "point record of an unknown half: $half"
    }
    set key [list $half [expr {int($code)}]]
    dict lappend sweeps $key [list [expr {int($length)}] [expr {int($step)}] $vin $residue]
}

set deviations {}
set settling {}
set table [open [file join $env(SIGNOFF_DIR) redundancy.dat] w]
puts $table "# half code vin_v residue_v line_v residue_double_v"
foreach half {A B} {
    set codes [lsort -integer [lmap key [dict keys $sweeps] {expr {[lindex $key 0] eq $half ? [lindex $key 1] : [continue]}}]]
    if {[llength $codes] != 3} {
        error "half $half holds [llength $codes] codes, not 3"
    }
    foreach code $codes {
        set normal [lsort -integer -index 1 [lsearch -all -inline -index 0 -integer [dict get $sweeps [list $half $code]] 100]]
        set double [lsort -integer -index 1 [lsearch -all -inline -index 0 -integer [dict get $sweeps [list $half $code]] 200]]
        if {[llength $normal] != 9 || [llength $double] != 9} {
            error "half $half code $code has [llength $normal] and [llength $double] points, not 9 in each run"
        }
        set inputs [measure::column $normal 2]
        set residues [measure::column $normal 3]
        set low [tcl::mathfunc::min {*}$residues]
        set high [tcl::mathfunc::max {*}$residues]
        if {$low > -0.9 * $reach || $high < 0.9 * $reach} {
            error [format "half %s code %d reaches only %.0f to %.0f mV" $half $code [expr {1e3 * $low}] [expr {1e3 * $high}]]
        }
        lassign [measure::fit_line $inputs $residues] slope intercept errors
        set middle [expr {$slope * [measure::dac_level $half $code] + $intercept}]
        if {abs($slope - 4.0) > 0.4 || abs($middle) > 0.06} {
            error [format "half %s code %d: gain %.3f and %.1f mV at its DAC level, not a residue of 4 (Vin - Vdac)" $half $code $slope [expr {1e3 * $middle}]]
        }
        puts [format "half %s code %d: gain %.4f, %.2f mV from the line" $half $code $slope [expr {1e3 * [measure::worst_abs $errors]}]]
        lappend deviations {*}$errors
        foreach point $normal again $double error $errors {
            puts $table [format "%s %d %.6f %.6f %.6f %.6f" $half $code [lindex $point 2] [lindex $point 3] [expr {[lindex $point 3] - $error}] [lindex $again 3]]
        }
        puts $table "\n"
        foreach first $normal second $double {
            if {abs([lindex $first 2] - [lindex $second 2]) > 1e-3} {
                error "half $half code $code point [lindex $first 1] sampled other inputs in the two runs"
            }
            lappend settling [expr {[lindex $first 3] - [lindex $second 3]}]
        }
    }
}
close $table
measure::figure redundancy_inl_mv [expr {1e3 * [measure::worst_abs $deviations]}]
measure::figure redundancy_settle_mv [expr {1e3 * [measure::worst_abs $settling]}]
