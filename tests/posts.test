package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# Runs a post script on a log in a scratch run folder; returns its output or raises its error.
proc run_post {script log args} {
    global root
    set folder [makeDirectory run[incr ::runs]]
    set handle [open [file join $folder run.log] w]
    puts -nonewline $handle $log
    close $handle
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    set ::env(SIGNOFF_TEMP) 27
    return [exec tclsh [file join $root scripts $script] {*}$args 2>@1]
}
set runs 0

# An ideal stage on one part of the staircase: thermometer codes from the nominal thresholds and
# residues of exactly gain (Vin - Vdac); shift holds {step half} -> volts added to a residue.
proc ideal_staircase {{part 0} {residue_gain 4.0} {shift {}}} {
    set text ""
    for {set step 1} {$step <= 16} {incr step} {
        set vin [expr {-0.590625 + 0.01875 * (16 * $part + $step - 1)}]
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
        foreach half {a b} {
            if {[dict exists $shift [list $step $half]]} {
                set residue_$half [expr {[set residue_$half] + [dict get $shift [list $step $half]]}]
            }
        }
        append text "conversion $step $vin $residue_a $residue_b A $bits_a B $bits_b\n"
    }
    append text "supply 2.0e-3 1.5e-4 1.5e-4 1.0e-5\n"
    return $text
}

test staircase-ideal {an ideal stage reconstructs exactly, and power adds its currents at the supply} -body {
    run_post staircase_post.tcl [ideal_staircase]
} -result "recon_err_mv = 0\npower_mw = 4.158"

test staircase-ideal-last {the last part of an ideal stage reconstructs exactly} -body {
    run_post staircase_post.tcl [ideal_staircase 3]
} -result "recon_err_mv = 0\npower_mw = 4.158"

test staircase-worst-a {a residue 20 mV off in half A reads 5 mV, B's 8 mV error a quarter of that} -body {
    run_post staircase_post.tcl [ideal_staircase 1 4.0 {{5 a} 0.020 {9 b} -0.008}]
} -result "recon_err_mv = 5\npower_mw = 4.158"

test staircase-worst-b {a residue 20 mV low in half B reads 5 mV, A's 8 mV error a quarter of that} -body {
    run_post staircase_post.tcl [ideal_staircase 2 4.0 {{5 a} 0.008 {9 b} -0.020}]
} -result "recon_err_mv = 5\npower_mw = 4.158"

test staircase-gain {a residue gain of 4.4 shows as 10 % of the largest residue over four} -body {
    set output [run_post staircase_post.tcl [ideal_staircase 1 4.4]]
    regexp {recon_err_mv = (\S+)} $output -> error
    # the largest residue in part 1 is 4 x 75 mV less half a step, 262.5 mV; 10 % of that over 4 is 6.56 mV
    expr {abs($error - 6.5625) < 0.01}
} -result 1

test staircase-garbled {a garbled record fails} -body {
    set handle [open [file join [file dirname [info script]] cases staircase_garbled.txt]]
    set log [read $handle]
    close $handle
    run_post staircase_post.tcl $log
} -returnCodes error -match glob -result {*garbled conversion record*}

test staircase-short {a run with missing conversions fails} -body {
    run_post staircase_post.tcl [join [lrange [split [ideal_staircase] "\n"] 3 end] "\n"]
} -returnCodes error -match glob -result {*expected 16 conversions*}

test staircase-no-log {a missing log fails} -body {
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] nowhere]
    exec tclsh [file join $root scripts staircase_post.tcl] 2>@1
} -returnCodes error -match glob -result {*no simulation log*}

test comparator-known {offset of j = +7 from a step of 1 mV} -body {
    set log ""
    set step 2
    foreach vin {0.519 0.520 0.521 0.522 0.523 0.524} high {0 0 0 1 1 1} {
        append log "decision $step $vin [expr {$high ? 1.8 : 0.0}]\n"
        incr step
    }
    run_post comparator_post.tcl $log
} -result "offset_mv = -3.5"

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

# Both runs of the settling deck for an ideal stage; shift holds {run step half} -> volts added.
proc settling_log {{levels {0.597 -0.597 0.597 -0.597 0.513 -0.513 0.513 -0.513}} {shift {}}} {
    set log ""
    foreach run {normal reference} {
        set step 2
        foreach vin $levels {
            lassign [ideal_record $vin] ra rb bits_a bits_b
            set ka [llength [lsearch -all $bits_a 1.8]]
            set kb [llength [lsearch -all $bits_b 1.8]]
            foreach half {a b} {
                if {[dict exists $shift [list $run $step $half]]} {
                    set r$half [expr {[set r$half] + [dict get $shift [list $run $step $half]]}]
                }
            }
            append log "$run $step [expr {$step < 6 ? {A} : {B}}] $vin $ra $rb $ka $kb\n"
            incr step
        }
    }
    return $log
}

