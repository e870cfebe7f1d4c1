package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# RECONSTRUCTION

test reconstruct-exact {a residue of 4 (Vin - Vdac) reconstructs the input} -body {
    # A with four ones sits at +75 mV, so 100 mV leaves a 100 mV residue
    near [measure::reconstruction_error A 0.1 0.1 4] 0.0 1e-12
} -result 1

test reconstruct-gain-two {a residue twice too large shows as its own size over four} -body {
    near [measure::reconstruction_error A 0.1 0.2 4] 0.025 1e-12
} -result 1

test reconstruct-sign {a residue of the wrong sign is caught} -body {
    near [measure::reconstruction_error A 0.1 -0.1 4] -0.05 1e-12
} -result 1

test reconstruct-b-levels {B sits on even multiples of 75 mV} -body {
    list [measure::dac_level B 0] [measure::dac_level B 8] [measure::dac_level A 0] [measure::dac_level A 7]
} -result {-0.6 0.6 -0.525 0.525}

test reconstruct-clip {residues beyond the backend range are clipped} -body {
    # B with eight ones at 0.6 V: a residue of +0.8 V counts as +0.6 V
    near [measure::reconstruction_error B 0.8 0.8 8] -0.05 1e-12
} -result 1

test ones-threshold {bits count above half the supply} -body {
    measure::ones {1.79 0.01 1.2 0.89 0.91} 0.9
} -result 3

test worst-both-orders {the worst absolute value is found in either order} -body {
    list [measure::worst_abs {0.001 -0.004 0.002}] [measure::worst_abs {0.002 -0.004 0.001}] [measure::worst_abs {-0.004 0.003}]
} -result {0.004 0.004 0.004}

test worst-empty {no values is an error} -body {
    measure::worst_abs {}
} -returnCodes error -match glob -result {no values*}

test power-known {3.95 mA in all is 7.11 mW at 1.8 V} -body {
    near [measure::power_mw 3.5e-3 0.2e-3 0.2e-3 0.05e-3 1.8] 7.11 1e-9
} -result 1

test power-negative {a negative mean current is refused} -body {
    measure::power_mw -3.5e-3 0 0 0 1.8
} -returnCodes error -match glob -result {*negative*}

# RECORDS

test records-parse {records are read as numbers with markers skipped} -body {
    measure::records "junk\nconversion 3 1.5e-01 A 1 0\nconversion 4 2 A 0 0\n" conversion {A}
} -result {{3.0 0.15 1.0 0.0} {4.0 2.0 0.0 0.0}}

test records-missing {a log without the tag fails} -body {
    measure::records "nothing here\n" conversion
} -returnCodes error -match glob -result {no conversion record*}

test records-garbled {a non-numeric field fails} -body {
    measure::records "conversion 3 abc\n" conversion
} -returnCodes error -match glob -result {garbled*}

test records-nan {nan is not a number here} -body {
    measure::records "conversion 3 nan\n" conversion
} -returnCodes error -match glob -result {garbled*}

test records-fields {a short record fails} -body {
    measure::require_fields {{1 2 3} {1 2}} 3 conversion
} -returnCodes error -match glob -result {*2 fields*}

test read-missing {a missing log fails} -body {
    measure::read_log /nonexistent/run.log
} -returnCodes error -match glob -result {no simulation log*}

# LOOP GAIN

proc loop_case {gain_re gain_im source_re source_im load_re load_im} {
    # Builds the two injection runs of a loop with controlled source E, source and load impedances
    set e [list $gain_re $gain_im]
    set zs [list $source_re $source_im]
    set zl [list $load_re $load_im]
    set d [measure::cadd [measure::cadd {1.0 0.0} [measure::cmul {-1.0 0.0} $e]] [measure::cdiv $zs $zl]]
    set vy1 [measure::cdiv {1.0 0.0} $d]
    set i1 [measure::cdiv $vy1 $zl]
    set v2 [measure::cdiv $zs $d]
    set expected [measure::cmul {-1.0 0.0} [measure::cdiv [measure::cmul $e $zl] [measure::cadd $zs $zl]]]
    set found [measure::injected_loop_gain $vy1 $i1 $v2]
    return [expr {[measure::cabs [measure::cadd $found [measure::cmul {-1.0 0.0} $expected]]] / [measure::cabs $expected]}]
}

