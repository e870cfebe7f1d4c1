source [file join [file dirname [info script]] measure.tcl]

set text [measure::read_log [file join $env(SIGNOFF_DIR) run.log]]
set worst 0.0
dict for {half figures} [measure::half_noise $text $env(SIGNOFF_TEMP)] {
    dict with figures {
        puts [format "half %s: %.1f uVrms, summing node %.0f fF (Cp %.0f fF), summing node in sampling %.1f uVrms" \
            [string toupper $half] [expr {1e6 * $total}] [expr {1e15 * $node}] [expr {1e15 * $parasitic}] [expr {1e6 * $held}]]
    }
    set worst [expr {max($worst, [dict get $figures total])}]
}
measure::figure noise_uvrms [expr {1e6 * $worst}]