test settling-worst-a {the worst difference between the runs, here in half A} -body {
    run_post settling_post.tcl [settling_log {0.597 -0.597 0.597 -0.597 0.513 -0.513 0.513 -0.513} {{normal 3 a} 0.0015 {normal 7 b} -0.0007}]
} -result "settle_err_mv = 1.5"

test settling-worst-b {the worst difference between the runs, here in half B and of negative sign} -body {
    run_post settling_post.tcl [settling_log {0.597 -0.597 0.597 -0.597 0.513 -0.513 0.513 -0.513} {{reference 4 a} 0.0007 {normal 8 b} -0.0015}]
} -result "settle_err_mv = 1.5"

test settling-dead {a half stuck at 0 V fails} -body {
    set log [regsub -all -line {^(normal|reference) (\d) (\S+) (\S+) \S+ \S+ (\S+) (\S+)$} [settling_log] {\1 \2 \3 \4 0 0 \5 \6}]
    run_post settling_post.tcl $log
} -returnCodes error -match glob -result {*from 4 (Vin - Vdac)*}

test settling-railed {residues railed at +-1.2 V fail} -body {
    set log [regsub -all -line {^(normal|reference) (\d) (\S+) (\S+) \S+ \S+ (\S+) (\S+)$} [settling_log] {\1 \2 \3 \4 1.2 -1.2 \5 \6}]
    run_post settling_post.tcl $log
} -returnCodes error -match glob -result {*from 4 (Vin - Vdac)*}

test settling-small-swing {steps that swing half A less than 200 mV fail} -body {
    run_post settling_post.tcl [settling_log {0.56 -0.56 0.56 -0.56 0.513 -0.513 0.513 -0.513}]
} -returnCodes error -match glob -result {*swing half A reach only*}

test settling-other-input {runs that sampled other inputs fail} -body {
    set log [settling_log]
    regsub {reference 2 A 0.597} $log {reference 2 A 0.599} log
    run_post settling_post.tcl $log
} -returnCodes error -match glob -result {*sampled*}

test settling-decisions {runs that took other decisions fail} -body {
    set log [settling_log]
    regsub -line {^(reference 3 A \S+ \S+ \S+) 0 } $log {\1 1 } log
    run_post settling_post.tcl $log
} -returnCodes error -match glob -result {*other decisions*}

test settling-garbled {a garbled record fails} -body {
    set log [settling_log]
    regsub {normal 5 A -0.597} $log {normal 5 A -0.5x97} log
    run_post settling_post.tcl $log
} -returnCodes error -match glob -result {*garbled normal record*}

test settling-no-log {a missing log fails} -body {
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] nowhere]
    exec tclsh [file join $root scripts settling_post.tcl] 2>@1
} -returnCodes error -match glob -result {*no simulation log*}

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

# The deck's records for true thresholds (V, j = -7 to 7): five halvings of the nominal +-64 mV,
# then eight 1 mV steps from 1.5 mV below the bracket. With a part, only that part's comparators
# (0: j = -7 to 0, 1: j = 0 to 7) after the deck's part record; without, all 15 as the rig gives them.
proc threshold_log {thresholds {part {}}} {
    set log ""
    lassign {-7 7} first last
    if {$part ne ""} {
        set log "part $part\n"
        lassign [expr {$part ? {0 7} : {-7 0}}] first last
    }
    for {set j $first} {$j <= $last} {incr j} {
        set threshold [lindex $thresholds [expr {$j + 7}]]
        set low [expr {$j * 0.075 - 0.064}]
        set high [expr {$j * 0.075 + 0.064}]
        for {set step 0} {$step < 5} {incr step} {
            set vin [expr {($low + $high) / 2.0}]
            if {$vin > $threshold} {
                set high $vin
            } else {
                set low $vin
            }
            append log [format "search %d %.6g %g\n" $j $vin [expr {$vin > $threshold ? 1.8 : 0.0}]]
        }
        for {set step 0} {$step < 8} {incr step} {
            set vin [expr {$low - 0.0015 + 0.001 * $step}]
            append log [format "ramp %d %.6g %g\n" $j $vin [expr {$vin > $threshold ? 1.8 : 1.2e-6}]]
        }
    }
    return $log
}