test tian-known {both injections give the loop gain of a loaded source} -body {
    expr {[loop_case -40.0 -30.0 300.0 -2000.0 10.0 -5000.0] < 1e-9}
} -result 1

test tian-ideal-source {with no source impedance the loop gain is -E} -body {
    set found [measure::injected_loop_gain {0.2 0.0} {0.001 0.0} {0.0 0.0}]
    list [format %.6f [lindex $found 0]] [format %.6f [lindex $found 1]]
} -result {4.000000 -0.000000}

proc two_pole {dc f1 f2 frequency} {
    return [measure::cdiv [list $dc 0.0] [measure::cmul [list 1.0 [expr {$frequency / $f1}]] [list 1.0 [expr {$frequency / $f2}]]]]
}

test phase-margin-two-pole {a two-pole loop gives its analytic margin} -body {
    set frequencies {}
    set gains {}
    foreach frequency {1e6 2e6 4e6 8e6 16e6 32e6 64e6 128e6 256e6 512e6} {
        lappend frequencies $frequency
        lappend gains [two_pole 300.0 1e5 100e6 $frequency]
    }
    lassign [measure::phase_margin $frequencies $gains] margin crossing
    # crossing near 27 MHz, where atan(f/100 MHz) leaves about 75 degrees
    set exact [expr {90.0 - atan($crossing / 100e6) * 180.0 / acos(-1)}]
    list [expr {abs($margin - 75.0) < 3.0}] [expr {abs($margin - $exact) < 1.5}] [expr {$crossing > 20e6 && $crossing < 35e6}]
} -result {1 1 1}

test phase-margin-sign {a loop of the wrong sign shows a margin near zero, not 180} -body {
    set gains {}
    foreach frequency {1e6 4e6 16e6 64e6 256e6} {
        lappend gains [measure::cmul {-1.0 0.0} [two_pole 300.0 1e5 100e6 $frequency]]
    }
    lassign [measure::phase_margin {1e6 4e6 16e6 64e6 256e6} $gains] margin
    expr {abs($margin - 75.0) > 90.0}
} -result 1

test phase-margin-no-crossing {no crossing in range fails} -body {
    measure::phase_margin {1e6 2e6} [list [two_pole 300.0 1e5 100e6 1e6] [two_pole 300.0 1e5 100e6 2e6]]
} -returnCodes error -match glob -result {*stays above one*}

test phase-margin-low {a loop already below one fails} -body {
    measure::phase_margin {1e6 2e6} {{0.5 0.0} {0.2 0.0}}
} -returnCodes error -match glob -result {*below one*}

# THRESHOLDS

test ramp-threshold {midway between the last low and the first high} -body {
    format %.5f [measure::ramp_threshold {0.520 0.521 0.522 0.523 0.524} {0 0 1 1 1}]
} -result 0.52150

test ramp-never {a comparator that never flips fails} -body {
    measure::ramp_threshold {0.520 0.521 0.522} {0 0 0}
} -returnCodes error -match glob -result {*never*}

test ramp-start-high {a comparator high from the start fails} -body {
    measure::ramp_threshold {0.520 0.521 0.522} {1 1 1}
} -returnCodes error -match glob -result {*already high*}

test ramp-falling {a ramp that does not rise fails} -body {
    measure::ramp_threshold {0.522 0.521 0.520} {0 0 1}
} -returnCodes error -match glob -result {*does not rise*}

proc nominal_thresholds {} {
    set result {}
    for {set j -7} {$j <= 7} {incr j} {
        lappend result [expr {$j * 0.075}]
    }
    return $result
}

test b-midpoint-nominal {nominal thresholds sit exactly midway} -body {
    near [measure::worst_abs [measure::b_midpoint_errors [nominal_thresholds]]] 0.0 1e-12
} -result 1

