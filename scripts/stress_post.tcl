source [file join [file dirname [info script]] measure.tcl]

set folder $env(SIGNOFF_DIR)
set netlist [measure::read_log [file join $folder run.sp]]
set cells [measure::read_log [file join $folder cells.spice]]
set devices [measure::flat_mosfets "$cells\n$netlist" {XMDACA}]
set waves [measure::read_raw [file join $folder stress.raw]]

# Limit: the supply plus 0.1 V, never above 1.95 V
set limit [expr {min($env(SIGNOFF_VDD) + 0.1, 1.95)}]
lassign [measure::device_stress $devices $waves] worst device pair when forward junction
puts [format "%d devices, worst %.3f V (%s, %s, at %.2f ns) against %.2f V" [llength $devices] $worst $device $pair [expr {1e9 * $when}] $limit]
puts "gate to bulk excepted while the channel is inverted, source and drain to bulk judged by forward bias"
puts [format "worst junction forward bias %.3f V (%s at %.2f ns)" $forward [lindex $junction 0] [expr {1e9 * [lindex $junction 1]}]]
measure::figure stress_ratio [expr {$worst / $limit}]
measure::figure forward_mv [expr {1e3 * max(0.0, $forward)}]