# Nominal thresholds with the shifts in shift (j -> V) added
proc shifted_thresholds {shift} {
    set thresholds {}
    for {set j -7} {$j <= 7} {incr j} {
        set threshold [expr {$j * 0.075}]
        if {[dict exists $shift $j]} {
            set threshold [expr {$threshold + [dict get $shift $j]}]
        }
        lappend thresholds $threshold
    }
    return $thresholds
}

# The post's figures on one part of the flash deck, or on all 15 comparators read as the rig's
# 8-step ramps when part is empty.
proc threshold_figures {shift {part {}}} {
    set log [threshold_log [shifted_thresholds $shift] $part]
    if {$part eq ""} {
        set output [run_post thresholds_post.tcl $log 8]
    } else {
        set output [run_post thresholds_post.tcl $log]
    }
    regexp {b_mid_err_mv = (\S+)} $output -> error
    regexp {offset_rms_mv = (\S+)} $output -> offset
    return [list [format %.4f $error] [format %.4f $offset]]
}

test thresholds-nominal {nominal thresholds sit midway with no offset} -body {
    threshold_figures {}
} -result {0.0000 0.0000}

test thresholds-shifted {a B threshold 3 mV high reads 3 mV, and an rms over all 15} -body {
    threshold_figures {-3 0.003}
} -result {3.0000 0.7746}

test thresholds-edge {the outer B threshold is judged against the full-scale edge} -body {
    threshold_figures {7 -0.005}
} -result {5.0000 1.2910}

test thresholds-a-neighbour {an A threshold 4 mV high moves both its B neighbours' midpoints by 2 mV} -body {
    threshold_figures {2 0.004}
} -result {2.0000 1.0328}

test thresholds-worst-positive {the worst B error is positive, before or after a smaller negative one} -body {
    list [threshold_figures {-5 0.004 3 -0.002}] [threshold_figures {-5 -0.002 3 0.004}]
} -result {{4.0000 1.1547} {4.0000 1.1547}}

test thresholds-worst-negative {the worst B error is negative, before or after a smaller positive one} -body {
    list [threshold_figures {-1 -0.006 5 0.002}] [threshold_figures {-1 0.002 5 -0.006}]
} -result {{6.0000 1.6330} {6.0000 1.6330}}

test thresholds-no-crossing {a threshold beyond its search window leaves a ramp with no crossing} -body {
    run_post thresholds_post.tcl [threshold_log [shifted_thresholds {1 0.070}]] 8
} -returnCodes error -match glob -result {*threshold 1: the comparator never decides high*}

test thresholds-high-at-start {a ramp that starts high fails} -body {
    run_post thresholds_post.tcl [threshold_log [shifted_thresholds {-4 -0.070}]] 8
} -returnCodes error -match glob -result {*threshold -4: the comparator is already high*}

test thresholds-missing {a comparator without its ramp fails} -body {
    set log ""
    foreach line [split [threshold_log [shifted_thresholds {}]] "\n"] {
        if {![string match "ramp 6 *" $line]} {
            append log $line\n
        }
    }
    run_post thresholds_post.tcl $log 8
} -returnCodes error -match glob -result {*found 112 records*}

test thresholds-moved {a ramp step recorded under the wrong comparator fails} -body {
    regsub {ramp 6 } [threshold_log [shifted_thresholds {}]] {ramp 5 } log
    run_post thresholds_post.tcl $log 8
} -returnCodes error -match glob -result {*threshold 5 has 9 ramp steps, not 8*}

test thresholds-garbled {a garbled record fails} -body {
    regsub {ramp 0 (\S+) } [threshold_log [shifted_thresholds {}]] {ramp 0 \1x } log
    run_post thresholds_post.tcl $log 8
} -returnCodes error -match glob -result {*garbled ramp record*}

test thresholds-nan {a decision read as nan fails} -body {
    regsub {(ramp -2 \S+) \S+} [threshold_log [shifted_thresholds {}]] {\1 nan} log
    run_post thresholds_post.tcl $log 8
} -returnCodes error -match glob -result {*garbled ramp record*}

# ONE PART OF THE FLASH

test thresholds-part-own {each part judges its own comparators: B's -3 at 3 mV high reads in part 0 alone, rms over 8} -body {
    list [threshold_figures {-3 0.003} 0] [threshold_figures {-3 0.003} 1]
} -result {{3.0000 1.0607} {0.0000 0.0000}}

test thresholds-part-edge {part 1 judges B's +7 against the full-scale edge} -body {
    threshold_figures {7 -0.005} 1
} -result {5.0000 1.7678}

test thresholds-part-shared {comparator 0, in both parts, moves B's -1 in part 0 and B's +1 in part 1} -body {
    list [threshold_figures {0 0.004} 0] [threshold_figures {0 0.004} 1]
} -result {{2.0000 1.4142} {2.0000 1.4142}}

