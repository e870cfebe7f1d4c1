source [file join [file dirname [info script]] measure.tcl]

set text [measure::read_log [file join $env(SIGNOFF_DIR) run.log]]
set normal [measure::labelled_records $text normal 2]
set reference [measure::labelled_records $text reference 2]
if {[llength $normal] != [llength $reference] || [llength $normal] < 8} {
    error "settling needs 8 conversions in each run, found [llength $normal] and [llength $reference]"
}

# Both runs must have sampled the same input and taken the same decisions, and every residue must
# be near 4 (Vin - Vdac) of its code, or the comparison means nothing.
set errors {}
foreach half {A B} {
    set swing($half) {}
}
foreach first $normal second $reference {
    lassign $first labels values
    lassign $second labels_reference values_reference
    lassign [string toupper $labels] step swung
    if {[llength $values] != 5 || [llength $values_reference] != 5} {
        error "conversion $step needs 5 numbers in each run"
    }
    if {[string toupper $labels] ne [string toupper $labels_reference]} {
        error "the runs list conversion $labels against $labels_reference"
    }
    if {$swung ni {A B}} {
        error "conversion $step names no half to swing: $swung"
    }
    lassign $values vin residue(A) residue(B) ones(A) ones(B)
    lassign $values_reference vin_reference residue_reference(A) residue_reference(B) ones_reference(A) ones_reference(B)
    if {abs($vin - $vin_reference) > 1e-3} {
        error "conversion $step sampled [format %.4f $vin] V and [format %.4f $vin_reference] V in the two runs"
    }
    foreach half {A B} {
        if {$ones($half) != $ones_reference($half)} {
            error "conversion $step took other decisions in the two runs"
        }
        foreach value [list $residue($half) $residue_reference($half)] {
            set ideal [expr {4.0 * ($vin - [measure::dac_level $half [expr {int($ones($half))}]])}]
            if {abs($value - $ideal) > 0.025} {
                error [format "conversion %s: half %s residue %.1f mV is %.1f mV from 4 (Vin - Vdac)" \
                    $step $half [expr {1e3 * $value}] [expr {1e3 * ($value - $ideal)}]]
            }
        }
        lappend errors [expr {$residue($half) - $residue_reference($half)}]
    }
    lappend swing($swung) $residue($swung)
}

# Each half must be driven to both ends of its range.
foreach half {A B} {
    if {![llength $swing($half)]} {
        error "no conversion swings half $half"
    }
    set low [tcl::mathfunc::min {*}$swing($half)]
    set high [tcl::mathfunc::max {*}$swing($half)]
    if {$low > -0.2 || $high < 0.2} {
        error [format "the conversions chosen to swing half %s reach only %.1f to %.1f mV" $half [expr {1e3 * $low}] [expr {1e3 * $high}]]
    }
}
measure::figure settle_err_mv [expr {1e3 * [measure::worst_abs $errors]}]
