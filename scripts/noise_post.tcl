source [file join [file dirname [info script]] measure.tcl]

# Per half: the charge that the summing node holds when PH1E opens, kT(Cs + Cf + Cp) a side, referred
# to the input through Cs, and the residue noise from .noise in amplify over the gain of 4. The held
# charge is calculated from the summing-node capacitance that the deck measures, with Cs eight of
# the kit's units at this corner; the amplifier's part comes from .noise. The summing-node noise of
# the sampling .noise is printed only: the weakly driven bottom plates of that operating point leave
# Cs out of it.
set text [measure::read_log [file join $env(SIGNOFF_DIR) run.log]]
set boltzmann 1.380649e-23
set kt [expr {$boltzmann * ($env(SIGNOFF_TEMP) + 273.15)}]
lassign [lindex [measure::records $text unit_capacitor] end] unit
if {$unit < 50e-15 || $unit > 150e-15} {
    error "the unit capacitor reads [format %.3g $unit] F"
}
set sampling [measure::labelled_records $text sampling 1]
set amplify [measure::labelled_records $text amplify 1]
set nodes [measure::labelled_records $text summing_node 1]

set worst 0.0
foreach half {a b} {
    set held [lindex [lsearch -inline -index 0 $sampling $half] 1 0]
    set residue [lindex [lsearch -inline -index 0 $amplify $half] 1 0]
    set node [lindex [lsearch -inline -index 0 $nodes $half] 1 0]
    if {$held eq "" || $residue eq "" || $node eq ""} {
        error "half $half lacks a sampling, amplify or summing-node record"
    }
    set parasitic [expr {$node - 10 * $unit}]
    if {$parasitic < 0 || $node > 20 * $unit} {
        error [format "half %s: the summing node measures %.0f fF against ten units of %.1f fF" $half [expr {1e15 * $node}] [expr {1e15 * $unit}]]
    }
    set total [measure::input_noise $kt $node [expr {8 * $unit}] $residue 4.0]
    puts [format "half %s: %.1f uVrms, summing node %.0f fF (Cp %.0f fF), summing node in sampling %.1f uVrms" \
        [string toupper $half] [expr {1e6 * $total}] [expr {1e15 * $node}] [expr {1e15 * $parasitic}] [expr {1e6 * $held}]]
    set worst [expr {max($worst, $total)}]
}
measure::figure noise_uvrms [expr {1e6 * $worst}]