test thresholds-part-worst {the worst B error of a part, before or after a smaller one of the other sign} -body {
    list [threshold_figures {1 -0.006 5 0.002} 1] [threshold_figures {1 0.002 5 -0.006} 1]
} -result {{6.0000 2.2361} {6.0000 2.2361}}

test thresholds-part-missing {a flash log without its part record fails} -body {
    run_post thresholds_post.tcl [regsub {^part 1\n} [threshold_log [shifted_thresholds {}] 1] {}]
} -returnCodes error -match glob -result {*no part record*}

test thresholds-part-unknown {a part other than 0 or 1 fails} -body {
    run_post thresholds_post.tcl [regsub {^part 1} [threshold_log [shifted_thresholds {}] 1] {part 2}]
} -returnCodes error -match glob -result {*part 2* is neither 0 nor 1*}

test thresholds-part-foreign {a ramp record of a comparator outside the part fails} -body {
    regsub {ramp 3 } [threshold_log [shifted_thresholds {}] 1] {ramp -3 } log
    run_post thresholds_post.tcl $log
} -returnCodes error -match glob -result {*comparator -3, outside j = 0 to 7*}

test thresholds-no-log {a missing log fails} -body {
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] nowhere]
    exec tclsh [file join $root scripts thresholds_post.tcl] 2>@1
} -returnCodes error -match glob -result {*no simulation log*}

test thresholds-rig {the per-comparator rig's 12 steps of 1 mV are read when the post is told so} -body {
    set log ""
    for {set j -7} {$j <= 7} {incr j} {
        set threshold [expr {$j * 0.075 + ($j == 1 ? 0.002 : 0.0)}]
        for {set step 0} {$step < 12} {incr step} {
            set vin [expr {$j * 0.075 - 0.0055 + 0.001 * $step}]
            append log [format "ramp %d %.6g %g\n" $j $vin [expr {$vin > $threshold ? 1.8 : 0.0}]]
        }
    }
    set folder [makeDirectory rig]
    set handle [open [file join $folder run.log] w]
    puts -nonewline $handle $log
    close $handle
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    set output [exec tclsh [file join $root scripts thresholds_post.tcl] 12 2>@1]
    regexp {b_mid_err_mv = (\S+)} $output -> error
    format %.4f $error
} -result 2.0000

# LOOP

# Injection records of a loop whose gain is dc / ((1 + jf/f1)(1 + jf/f2)), with no source impedance,
# so the series run sees the loop gain directly; f2 of 0 leaves one pole. The runs are scaled by
# their own injection records (vs and is), which the post divides out.
proc loop_log {cases} {
    set log ""
    foreach {key poles} $cases {
        lassign $key half mode
        lassign $poles dc f1 f2
        foreach tone {2 3 4 6 8 12 16 24 32 48 64 96 128} {
            set frequency [expr {$tone * 2.5e6}]
            set gain [measure::cdiv [list $dc 0.0] [list 1.0 [expr {$frequency / $f1}]]]
            if {$f2 > 0} {
                set gain [measure::cdiv $gain [list 1.0 [expr {$frequency / $f2}]]]
            }
            # E = -T with Zs = 0 and Zl = 1 ohm: vy1 = 1/(1 - E), i1 = vy1, v2 = 0
            set vy [measure::cdiv {1.0 0.0} [measure::cadd {1.0 0.0} $gain]]
            set scale 0.002
            append log "voltage $half $mode $tone [expr {$scale * [lindex $vy 0]}] [expr {$scale * [lindex $vy 1]}]"
            append log " [expr {$scale * [lindex $vy 0]}] [expr {$scale * [lindex $vy 1]}] $scale 0\n"
            append log "current $half $mode $tone 0 0 $scale 0\n"
        }
    }
    return $log
}

proc figures {output} {
    set result {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        lappend result $name [format %.0f $value]
    }
    return $result
}

test loop-single-pole {a single-pole loop crossing at 50 MHz has 90 degrees in both loops} -body {
    figures [run_post loop_post.tcl [loop_log {{a dm} {1000 50e3 0} {b dm} {1000 50e3 0} {a cm} {1000 50e3 0} {b cm} {1000 50e3 0}}] a b]
} -result {pm_deg 90 cmfb_pm_deg 90}

# With a second pole at 100 MHz the loop crosses near 45 MHz, about 66 degrees of margin.
test loop-worst-a {the worse amplify loop is taken, here half A's} -body {
    set result [figures [run_post loop_post.tcl [loop_log {{a dm} {1000 50e3 100e6} {b dm} {1000 50e3 0} {a cm} {1000 50e3 0} {b cm} {1000 50e3 0}}] a b]]
    list [expr {abs([dict get $result pm_deg] - 65.8) < 2.0}] [dict get $result cmfb_pm_deg]
} -result {1 90}

