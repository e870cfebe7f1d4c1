source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts model_sndr.tcl]
source [file join [file dirname [info script]] .. scripts characterise.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        error "$name is not set: the model bench runs under signoff"
    }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

# The agreement row is judged at tt alone, so the whole stage converts only there.
set agreement [expr {$corner eq "tt"}]

# TRANSISTOR RUNS
characterise::write_levels $root $folder
set decks {held thresholds noise}
if {$agreement} {
    lappend decks stage
}
foreach deck $decks {
    characterise::write_deck $deck $root $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)
}
characterise::run_decks $folder $decks

# PARAMETERS
set held [measure::read_log [file join $folder held.log]]
set fit [characterise::fit_segments [measure::labelled_records $held held 2]]
set thresholds [characterise::thresholds [measure::read_log [file join $folder thresholds.log]]]
set noise [measure::half_noise [measure::read_log [file join $folder noise.log]] $env(SIGNOFF_TEMP)]
characterise::write_parameters [file join $folder parameters.txt] $fit $thresholds \
    [dict get $noise a total] [dict get $noise b total]
characterise::write_parameters [file join $folder noiseless.txt] $fit $thresholds 0.0 0.0
puts [format "noise: half A %.1f uVrms, half B %.1f uVrms input-referred (an estimate from .noise)" \
    [expr {1e6 * [dict get $noise a total]}] [expr {1e6 * [dict get $noise b total]}]]

# MODEL AND CALIBRATION
characterise::run_model $root $folder parameters.txt conversions.dat 1
model_sndr::print [model_sndr::evaluate $folder]

# AGREEMENT
if {$agreement} {
    set stage [characterise::stage_points [measure::read_log [file join $folder stage.log]] $env(SIGNOFF_VDD)]
    characterise::write_points [file join $folder points.txt] $stage
    characterise::run_points $root $folder noiseless.txt points.txt model_points.dat
    set model [characterise::model_points [measure::read_file [file join $folder model_points.dat] "model point record"]]
    set worst [characterise::agreement $stage $model]
    measure::figure residue_err_mv [expr {1e3 * $worst}]
} else {
    puts "agreement: not run at $corner, the row is judged at tt"
}
