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
    set handle [open [file join [file dirname [info script]] cases staircase_garbled.log]]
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
        append log "normal $step $vin $a $b\nreference $step $vin $a2 $b2\n"
    }
    run_post settling_post.tcl $log
} -result "settle_err_mv = 1.5"

test settling-other-input {runs that sampled other inputs fail} -body {
    set log ""
    for {set step 2} {$step < 10} {incr step} {
        append log "normal $step 0.445 0.28 0.0\nreference $step 0.446 0.28 0.0\n"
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

cleanupTests