test b-midpoint-shift {a B threshold moved by 10 mV shows 10 mV, either way} -body {
    set up [lreplace [nominal_thresholds] 8 8 0.085]
    set down [lreplace [nominal_thresholds] 6 6 -0.085]
    list [format %.4f [measure::worst_abs [measure::b_midpoint_errors $up]]] [format %.4f [measure::worst_abs [measure::b_midpoint_errors $down]]]
} -result {0.0100 0.0100}

test b-midpoint-neighbour {an A threshold moved by 20 mV moves both midpoints by 10 mV} -body {
    set moved [lreplace [nominal_thresholds] 7 7 0.020]
    format %.4f [measure::worst_abs [measure::b_midpoint_errors $moved]]
} -result 0.0100

test b-midpoint-edge {the outer B thresholds take the full-scale edge} -body {
    set moved [lreplace [nominal_thresholds] 14 14 0.545]
    format %.4f [measure::worst_abs [measure::b_midpoint_errors $moved]]
} -result 0.0200

test b-midpoint-count {fewer than 15 thresholds fail} -body {
    measure::b_midpoint_errors {0 1 2}
} -returnCodes error -match glob -result {15 thresholds*}

test b-midpoint-part {the thresholds of j = 0 to 7 judge B's +1 to +7, the last against the edge} -body {
    set part [lrange [lreplace [nominal_thresholds] 14 14 0.545] 7 end]
    lmap error [measure::b_midpoint_errors_from 0 $part] {format %.4f $error}
} -result {0.0000 0.0000 0.0000 0.0200}

test b-midpoint-part-neighbour {a B threshold without its A neighbour among the thresholds fails} -body {
    measure::b_midpoint_errors_from -5 {-0.375 -0.3 -0.225}
} -returnCodes error -match glob -result {B threshold -5 lacks an A neighbour*}

test offsets-part {offsets of thresholds from j = 1 on are taken from their own nominals} -body {
    format %.4f [lindex [measure::offsets {0.078 0.150} 1] 0]
} -result 0.0030

test offsets-rms {offsets from nominal and their rms} -body {
    set moved [lreplace [lreplace [nominal_thresholds] 0 0 -0.528] 14 14 0.529]
    format %.5f [measure::rms [measure::offsets $moved]]
} -result 0.00129

test labelled-records {labels are kept apart from the numbers} -body {
    measure::labelled_records "voltage a dm 8 1 2 3 4 5 6\nother\n" voltage 3
} -result {{{a dm 8} {1.0 2.0 3.0 4.0 5.0 6.0}}}

test labelled-records-short {a record with labels only fails} -body {
    measure::labelled_records "voltage a dm\n" voltage 3
} -returnCodes error -match glob -result {short voltage record*}

test labelled-records-garbled {a garbled number fails} -body {
    measure::labelled_records "voltage a dm 8 1 x\n" voltage 3
} -returnCodes error -match glob -result {garbled*}

# NOISE

test noise-known {1.15 pF held over 0.8 pF is 122 uV, and adds to 100 uV in power} -body {
    set kt [expr {1.380649e-23 * 300.15}]
    set sampled [measure::input_noise $kt 1.15e-12 0.8e-12 1e-12 4.0]
    set total [measure::input_noise $kt 1.15e-12 0.8e-12 400e-6 4.0]
    list [expr {abs($sampled - 122e-6) < 3e-6}] [expr {abs($total - hypot($sampled, 100e-6)) < 1e-8}]
} -result {1 1}

test noise-gain {the residue noise is divided by the gain, not multiplied} -body {
    set kt [expr {1.380649e-23 * 300.15}]
    set small [measure::input_noise $kt 1.15e-12 0.8e-12 400e-6 4.0]
    set large [measure::input_noise $kt 1.15e-12 0.8e-12 800e-6 4.0]
    expr {$large > $small && $large < 2.5 * $small}
} -result 1