test loop-worst-b {the worse amplify loop is taken, here half B's} -body {
    set result [figures [run_post loop_post.tcl [loop_log {{a dm} {1000 50e3 0} {b dm} {1000 50e3 100e6} {a cm} {1000 50e3 0} {b cm} {1000 50e3 0}}] a b]]
    list [expr {abs([dict get $result pm_deg] - 65.8) < 2.0}] [dict get $result cmfb_pm_deg]
} -result {1 90}

test loop-cmfb-b {the common-mode margin of half B is read, not A's alone} -body {
    set result [figures [run_post loop_post.tcl [loop_log {{a dm} {1000 50e3 0} {b dm} {1000 50e3 0} {a cm} {1000 50e3 0} {b cm} {1000 50e3 100e6}}] a b]]
    list [dict get $result pm_deg] [expr {abs([dict get $result cmfb_pm_deg] - 65.8) < 2.0}]
} -result {90 1}

test loop-one-half {the drawn half's own bench names half a alone} -body {
    figures [run_post loop_post.tcl [loop_log {{a dm} {1000 50e3 0} {a cm} {1000 50e3 0}}] a]
} -result {pm_deg 90 cmfb_pm_deg 90}

test loop-missing-half {a named half without records fails} -body {
    run_post loop_post.tcl [loop_log {{a dm} {1000 50e3 0} {a cm} {1000 50e3 0}}] a b
} -returnCodes error -match glob -result {*no injection record*}

test loop-garbled {a garbled record fails} -body {
    set log [loop_log {{a dm} {1000 50e3 0} {a cm} {1000 50e3 0}}]
    regsub {current a dm 8 0 0} $log {current a dm 8 0 x0} log
    run_post loop_post.tcl $log a
} -returnCodes error -match glob -result {*garbled*}

test loop-no-log {a missing log fails} -body {
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] nowhere]
    exec tclsh [file join $root scripts loop_post.tcl] a 2>@1
} -returnCodes error -match glob -result {*no simulation log*}

test loop-no-half {a call without halves fails} -body {
    run_post loop_post.tcl [loop_log {{a dm} {1000 50e3 0} {a cm} {1000 50e3 0}}]
} -returnCodes error -match glob -result {*usage*}

# NOISE

# A noise log: 100 fF units, each half's summing node, sampled and amplified noise, and each half's
# output common mode less VCM in amplify.
proc noise_log {node_a residue_a node_b residue_b {common_mode {2e-6 -3e-6}}} {
    return "unit_capacitor 1e-13\nsummary\nsumming_node a $node_a\nsumming_node b $node_b\nsampling a 1.5e-4\nsampling b 1.4e-4\ncommon_mode $common_mode\namplify a $residue_a\namplify b $residue_b\n"
}

# 1.15 pF held over 0.8 pF at 27 C is 122.1 uV; 400 uV at the residue over a gain of 4 adds 100 uV in power.
test noise-known {the held charge and the residue noise add in power} -body {
    figures [run_post noise_post.tcl [noise_log 1.15e-12 4e-4 1.15e-12 2e-4]]
} -result {noise_uvrms 158}

# 1.5 pF held over 0.8 pF is 139.4 uV, with 50 uV from the residue 148.1 uV
test noise-worst-b {the worse half is taken, here B with the larger summing node} -body {
    figures [run_post noise_post.tcl [noise_log 1.15e-12 2e-4 1.5e-12 2e-4]]
} -result {noise_uvrms 148}

test noise-worst-a {the worse half is taken, here A with the larger residue noise} -body {
    figures [run_post noise_post.tcl [noise_log 1.15e-12 4e-4 1.15e-12 2e-4]]
} -result {noise_uvrms 158}

test noise-missing-node {a half without its summing-node record fails} -body {
    run_post noise_post.tcl [regsub {summing_node b \S+\n} [noise_log 1.15e-12 4e-4 1.15e-12 2e-4] {}]
} -returnCodes error -match glob -result {*lacks*}

test noise-small-node {a summing node under ten units fails} -body {
    run_post noise_post.tcl [noise_log 0.9e-12 4e-4 1.15e-12 2e-4]
} -returnCodes error -match glob -result {*measures 900 fF*}

test noise-garbled {a garbled record fails} -body {
    run_post noise_post.tcl [regsub {amplify a 4e-4} [noise_log 1.15e-12 4e-4 1.15e-12 2e-4] {amplify a 4e-4x}]
} -returnCodes error -match glob -result {*garbled*}

