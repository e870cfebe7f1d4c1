package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts characterise.tcl]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Held records of a stage whose every code has gain G and offset O, as the deck prints them.
proc held_records {gain offset} {
    lassign [characterise::held_schedule] points_a points_b
    set text ""
    foreach half {a b} points [list $points_a $points_b] {
        set m 0
        foreach point [lrange $points 1 end] {
            incr m
            lassign $point code vin
            set dac [measure::dac_level [string toupper $half] $code]
            append text "held $half $m $vin [expr {$gain * ($vin - $dac) + $offset}]\n"
        }
    }
    return [measure::labelled_records $text held 2]
}

# The stage and the model at every agreement input, with chosen errors on half A and half B.
proc agreement_case {error_a error_b} {
    set stage {}
    set model {}
    set n 0
    foreach vin [characterise::agreement_points] {
        incr n
        set ones_a [expr {min(7, max(0, int(floor(($vin + 0.6) / 0.15))))}]
        set ones_b [expr {min(8, max(0, int(floor(($vin + 0.675) / 0.15))))}]
        set residue_a [expr {4.0 * ($vin - [measure::dac_level A $ones_a])}]
        set residue_b [expr {4.0 * ($vin - [measure::dac_level B $ones_b])}]
        lappend stage [list $vin $residue_a $residue_b $ones_a $ones_b]
        lappend model [list $n $vin $ones_a $ones_b [expr {$residue_a + $error_a}] [expr {$residue_b + $error_b}]]
    }
    return [list $stage $model]
}

# POINTS

test points-agreement-apart {no agreement input is a fit input, and each lies 15 mV or more from a threshold} -body {
    set fit {}
    foreach half {a b} {
        foreach point [characterise::fit_points $half] {
            lappend fit [format %.4f [lindex $point 1]]
        }
    }
    set bad {}
    foreach vin [characterise::agreement_points] {
        set edge [expr {abs($vin / 0.075 - round($vin / 0.075)) * 75.0}]
        if {[format %.4f $vin] in $fit || $edge < 14.999} {
            lappend bad $vin
        }
    }
    list [llength [characterise::agreement_points]] $bad
} -result {27 {}}

# FIT

test fit-known-gain {a stage of gain 3.9 and offset +2 mV gives both back on every code} -body {
    set fit [characterise::fit_segments [held_records 3.9 0.002]]
    set worst 0.0
    foreach half {a b} {
        dict for {code pair} [dict get $fit $half] {
            lassign $pair gain offset
            set worst [expr {max($worst, abs($gain - 3.9) * 1e-3, abs($offset - 0.002))}]
        }
    }
    list [dict size [dict get $fit a]] [dict size [dict get $fit b]] [expr {$worst < 1e-9}]
} -result {8 9 1}

test fit-sign {a negative offset stays negative} -body {
    set fit [characterise::fit_segments [held_records 8.0 -0.003]]
    lassign [dict get $fit b 4] gain offset
    list [near $gain 8.0 1e-9] [near $offset -0.003 1e-9]
} -result {1 1}

test fit-missing-code {a code without its held records fails} -body {
    characterise::fit_segments [lrange [held_records 4.0 0.0] 2 end]
} -returnCodes error -match glob -result {*no held record*}

test fit-out-of-range {a conversion number the deck never ran fails} -body {
    characterise::fit_segments [measure::labelled_records "held a 40 0.1 0.2\n" held 2]
} -returnCodes error -match glob -result {*out of range*}

test fit-garbled {a garbled held record fails} -body {
    characterise::fit_segments [measure::labelled_records "held a 3 0.1 abc\n" held 2]
} -returnCodes error -match glob -result *

# THRESHOLDS

proc threshold_log {width shift} {
    set text ""
    for {set j -7} {$j <= 7} {incr j} {
        append text "threshold $j [expr {$j * 0.075 + $shift}] $width\n"
    }
    return $text
}

test thresholds-known {every comparator's threshold is read under its own index} -body {
    set found [characterise::thresholds [threshold_log 0.002 -0.003]]
    list [dict size $found] [near [dict get $found -7] -0.528 1e-9] [near [dict get $found 7] 0.522 1e-9]
} -result {15 1 1}

test thresholds-wide-bracket {a search that did not narrow fails} -body {
    characterise::thresholds [threshold_log 0.004 0.0]
} -returnCodes error -match glob -result {*bracket*}

test thresholds-edge {a threshold at the edge of its window fails} -body {
    characterise::thresholds [threshold_log 0.002 0.0635]
} -returnCodes error -match glob -result {*edge*}

test thresholds-missing {a missing comparator fails} -body {
    characterise::thresholds [join [lrange [split [threshold_log 0.002 0.0] "\n"] 1 end] "\n"]
} -returnCodes error -match glob -result {*no threshold for comparator -7*}

# AGREEMENT

test agreement-a-worst {the worse half sets the figure when it is A} -body {
    lassign [agreement_case 0.0021 -0.0007] stage model
    near [characterise::agreement $stage $model] 0.0021 1e-9
} -result 1

test agreement-b-worst {the worse half sets the figure when it is B, of either sign} -body {
    lassign [agreement_case 0.0007 -0.0021] stage model
    near [characterise::agreement $stage $model] 0.0021 1e-9
} -result 1

test agreement-code-differs {a model code other than the stage's fails} -body {
    lassign [agreement_case 0.0 0.0] stage model
    lset model 4 2 [expr {[lindex $model 4 2] + 1}]
    characterise::agreement $stage $model
} -returnCodes error -match glob -result {*model codes*}

test agreement-few-points {a segment with fewer than three points fails} -body {
    lassign [agreement_case 0.0 0.0] stage model
    characterise::agreement [lrange $stage 3 end] [lrange $model 3 end]
} -returnCodes error -match glob -result {*fewer than three*}

test agreement-garbled {a garbled model record fails} -body {
    characterise::model_points "point 1 0.1 3 4 0.2\n"
} -returnCodes error -match glob -result *

cleanupTests
