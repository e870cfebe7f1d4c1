package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# Runs a post script on a log in a scratch run folder; returns its output or raises its error.
proc run_post {script log {vdd 1.8}} {
    global root
    set folder [makeDirectory run[incr ::runs]]
    set handle [open [file join $folder run.log] w]
    puts -nonewline $handle $log
    close $handle
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) $vdd
    set ::env(SIGNOFF_TEMP) 27
    return [exec tclsh [file join $root scripts $script] 2>@1]
}
set runs 0

# An ideal stage: thermometer codes from the nominal thresholds and residues of exactly 4 (Vin - Vdac).
proc ideal_staircase {{residue_gain 4.0}} {
    set text ""
    for {set step 0} {$step < 64} {incr step} {
        set vin [expr {-0.590625 + 0.01875 * $step}]
        set bits_a {}
        set bits_b {}
        set ones_a 0
        set ones_b 0
        for {set j -7} {$j <= 7} {incr j} {
            set high [expr {$vin > $j * 0.075}]
            if {$j % 2 == 0} {
                lappend bits_a [expr {$high ? 1.8 : 0.0}]
                incr ones_a $high
            } else {
                lappend bits_b [expr {$high ? 1.8 : 0.0}]
                incr ones_b $high
            }
        }
        set residue_a [expr {$residue_gain * ($vin - (2 * $ones_a - 7) * 0.075)}]
        set residue_b [expr {$residue_gain * ($vin - (2 * $ones_b - 8) * 0.075)}]
        append text "conversion [expr {$step + 3}] $vin $residue_a $residue_b A $bits_a B $bits_b\n"
    }
    append text "supply 2.0e-3 1.5e-4 1.5e-4 1.0e-5\n"
    return $text
}

test staircase-ideal {an ideal stage reconstructs exactly, and power adds its currents at the supply} -body {
    run_post staircase_post.tcl [ideal_staircase]
} -result "recon_err_mv = 0\npower_mw = 4.158"

test staircase-gain {a residue gain of 4.4 shows as 10 % of the largest residue over four} -body {
    set output [run_post staircase_post.tcl [ideal_staircase 4.4]]
    regexp {recon_err_mv = (\S+)} $output -> error
    # the largest residue is 4 x 75 mV less half a step, 262.5 mV; 10 % of that over 4 is 6.56 mV
    expr {abs($error - 6.5625) < 0.01}
} -result 1

test staircase-garbled {a garbled record fails} -body {
    set handle [open [file join [file dirname [info script]] cases staircase_garbled.txt]]
    set log [read $handle]
    close $handle
    run_post staircase_post.tcl $log
} -returnCodes error -match glob -result {*garbled conversion record*}

test staircase-short {a run with missing conversions fails} -body {
    run_post staircase_post.tcl [join [lrange [split [ideal_staircase] "\n"] 10 end] "\n"]
} -returnCodes error -match glob -result {*expected 64 conversions*}

test staircase-no-log {a missing log fails} -body {
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] nowhere]
    exec tclsh [file join $root scripts staircase_post.tcl] 2>@1
} -returnCodes error -match glob -result {*no simulation log*}

test settling-known {the worst difference between the two runs, in either half} -body {
    set log ""
    foreach {step vin a b a2 b2} {2 0.445 0.28 -0.02 0.2801 -0.02 3 -0.445 -0.28 0.02 -0.28 0.0215 4 0.445 0.28 -0.02 0.28 -0.02
                                  5 -0.445 -0.28 0.02 -0.28 0.02 6 0.37 0.02 0.28 0.02 0.28 7 -0.37 -0.02 -0.28 -0.02 -0.2807
                                  8 0.37 0.02 0.28 0.02 0.28 9 -0.37 -0.02 -0.28 -0.02 -0.28} {
        append log "normal $step $vin $a $b 6 4\nreference $step $vin $a2 $b2 6 4\n"
    }
    run_post settling_post.tcl $log
} -result "settle_err_mv = 1.5"

test settling-other-input {runs that sampled other inputs fail} -body {
    set log ""
    for {set step 2} {$step < 10} {incr step} {
        append log "normal $step 0.445 0.28 0.0 6 4\nreference $step 0.446 0.28 0.0 6 4\n"
    }
    run_post settling_post.tcl $log
} -returnCodes error -match glob -result {*sampled*}

test comparator-known {offset of j = +7 from a step of 1 mV} -body {
    set log ""
    set step 2
    foreach vin {0.519 0.520 0.521 0.522 0.523 0.524} high {0 0 0 1 1 1} {
        append log "decision $step $vin [expr {$high ? 1.8 : 0.0}]\n"
        incr step
    }
    run_post comparator_post.tcl $log
} -result "offset_mv = -3.5"

test settling-decisions {runs that took other decisions fail} -body {
    set log ""
    for {set step 2} {$step < 10} {incr step} {
        append log "normal $step 0.445 0.28 0.0 6 4\nreference $step 0.445 -0.30 0.0 7 4\n"
    }
    run_post settling_post.tcl $log
} -returnCodes error -match glob -result {*other decisions*}

