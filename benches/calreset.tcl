set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build calreset]
}
file mkdir $folder

proc stop {message} {
    puts stderr "calreset: $message"
    exit 1
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# SOURCES
set sources {}
foreach path {benches/calreset.sv rtl/calibration.sv} {
    set full [file join $root $path]
    if {![file exists $full]} {
        stop "missing $path"
    }
    lappend sources $full
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool is not on PATH"
    }
}

# BUILD AND RUN
set image [file join $folder calreset.vvp]
set log [file join $folder calreset.log]
file delete -force $image
if {[catch {exec iverilog -g2012 -o $image {*}$sources >& $log}]} {
    puts stderr [read_text $log]
    stop "iverilog failed"
}
if {[catch {exec vvp -n $image >& $log}]} {
    puts stderr [read_text $log]
    stop "the reset test did not finish"
}

set text [read_text $log]
set found [regexp -all -line -inline {^unknown_bits = [0-9]+$} $text]
if {[llength $found] != 1} {
    puts stderr $text
    stop "the reset test printed [llength $found] counts of unknown bits, not one"
}
puts [lindex $found 0]
