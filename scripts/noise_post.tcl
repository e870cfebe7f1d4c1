source [file join [file dirname [info script]] measure.tcl]

# Per half: the summing node's held noise referred to the input through Cs, and the residue noise
# over the gain of 4. A differential summing-node noise v means a total capacitance 2kT/v^2, so the
# held charge referred to the input is 2kT/(v Cs).
set text [measure::read_log [file join $env(SIGNOFF_DIR) run.log]]
set boltzmann 1.380649e-23
set kt [expr {$boltzmann * ($env(SIGNOFF_TEMP) + 273.15)}]
lassign [lindex [measure::records $text unit_capacitor] end] unit
if {$unit < 50e-15 || $unit > 150e-15} {
    error "the unit capacitor reads [format %.3g $unit] F"
}
set sampling [measure::labelled_records $text sampling 1]
set amplify [measure::labelled_records $text amplify 1]

set worst 0.0
foreach half {a b} {
    set held [lindex [lsearch -inline -index 0 $sampling $half] 1 0]
    set residue [lindex [lsearch -inline -index 0 $amplify $half] 1 0]
    if {$held eq "" || $residue eq ""} {
        error "half $half lacks a sampling or an amplify record"
    }
    set total [measure::input_noise $kt $held [expr {8 * $unit}] $residue 4.0]
    puts [format "half %s: %.1f uVrms" [string toupper $half] [expr {1e6 * $total}]]
    set worst [expr {max($worst, $total)}]
}
measure::figure noise_uvrms [expr {1e6 * $worst}]