test segment-known {an ideal gain-4 segment fits with no error} -body {
    set log ""
    for {set step 0} {$step <= 30} {incr step} {
        set vin [expr {-0.075 + 0.01 * $step}]
        append log "point [expr {$step + 2}] $vin [expr {4.0 * ($vin - 0.075)}]\n"
    }
    set output [run_post segment_post.tcl $log]
    regexp {segment_gain = (\S+)} $output -> gain
    regexp {segment_inl_mv = (\S+)} $output -> inl
    regexp {segment_span_mv = (\S+)} $output -> span
    list $gain [expr {$inl < 1e-6}] $span
} -result {4 1 600}

test segment-short-span {a sweep that never reaches the range ends fails} -body {
    set log ""
    for {set step 0} {$step <= 10} {incr step} {
        set vin [expr {0.025 + 0.01 * $step}]
        append log "point $step $vin [expr {4.0 * ($vin - 0.075)}]\n"
    }
    run_post segment_post.tcl $log
} -returnCodes error -match glob -result {*never reaches*}

# Thermometer bits and residues of an ideal stage for one input.
proc ideal_record {vin} {
    set bits_a {}
    set bits_b {}
    set ones_a 0
    set ones_b 0
    for {set j -7} {$j <= 7} {incr j} {
        set high [expr {$vin > $j * 0.075}]
        if {$j % 2 == 0} {
            lappend bits_a [expr {$high ? 1.8 : 0.0}]
            incr ones_a $high
        } else {
            lappend bits_b [expr {$high ? 1.8 : 0.0}]
            incr ones_b $high
        }
    }
    return [list [expr {4.0 * ($vin - (2 * $ones_a - 7) * 0.075)}] [expr {4.0 * ($vin - (2 * $ones_b - 8) * 0.075)}] $bits_a $bits_b]
}

test sine-ideal {an ideal stage on the 15-cycle sine reconstructs it with no error} -body {
    set log ""
    for {set n 0} {$n < 32} {incr n} {
        lassign [ideal_record [expr {0.59 * sin(2.0 * acos(-1) * 15 * $n / 32 + 0.4)}]] ra rb bits_a bits_b
        append log "sample [expr {$n + 2}] $ra $rb A $bits_a B $bits_b\n"
    }
    set output [run_post sine_post.tcl $log]
    regexp {sine_err_a_mv = (\S+)} $output -> error_a
    regexp {sine_err_b_mv = (\S+)} $output -> error_b
    expr {$error_a < 1e-6 && $error_b < 1e-6}
} -result 1

test sine-wrong-bit {one wrong code bit with its true residue shows as a 150 mV error} -body {
    set log ""
    for {set n 0} {$n < 32} {incr n} {
        lassign [ideal_record [expr {0.59 * sin(2.0 * acos(-1) * 15 * $n / 32 + 0.4)}]] ra rb bits_a bits_b
        if {$n == 5} {
            lset bits_a 0 [expr {[lindex $bits_a 0] > 0 ? 0.0 : 1.8}]
        }
        append log "sample [expr {$n + 2}] $ra $rb A $bits_a B $bits_b\n"
    }
    set output [run_post sine_post.tcl $log]
    regexp {sine_err_a_mv = (\S+)} $output -> error_a
    expr {$error_a > 120 && $error_a < 150}
} -result 1

proc threshold_log {shift_b} {
    set log ""
    for {set k 1} {$k <= 15} {incr k} {
        set threshold [expr {($k - 8) * 0.075 + ($k % 2 ? $shift_b : 0.0)}]
        for {set step 0} {$step < 12} {incr step} {
            set vin [expr {round(1e4 * ($threshold - 0.0055 + 0.001 * $step)) / 1e4}]
            append log "fine $k $vin [expr {$vin > $threshold ? 1.8 : 0.0}]\n"
        }
    }
    return $log
}

test thresholds-nominal {nominal thresholds sit midway with no offset} -body {
    set output [run_post thresholds_post.tcl [threshold_log 0.0]]
    regexp {b_mid_err_mv = (\S+)} $output -> error
    regexp {offset_rms_mv = (\S+)} $output -> offset
    expr {$error < 1e-6 && $offset < 1e-6}
} -result 1

test thresholds-shifted {every B threshold 3 mV high reads 3 mV} -body {
    set output [run_post thresholds_post.tcl [threshold_log 0.003]]
    regexp {b_mid_err_mv = (\S+)} $output -> error
    expr {abs($error - 3.0) < 1e-6}
} -result 1

test thresholds-missing {a comparator without its fine steps fails} -body {
    run_post thresholds_post.tcl [join [lrange [split [threshold_log 0.0] "\n"] 12 end] "\n"]
} -returnCodes error -match glob -result {*12 fine steps*}

cleanupTests
