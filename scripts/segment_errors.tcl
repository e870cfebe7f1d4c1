# usage: tclsh segment_errors.tcl RUN_FOLDER ...
# Mean reconstruction error of each segment of each half over the staircase tables of the run
# folders, in mV, as a table with one row a segment.
source [file join [file dirname [info script]] measure.tcl]

if {![llength $argv]} {
    error "usage: segment_errors.tcl RUN_FOLDER ..."
}
set rows {}
foreach folder $argv {
    set path [file join $folder staircase.dat]
    foreach line [split [measure::read_log $path] "\n"] {
        if {[string match "#*" $line] || [string trim $line] eq ""} {continue}
        set values [measure::numbers [regexp -all -inline {\S+} $line] staircase $line]
        if {[llength $values] != 8} {
            error "garbled staircase row in $path: $line"
        }
        lassign $values step vin ones_a residue_a ones_b residue_b error_a error_b
        lappend rows [list $ones_a $error_a $ones_b $error_b]
    }
}
set means [measure::segment_means $rows]
puts "| Segment (ones) | A, mV | B, mV |"
puts "|---|---|---|"
for {set ones 0} {$ones <= 8} {incr ones} {
    set cells {}
    foreach half {A B} {
        lappend cells [expr {[dict exists $means [list $half $ones]] ? [format %.2f [expr {1e3 * [dict get $means [list $half $ones]]}]] : "-"}]
    }
    puts "| $ones | [join $cells { | }] |"
}