test noise-common-mode-on {outputs 4 mV from VCM, inside the 5 mV allowed, give the same figure} -body {
    figures [run_post noise_post.tcl [noise_log 1.15e-12 4e-4 1.15e-12 2e-4 {0.004 -0.004}]]
} -result {noise_uvrms 158}

test noise-common-mode-off {a trim search that stopped on its bound, both outputs 834 mV below VCM, fails} -body {
    run_post noise_post.tcl [noise_log 1.15e-12 4e-4 1.15e-12 2e-4 {-0.834 -0.834}]
} -returnCodes error -match glob -result {*half A's outputs sit -834.0 mV from VCM*}

test noise-common-mode-b {half B alone 6 mV above VCM fails, and is named} -body {
    run_post noise_post.tcl [noise_log 1.15e-12 4e-4 1.15e-12 2e-4 {1e-6 0.006}]
} -returnCodes error -match glob -result {*half B's outputs sit 6.0 mV from VCM*}

test noise-common-mode-missing {a log without the common-mode record fails} -body {
    run_post noise_post.tcl [regsub {common_mode [^\n]*\n} [noise_log 1.15e-12 4e-4 1.15e-12 2e-4] {}]
} -returnCodes error -match glob -result {*no common_mode record*}

test noise-common-mode-short {a common-mode record with one half fails} -body {
    run_post noise_post.tcl [noise_log 1.15e-12 4e-4 1.15e-12 2e-4 {1e-6}]
} -returnCodes error -match glob -result {*common_mode record has 1 fields, not 2*}

test noise-no-log {a missing log fails} -body {
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] nowhere]
    exec tclsh [file join $root scripts noise_post.tcl] 2>@1
} -returnCodes error -match glob -result {*no simulation log*}

# REDUNDANCY

# Point records of both halves at their three held codes, each residue gain (Vin - Vdac) plus a
# bend of bend x (residue / 0.536)^3, in the normal run and the double-length one; settle holds
# {half code step} -> volts added in the double-length run.
proc redundancy_log {{bend {}} {settle {}} {gain 4.0}} {
    set log ""
    foreach half {A B} codes {{0 4 7} {0 4 8}} {
        foreach code $codes {
            set dac [expr {$half eq "A" ? (2 * $code - 7) * 0.075 : (2 * $code - 8) * 0.075}]
            foreach length {100 200} {
                for {set m 1} {$m <= 9} {incr m} {
                    set vin [expr {$dac + 0.134 * (($m - 1) / 4.0 - 1)}]
                    set residue [expr {$gain * ($vin - $dac)}]
                    if {[dict exists $bend $half]} {
                        set residue [expr {$residue + [dict get $bend $half] * pow($residue / 0.536, 3)}]
                    }
                    if {$length == 200 && [dict exists $settle [list $half $code $m]]} {
                        set residue [expr {$residue + [dict get $settle [list $half $code $m]]}]
                    }
                    append log "point $half $code $length $m $vin $residue\n"
                }
            }
        }
    }
    return $log
}

test redundancy-ideal {ideal held codes are exactly linear and settled} -body {
    figures [run_post redundancy_post.tcl [redundancy_log]]
} -result {redundancy_inl_mv 0 redundancy_settle_mv 0}

# A cubic bend of 10 mV at the ends leaves 4 mV from the best line there, on nine even points.
test redundancy-bend-a {a bend in half A shows as its distance from the fitted line} -body {
    set result [figures [run_post redundancy_post.tcl [redundancy_log {A 0.010 B 0.004}]]]
    list [expr {abs([regsub {^.*redundancy_inl_mv (\S+).*$} $result {\1}] - 3.5) < 1.0}]
} -result 1

test redundancy-bend-b {a bend in half B is found as well, in the other order} -body {
    set result [figures [run_post redundancy_post.tcl [redundancy_log {A 0.004 B -0.010}]]]
    list [expr {abs([regsub {^.*redundancy_inl_mv (\S+).*$} $result {\1}] - 3.5) < 1.0}]
} -result 1

test redundancy-settle {a residue 3 mV off in the double-length run reads 3 mV, either half and sign} -body {
    list [figures [run_post redundancy_post.tcl [redundancy_log {} {{B 8 5} -0.003 {A 0 2} 0.001}]]] \
         [figures [run_post redundancy_post.tcl [redundancy_log {} {{A 4 5} 0.003 {B 0 2} -0.001}]]]
} -result {{redundancy_inl_mv 0 redundancy_settle_mv 3} {redundancy_inl_mv 0 redundancy_settle_mv 3}}

