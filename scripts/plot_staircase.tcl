# usage: tclsh plot_staircase.tcl CORNER VIEW OUTPUT.png RUN_FOLDER ...
# Joins the staircase tables of the parts' run folders and plots both halves' codes and residues.
# VIEW says what was simulated, for the title.
lassign $argv corner view output
set folders [lrange $argv 3 end]
if {![llength $folders]} {
    error "usage: plot_staircase.tcl CORNER VIEW OUTPUT.png RUN_FOLDER ..."
}

set rows {}
foreach folder $folders {
    set path [file join $folder staircase.dat]
    if {![file readable $path]} {
        error "no staircase table at $path: run the staircase bench first"
    }
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {[string match "#*" $line] || [string trim $line] eq ""} {continue}
        lappend rows [lrange $line 1 5]
    }
    close $handle
}
set rows [lsort -real -index 0 $rows]

# One table a half, with a blank line wherever the code changes, so that a residue's drop at a
# segment edge is not drawn as a line.
set stem [file rootname $output]
foreach half {a b} code_field {1 3} residue_field {2 4} {
    set handle [open $stem.$half.dat w]
    set previous {}
    foreach row $rows {
        set code [lindex $row $code_field]
        if {$previous ne "" && $code != $previous} {
            puts $handle ""
        }
        puts $handle [format "%.6f %d %.6f" [lindex $row 0] $code [lindex $row $residue_field]]
        set previous $code
    }
    close $handle
}

set commands [join [list \
    "set terminal pngcairo noenhanced size 760,600 font ',10'" \
    "set output '$output'" \
    "set multiplot layout 2,1 title 'Staircase at $corner, $view'" \
    "set grid" \
    "set key outside right top" \
    "set ylabel 'code (ones)'" \
    "plot '$stem.a.dat' using (\$1*1e3):2 with steps lw 2 title 'A', '$stem.b.dat' using (\$1*1e3):2 with steps lw 2 title 'B'" \
    "set xlabel 'differential input (mV)'" \
    "set ylabel 'residue (mV)'" \
    "plot '$stem.a.dat' using (\$1*1e3):(\$3*1e3) with linespoints pt 7 ps 0.5 title 'A', '$stem.b.dat' using (\$1*1e3):(\$3*1e3) with linespoints pt 7 ps 0.5 title 'B'" \
    "unset multiplot"] "\n"]
set pipe [open "|gnuplot" w]
puts $pipe $commands
close $pipe
puts "wrote $output"
