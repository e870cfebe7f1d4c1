source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval model_sndr {}

# Judges one model run folder: reads conversions.dat, writes convergence.dat and spectrum.dat
# beside it and returns the figures as a dict of name and value, in print order.
proc model_sndr::evaluate {folder} {
    set record [spectrum::parse_record [measure::read_file [file join $folder conversions.dat] "model run record"]]
    set outputs [spectrum::outputs_of $record]
    set table [spectrum::table_of $record]
    set calibrated [dict get $outputs calibrated]
    set uncalibrated [dict get $outputs uncalibrated]

    # SNDR OF EVERY WINDOW ON THE GRID
    set ends [spectrum::window_ends [llength $calibrated]]
    set cal_values {}
    set uncal_values {}
    set handle [open [file join $folder convergence.dat] w]
    puts $handle "# window_end sndr_cal_db sndr_uncal_db"
    foreach last $ends {
        set cal [spectrum::window_sndr_db $calibrated $last]
        set uncal [spectrum::window_sndr_db $uncalibrated $last]
        lappend cal_values $cal
        lappend uncal_values $uncal
        puts $handle [format "%d %.4f %.4f" $last $cal $uncal]
    }
    close $handle

    # SPECTRUM OF THE JUDGED WINDOW
    set last [lindex $ends end]
    set cal_levels [spectrum::bins_dbfs [spectrum::window_samples $calibrated $last]]
    set uncal_levels [spectrum::bins_dbfs [spectrum::window_samples $uncalibrated $last]]
    set handle [open [file join $folder spectrum.dat] w]
    puts $handle "# bin dbfs_cal dbfs_uncal, window of $spectrum::window conversions ending at $last"
    set bin 0
    foreach cal $cal_levels uncal $uncal_levels {
        puts $handle [format "%d %.3f %.3f" $bin $cal $uncal]
        incr bin
    }
    close $handle

    # TABLE AS THE RUN WENT
    set handle [open [file join $folder offsets.dat] w]
    puts $handle "# conversion offset_a0 .. offset_a7 offset_b0 .. offset_b8 (LSB) alpha"
    foreach snapshot [dict get $record snapshots] {
        puts $handle [join $snapshot " "]
    }
    close $handle

    # FIGURES
    set figures [dict create \
        sndr_cal_db [lindex $cal_values end] \
        sndr_uncal_db [lindex $uncal_values end] \
        converge_conversions [spectrum::settled_end $ends $cal_values]]
    foreach half {a b} {
        set i 0
        foreach value [dict get $table $half] {
            dict set figures offset_$half${i}_lsb $value
            incr i
        }
    }
    dict set figures alpha [dict get $table alpha]
    return $figures
}

proc model_sndr::print {figures} {
    dict for {name value} $figures {
        measure::figure $name $value
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh model_sndr.tcl RUN_FOLDER"
        exit 2
    }
    model_sndr::print [model_sndr::evaluate [lindex $argv 0]]
}