test redundancy-dead {a half stuck at 0 V fails} -body {
    run_post redundancy_post.tcl [regsub -all -line {^(point B \S+ \S+ \S+ \S+) \S+$} [redundancy_log] {\1 0}]
} -returnCodes error -match glob -result {*half B code 0 reaches only*}

test redundancy-gain {a residue of half the gain fails, though it is linear} -body {
    run_post redundancy_post.tcl [redundancy_log {} {} 2.0]
} -returnCodes error -match glob -result {*reaches only*}

test redundancy-gain-sign {a residue of the wrong sign fails, though it is linear and full} -body {
    run_post redundancy_post.tcl [redundancy_log {} {} -4.0]
} -returnCodes error -match glob -result {*not a residue of 4 (Vin - Vdac)*}

test redundancy-missing-code {a half with a code missing fails} -body {
    run_post redundancy_post.tcl [regsub -all -line {^point A 7 .*$\n} [redundancy_log] {}]
} -returnCodes error -match glob -result {*holds 2 codes*}

test redundancy-garbled {a garbled record fails} -body {
    run_post redundancy_post.tcl [regsub {point B 4 100 3 } [redundancy_log] {point B 4 100 3x }]
} -returnCodes error -match glob -result {*garbled*}

test redundancy-no-log {a missing log fails} -body {
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] nowhere]
    exec tclsh [file join $root scripts redundancy_post.tcl] 2>@1
} -returnCodes error -match glob -result {*no simulation log*}

# STRESS

# A binary raw file as ngspice writes it: a header, then every point's values as little-endian doubles.
proc write_raw {path columns} {
    set names [dict keys $columns]
    set points [llength [dict get $columns time]]
    set header "Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: [llength $names]\nNo. Points: $points\nVariables:\n"
    set k 0
    foreach name $names {
        append header "\t$k\t$name\t[expr {$name eq {time} ? {time} : {voltage}}]\n"
        incr k
    }
    set values {}
    for {set point 0} {$point < $points} {incr point} {
        foreach name $names {
            lappend values [lindex [dict get $columns $name] $point]
        }
    }
    set handle [open $path wb]
    puts -nonewline $handle "${header}Binary:\n[binary format q* $values]"
    close $handle
}

# Two switches inside a subcircuit, one level down: an NMOS from IN to OUT and a PMOS from OUT to VDD.
set stress_cells {
.subckt pair IN OUT G GB VDD VSS
XMN OUT G IN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMP OUT GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ; a comment
.ends pair
.subckt wrapper IN OUT G GB VDD VSS
Xinner IN inner G GB VDD VSS pair
Xload inner OUT G GB VDD VSS pair
.ends wrapper
}

test flatten-known {devices are found through two levels with their nets as ngspice names them} -body {
    measure::flat_mosfets "$stress_cells\nXMDACA in out g gb vdd 0 wrapper\nXother a b c d e 0 pair\n" {XMDACA}
} -result {{xmdaca.xinner.xmn n xmdaca.inner g in 0} {xmdaca.xinner.xmp p xmdaca.inner gb vdd vdd} {xmdaca.xload.xmn n out g xmdaca.inner 0} {xmdaca.xload.xmp p out gb vdd vdd}}

test flatten-none {no device under the named instance fails} -body {
    measure::flat_mosfets "$stress_cells\nXother a b c d e 0 pair\n" {XMDACA}
} -returnCodes error -match glob -result {*no MOSFET*}

test flatten-ports {an instance with the wrong net count fails} -body {
    measure::flat_mosfets "$stress_cells\nXMDACA in out g gb 0 wrapper\n" {XMDACA}
} -returnCodes error -match glob -result {*has 6 ports*}

# Waves for one NMOS: drain d, gate g, source s, bulk at ground.
proc stress_waves {d g s} {
    return [dict create time {0 1e-9 2e-9} v(d) $d v(g) $g v(s) $s]
}

test stress-drain-source {the worst drain-to-source voltage, at its time} -body {
    lassign [measure::device_stress {{m1 n d g s 0}} [stress_waves {1.0 2.1 1.0} {1.0 1.0 1.0} {0.9 0.1 0.9}]] volts device pair when
    list [format %.2f $volts] $device $pair $when
} -result {2.00 m1 drain-source 1e-9}

test stress-both-orders {the worse of two devices is found in either order} -body {
    set waves [dict create time {0 1e-9} v(a) {1.0 1.9} v(b) {0 0} v(c) {0.5 0.5}]
    list [lrange [measure::device_stress {{m1 n a c b 0} {m2 n c c b 0}} $waves] 0 1] \
         [lrange [measure::device_stress {{m2 n c c b 0} {m1 n a c b 0}} $waves] 0 1]
} -result {{1.9 m1} {1.9 m1}}

