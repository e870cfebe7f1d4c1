set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build calbench]
}
file mkdir $folder

proc stop {message} {
    puts stderr "calbench: $message"
    exit 1
}

proc show_tail {path} {
    if {[file exists $path]} {
        set handle [open $path]
        set lines [split [string trimright [read $handle]] "\n"]
        close $handle
        puts stderr [join [lrange $lines end-19 end] "\n"]
    }
}

# SOURCES
set sources {}
foreach path {benches/calbench.sv model/stage_model.sv rtl/calibration.sv} {
    set full [file join $root $path]
    if {![file exists $full]} {
        stop "missing $path"
    }
    lappend sources $full
}
foreach tool {verilator make} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool is not on PATH"
    }
}

# BUILD
set build_log [file join $folder verilate.log]
file delete -force [file join $folder obj]
if {[catch {exec verilator --binary -j 2 --top-module calbench --Mdir [file join $folder obj] \
        {*}$sources >& $build_log}]} {
    show_tail $build_log
    stop "verilator failed, see $build_log"
}

# RUN
set run_log [file join $folder calbench.log]
set binary [file join $folder obj Vcalbench]
set here [pwd]
cd $folder
set status [catch {exec $binary +params=calbench.params +seed=1 >& $run_log}]
cd $here
set handle [open $run_log]
set text [read $handle]
close $handle
if {$status} {
    show_tail $run_log
    stop "the bench did not finish, see $run_log"
}

set figures 0
foreach line [split $text "\n"] {
    if {[string match "- *" $line] || [string trim $line] eq ""} {
        continue
    }
    puts $line
    if {[regexp {^failures = [0-9]+$} $line]} {
        incr figures
    }
}
if {$figures != 1} {
    stop "the bench printed $figures failure counts, not one"
}