test noise-nonpositive {a zero noise figure fails} -body {
    measure::input_noise 4e-21 0 0.8e-12 1e-4 4.0
} -returnCodes error -match glob -result {*positive*}

# SINE AND LINE FITS

proc sampled_sine {count cycles amplitude phase offset} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {$offset + $amplitude * sin(2.0 * acos(-1) * $cycles * $n / $count + $phase)}]
    }
    return $samples
}

test sine-exact {an exact sine fits with no error and gives its amplitude} -body {
    lassign [measure::fit_sine [sampled_sine 32 15 0.59 0.3 0.01] 15] offset cosine sine errors
    list [format %.6f $offset] [format %.6f [expr {hypot($cosine, $sine)}]] [expr {[measure::worst_abs $errors] < 1e-12}]
} -result {0.010000 0.590000 1}

test sine-outlier {one sample off by 10 mV shows near 10 mV} -body {
    set samples [sampled_sine 32 15 0.59 0.3 0.0]
    lset samples 7 [expr {[lindex $samples 7] + 0.010}]
    lassign [measure::fit_sine $samples 15] offset cosine sine errors
    set worst [measure::worst_abs $errors]
    expr {$worst > 0.008 && $worst < 0.010}
} -result 1

test sine-wrong-frequency {a sine fitted at the wrong frequency leaves large errors} -body {
    lassign [measure::fit_sine [sampled_sine 32 15 0.59 0.3 0.0] 13] offset cosine sine errors
    expr {[measure::worst_abs $errors] > 0.3}
} -result 1

test sine-sndr {a sine with 1 mV rms of error reads near 52 dB at 0.59 V} -body {
    set samples [sampled_sine 32 15 0.59 0.3 0.0]
    set k 0
    foreach sample $samples {
        lset samples $k [expr {$sample + ($k % 2 ? 0.001 : -0.001)}]
        incr k
    }
    lassign [measure::fit_sine $samples 15] offset cosine sine errors
    expr {abs([measure::sndr_db $cosine $sine $errors] - 20.0 * log10(0.59 / sqrt(2) / 0.001)) < 0.5}
} -result 1

test sine-singular {a cycle count at half the samples cannot be fitted} -body {
    measure::fit_sine [sampled_sine 32 16 0.5 0.3 0.0] 16
} -returnCodes error -match glob -result {*singular*}

test line-exact {a gain of 4 and an offset fit exactly} -body {
    lassign [measure::fit_line {-0.075 0.0 0.075 0.15 0.225} {-0.6 -0.3 0.0 0.3 0.6}] slope intercept errors
    list [format %.6f $slope] [format %.6f $intercept] [expr {[measure::worst_abs $errors] < 1e-12}]
} -result {4.000000 -0.300000 1}

test line-bend {a compressed end shows as a fit error} -body {
    lassign [measure::fit_line {-0.075 0.0 0.075 0.15 0.225} {-0.6 -0.3 0.0 0.3 0.55}] slope intercept errors
    expr {[measure::worst_abs $errors] > 0.015}
} -result 1

test line-too-few {two points are not enough} -body {
    measure::fit_line {0 1} {0 1}
} -returnCodes error -match glob -result {*at least 3*}

test column-and-decisions {a field of each record, and decisions against half the supply} -body {
    set records {{1 0.5 1.79} {2 0.6 0.01}}
    list [measure::column $records 1] [measure::decisions [measure::column $records 2] 1.8]
} -result {{0.5 0.6} {1 0}}

test segment-means {each half's errors average by its own code} -body {
    set means [measure::segment_means {{0 0.001 1 -0.002} {0 0.003 0 0.004} {1 -0.001 1 0.000}}]
    list [dict get $means {A 0}] [dict get $means {A 1}] [dict get $means {B 0}] [dict get $means {B 1}]
} -result {0.002 -0.001 0.004 -0.001}

test segment-means-short {a row without its four fields fails} -body {
    measure::segment_means {{0 0.001 1}}
} -returnCodes error -match glob -result {*4 fields*}

cleanupTests
