package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts paper_test.tcl]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc nominal {} {
    return [dict create a_units [lrepeat 7 0.0] a_halves {0.0 0.0} a_feedback {0.0 0.0} b_units [lrepeat 8 0.0] b_feedback {0.0 0.0}]
}

# the worst distance of any code's gain from 4 and offset from 0
proc nominal_miss {half} {
    set worst 0.0
    foreach term [paper::half_terms $half [nominal]] {
        set worst [expr {max($worst, abs([lindex $term 1] - 4.0), abs([lindex $term 2]))}]
    }
    return $worst
}

# CAPACITORS TO GAIN AND OFFSET

test paper-nominal {nominal capacitors give a gain of 4 and no offset on every code} -body {
    list [llength [paper::half_terms A [nominal]]] [llength [paper::half_terms B [nominal]]] \
        [expr {[nominal_miss A] < 1e-12}] [expr {[nominal_miss B] < 1e-12}]
} -result {8 9 1 1}

test paper-unit-high {A's third unit 1% high shifts the codes that switch it high and low by known amounts} -body {
    # Cs = 801 fF, Cf = 200 fF: O = 0.000375 (2k - 7) - 0.003 d_3
    set errors [dict replace [nominal] a_units {0.0 0.0 0.01 0.0 0.0 0.0 0.0}]
    set terms [paper::half_terms A $errors]
    list [near [lindex $terms 3 1] 4.005 1e-12] [near [lindex $terms 3 2] -0.003375 1e-12] \
        [near [lindex $terms 2 2] 0.001875 1e-12] [near [lindex $terms 7 2] [expr {0.000375 * 7 - 0.003}] 1e-12]
} -result {1 1 1 1}

test paper-halves {A's halves shift every code alike, the one to VREFP upwards} -body {
    # 1% on the VREFP half: Cs = 800.5 fF and 0.5 fF more charge towards VREFP on every code
    set errors [dict replace [nominal] a_halves {0.01 0.0}]
    set terms [paper::half_terms A $errors]
    set gain [expr {800.5 / 200.0}]
    list [near [lindex $terms 0 2] [expr {$gain * -0.525 - 0.6 * (-700.0 + 0.5) / 200.0}] 1e-12] \
        [near [lindex $terms 7 2] [expr {$gain * 0.525 - 0.6 * (700.0 + 0.5) / 200.0}] 1e-12]
} -result {1 1}

test paper-feedback {Cf 1% high lowers every gain by 1% and leaves offsets in proportion} -body {
    set errors [dict replace [nominal] b_feedback {0.01 0.01}]
    set terms [paper::half_terms B $errors]
    list [near [lindex $terms 0 1] [expr {4.0 / 1.01}] 1e-12] [near [lindex $terms 8 2] 0.0 1e-12]
} -result {1 1}

# PARAMETER FILE

test paper-seeded {a seed draws the same errors every time, and another seed others} -body {
    set first [paper::unit_errors 0.01 2]
    set again [paper::unit_errors 0.01 2]
    set other [paper::unit_errors 0.01 3]
    list [expr {$first eq $again}] [expr {$first ne $other}]
} -result {1 1}

test paper-sigma {a capacitor's error has sigma over root two, the mean of two sides} -body {
    set values [dict get [paper::unit_errors 0.05 9] b_units]
    foreach seed {10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29} {
        lappend values {*}[dict get [paper::unit_errors 0.05 $seed] b_units]
    }
    set rms [measure::rms $values]
    # 168 values: the rms scatters by about 5%
    expr {$rms > 0.85 * 0.05 / sqrt(2.0) && $rms < 1.15 * 0.05 / sqrt(2.0)}
} -result 1

test paper-file {the parameter file holds every line the model reads, once} -body {
    set text [paper::parameter_text 1.0 2]
    set counts {}
    foreach tag {threshold {gain A} {offset A} {gain B} {offset B} {noise A} {noise B}} {
        lappend counts [llength [lsearch -all [split $text \n] "$tag *"]]
    }
    list $counts [regexp {\nthreshold -7 -0.525000\n} $text] [regexp {\nthreshold 7 0.525000\n} $text]
} -result {{15 8 8 9 9 1 1} 1 1}

cleanupTests