test stress-inverted-gate {gate to bulk is left out only while the channel is inverted} -body {
    # a boosted switch: gate 3 V over source and drain at 1.2 V, bulk at ground
    set on [lindex [measure::device_stress {{m1 n d g s 0}} [stress_waves {1.2 1.2 1.2} {3.0 3.0 3.0} {1.2 1.2 1.2}]] 0]
    # the same gate over source and drain at 2.8 V: not inverted, so gate to bulk counts
    set off [lindex [measure::device_stress {{m1 n d g s 0}} [stress_waves {2.8 2.8 2.8} {3.0 3.0 3.0} {2.8 2.8 2.8}]] 0]
    list [format %.1f $on] [format %.1f $off]
} -result {1.8 3.0}

test stress-forward-nmos {a source below an NMOS bulk is forward biased} -body {
    lassign [measure::device_stress {{m1 n d g s 0}} [stress_waves {0.5 0.5 0.5} {0 0 0} {0.0 -0.4 0.0}]] - - - - forward junction
    list [format %.2f $forward] $junction
} -result {0.40 {m1 1e-9}}

test stress-forward-pmos {a PMOS drain above its bulk is forward biased, and a reverse bias is not} -body {
    set waves [dict create time {0 1e-9} v(d) {1.8 2.15} v(g) {0 0} v(s) {1.8 1.8} v(b) {1.8 1.8}]
    format %.2f [lindex [measure::device_stress {{m1 p d g s b}} $waves] 4]
} -result 0.35

test stress-missing-net {a device net without a waveform fails} -body {
    measure::device_stress {{m1 n d g x 0}} [stress_waves {0 0 0} {0 0 0} {0 0 0}]
} -returnCodes error -match glob -result {*no waveform of net x*}

test raw-round-trip {a raw file reads back by name, lower case} -body {
    set path [makeFile {} raw1.raw]
    write_raw $path [dict create time {0 1e-9} V(A) {0.5 1.5}]
    dict get [measure::read_raw $path] v(a)
} -result {0.5 1.5}

test raw-short {a truncated raw file fails} -body {
    set path [makeFile {} raw2.raw]
    write_raw $path [dict create time {0 1e-9} v(a) {0.5 1.5}]
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set handle [open $path wb]
    puts -nonewline $handle [string range $data 0 end-8]
    close $handle
    measure::read_raw $path
} -returnCodes error -match glob -result {*bytes of data*}

test raw-missing {a missing raw file fails} -body {
    measure::read_raw [file join [temporaryDirectory] nowhere.raw]
} -returnCodes error -match glob -result {*no raw file*}

# A run folder for stress_post.tcl: the deck, its cells and the raw file of half A's devices.
proc stress_folder {drain} {
    global stress_cells
    set folder [makeDirectory stress[incr ::runs]]
    foreach {name text} [list run.sp "* test\nXMDACA in out g gb vdd 0 wrapper\n" cells.spice $stress_cells] {
        set handle [open [file join $folder $name] w]
        puts $handle $text
        close $handle
    }
    write_raw [file join $folder stress.raw] [dict create time {0 1e-9} v(in) {1.2 1.2} v(out) [list 1.2 $drain] \
        v(xmdaca.inner) {1.2 1.2} v(g) {3.0 3.0} v(gb) {1.8 1.8} v(vdd) {1.8 1.8}]
    return $folder
}

test stress-post-known {the figures are the worst pair over the corner's limit and the forward bias in mV} -body {
    set ::env(SIGNOFF_DIR) [stress_folder 2.1]
    set ::env(SIGNOFF_VDD) 1.8
    figures [exec tclsh [file join $root scripts stress_post.tcl] 2>@1]
} -result {stress_ratio 1 forward_mv 300}

test stress-post-fast-corner {at 1.9 V the limit is 1.95 V, not 2.0 V} -body {
    set ::env(SIGNOFF_DIR) [stress_folder 1.2]
    set ::env(SIGNOFF_VDD) 1.9
    exec tclsh [file join $root scripts stress_post.tcl] 2>@1
} -match glob -result {*against 1.95 V*}

test stress-post-no-raw {a run without its raw file fails} -body {
    set ::env(SIGNOFF_DIR) [stress_folder 1.2]
    file delete [file join $::env(SIGNOFF_DIR) stress.raw]
    exec tclsh [file join $root scripts stress_post.tcl] 2>@1
} -returnCodes error -match glob -result {*no raw file*}

cleanupTests
