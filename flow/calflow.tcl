set flow [file dirname [file normalize [info script]]]
set root [file dirname $flow]
source [file join $flow figures.tcl]

proc fail {message} {
    puts stderr "calflow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} { fail "missing $path" }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Runs a tool with its output in a log, and stops on a non-zero exit.
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exit [lindex $code 2]" : $message}]
        set tail [lrange [split [string trimright [read_text $log]] "\n"] end-19 end]
        fail "[file tail [lindex $args 0]] failed ($status), log $log:\n[join $tail "\n"]"
    }
    return [read_text $log]
}

# TOOLS AND INPUTS
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} { fail "missing tool: $tool" }
}
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
if {![file isfile [file join $flow_home Makefile]]} { fail "no flow Makefile under $flow_home" }
if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set libs [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners [dict create \
    slow [file join $libs sky130_fd_sc_hd__ss_100C_1v60.lib] \
    fast [file join $libs sky130_fd_sc_hd__ff_n40C_1v95.lib]]
foreach path [list {*}[dict values $corners] [file join $root rtl calibration.sv]] {
    if {![file isfile $path]} { fail "missing $path" }
}

# WORK FOLDER
set work [expr {[info exists env(SIGNOFF_DIR)] ? [file join $env(SIGNOFF_DIR) flow] : [file join $root build calflow]}]
set work [file normalize $work]
file delete -force $work
file mkdir $work

# FLOW
# A -j given to an outer make would reach the flow through these and run its steps side by side.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} { unset -nocomplain env($name) }
set start [clock milliseconds]
run [file join $work make.log] make -C $flow_home \
    DESIGN_CONFIG=[file join $flow config.mk] WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=2 finish
set minutes [expr {([clock milliseconds] - $start) / 60000.0}]

set results [file join $work results sky130hd calibration base]
set reports [file join $work reports sky130hd calibration base]
set logs [file join $work logs sky130hd calibration base]
set odb [file join $results 6_final.odb]
foreach path [list $odb [file join $results 6_final.spef] [file join $results 6_final.gds] [file join $logs 6_report.log]] {
    if {![file isfile $path]} { fail "the flow left no $path" }
}

# TIMING AT EACH CORNER
set env(CALFLOW_ODB) $odb
set env(CALFLOW_SPEF) [file join $results 6_final.spef]
set env(CALFLOW_SDC) [file join $flow constraint.sdc]
set slacks {}
dict for {corner lib} $corners {
    set env(CALFLOW_LIB) $lib
    set text [run [file join $work timing_$corner.log] openroad -exit -no_init -threads 2 [file join $flow corner_timing.tcl]]
    foreach name {setup_slack_ns hold_slack_ns} {
        if {[catch {calflow::figure $text $name} value]} { fail "$corner corner: $value" }
        dict set slacks $name $corner $value
    }
}

# ROUTING AND ANTENNAS
set text [run [file join $work layout.log] openroad -exit -no_init -threads 2 [file join $flow layout_figures.tcl]]
foreach name {cells core_area_um2 antenna_violations} {
    if {[catch {calflow::figure $text $name} value]} { fail $value }
    set layout($name) $value
}
if {[catch {calflow::drc_violations [read_text [file join $reports 5_route_drc.rpt]] [read_text [file join $logs 5_2_route.log]]} drc]} {
    fail $drc
}

# FIGURES
foreach name {setup_slack_ns hold_slack_ns} {
    puts "$name = [calflow::worst [dict values [dict get $slacks $name]]]"
}
puts "violations = [expr {$drc + $layout(antenna_violations)}]"
dict for {name values} $slacks {
    dict for {corner value} $values {
        puts "[string map [list _ns _${corner}_ns] $name] = $value"
    }
}
puts "drc_violations = $drc"
puts "antenna_violations = $layout(antenna_violations)"
puts "cells = $layout(cells)"
puts "core_area_um2 = $layout(core_area_um2)"
puts "run_minutes = [format %.1f $minutes]"
