# usage: tclsh plot_staircase.tcl RUN_FOLDER OUTPUT.png
lassign $argv folder output
set data [file join $folder staircase.dat]
if {![file readable $data]} {
    error "no staircase table at $data: run the staircase bench first"
}

set commands [join [list \
    "set terminal pngcairo size 760,560 font ',10'" \
    "set output '$output'" \
    "set multiplot layout 2,1" \
    "set grid" \
    "set key top left" \
    "set ylabel 'code (ones)'" \
    "plot '$data' using (\$2*1e3):3 with steps lw 2 title 'A', '' using (\$2*1e3):5 with steps lw 2 title 'B'" \
    "set xlabel 'differential input (mV)'" \
    "set ylabel 'residue (mV)'" \
    "plot '$data' using (\$2*1e3):(\$4*1e3) with linespoints pt 7 ps 0.5 title 'A', '' using (\$2*1e3):(\$6*1e3) with linespoints pt 7 ps 0.5 title 'B'" \
    "unset multiplot"] "\n"]
set pipe [open "|gnuplot" w]
puts $pipe $commands
close $pipe
puts "wrote $output"
