source [file join [file dirname [info script]] measure.tcl]

# The halves that the deck measures are named on the command line.
if {![llength $argv] || [llength [lsearch -all -not -inline -regexp $argv {^[ab]$}]]} {
    error "usage: loop_post.tcl HALF ..., each half a or b"
}

# Tones are whole multiples of the 2.5 MHz window rate.
set text [measure::read_log [file join $env(SIGNOFF_DIR) run.log]]
set voltage [measure::labelled_records $text voltage 3]
set current [measure::labelled_records $text current 3]

foreach record $voltage {
    lassign $record labels numbers
    if {[llength $numbers] != 6} {error "voltage record needs 6 numbers: $labels $numbers"}
    set series($labels) $numbers
}
foreach record $current {
    lassign $record labels numbers
    if {[llength $numbers] != 4} {error "current record needs 4 numbers: $labels $numbers"}
    set shunt($labels) $numbers
}

proc loop_margin {half mode} {
    global series shunt env
    set frequencies {}
    set gains {}
    foreach tone {2 3 4 6 8 12 16 24 32 48 64 96 128} {
        set key [list $half $mode $tone]
        if {![info exists series($key)] || ![info exists shunt($key)]} {
            error "no injection record for $key"
        }
        lassign $series($key) vy_re vy_im ix_re ix_im vs_re vs_im
        lassign $shunt($key) vx_re vx_im is_re is_im
        set vy [measure::cdiv [list $vy_re $vy_im] [list $vs_re $vs_im]]
        set ix [measure::cdiv [list $ix_re $ix_im] [list $vs_re $vs_im]]
        set vx [measure::cdiv [list $vx_re $vx_im] [list $is_re $is_im]]
        lappend frequencies [expr {$tone * 2.5e6}]
        lappend gains [measure::injected_loop_gain $vy $ix $vx]
    }
    set table [open [file join $env(SIGNOFF_DIR) loop_${half}_${mode}.dat] w]
    puts $table "# frequency_hz gain_db phase_deg"
    foreach frequency $frequencies gain $gains {
        puts $table [format "%.6g %.4f %.3f" $frequency [expr {20.0 * log10([measure::cabs $gain])}] [measure::cangle $gain]]
    }
    close $table
    return [measure::phase_margin $frequencies $gains]
}

set margins {}
set common {}
foreach half $argv {
    lassign [loop_margin $half dm] margin crossing
    lappend margins $margin
    puts [format "half %s: amplify loop %.1f deg at %.1f MHz" [string toupper $half] $margin [expr {$crossing / 1e6}]]
    lassign [loop_margin $half cm] margin crossing
    lappend common $margin
    puts [format "half %s: common-mode loop %.1f deg at %.1f MHz" [string toupper $half] $margin [expr {$crossing / 1e6}]]
}
measure::figure pm_deg [tcl::mathfunc::min {*}$margins]
measure::figure cmfb_pm_deg [tcl::mathfunc::min {*}$common]
