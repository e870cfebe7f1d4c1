# usage: tclsh plot_datasheet.tcl SPEC_FOLDER CORNER VIEW OUTPUT_FOLDER
# Draws the settling waveform, the amplify loop's gain and phase and the residue over the
# redundancy range from the run folders of one signoff run. VIEW says what was simulated.
if {[llength $argv] != 4} {
    error "usage: plot_datasheet.tcl SPEC_FOLDER CORNER VIEW OUTPUT_FOLDER"
}
lassign $argv spec corner view output
file mkdir $output

proc require {path} {
    if {![file readable $path] || [file size $path] == 0} {
        error "no data at $path: run the bench first"
    }
    return $path
}

proc gnuplot {commands} {
    set pipe [open "|gnuplot" w]
    puts $pipe [join $commands "\n"]
    close $pipe
}

# SETTLING
# wrdata writes time and value for every vector; the deck's first A step starts at conversion 2.
set wave [require [file join $spec settling $corner settling_wave.txt]]
set png [file join $output settling.png]
gnuplot [list \
    "set terminal pngcairo noenhanced size 640,400 font ',10'" \
    "set output '$png'" \
    "set title 'Settling at $corner, $view'" \
    "set grid" \
    "set key outside right top" \
    "set xlabel 'time (ns)'" \
    "set ylabel 'differential (mV)'" \
    "plot '$wave' using (\$1*1e9):(\$2*1e3) with lines lw 1 title 'input', '' using (\$3*1e9):(\$4*1e3) with lines lw 2 title 'residue A', '' using (\$5*1e9):(\$6*1e3) with lines lw 2 title 'residue B'"]
puts "wrote $png"

# AMPLIFY LOOP
set png [file join $output loop.png]
set files {}
foreach half {a b} {
    lappend files [require [file join $spec loop $corner loop_${half}_dm.dat]]
}
lassign $files file_a file_b
gnuplot [list \
    "set terminal pngcairo noenhanced size 640,480 font ',10'" \
    "set output '$png'" \
    "set multiplot layout 2,1 title 'Amplify loop gain at $corner, $view, injected tones'" \
    "set grid" \
    "set logscale x" \
    "set key outside right top" \
    "set ylabel 'gain (dB)'" \
    "plot '$file_a' using (\$1/1e6):2 with linespoints pt 7 title 'A', '$file_b' using (\$1/1e6):2 with linespoints pt 7 title 'B'" \
    "set xlabel 'frequency (MHz)'" \
    "set ylabel 'phase (deg)'" \
    "plot '$file_a' using (\$1/1e6):3 with linespoints pt 7 title 'A', '$file_b' using (\$1/1e6):3 with linespoints pt 7 title 'B'" \
    "unset multiplot"]
puts "wrote $png"

# REDUNDANCY RANGE
set table [require [file join $spec redundancy $corner redundancy.dat]]
set png [file join $output redundancy.png]
gnuplot [list \
    "set terminal pngcairo noenhanced size 640,480 font ',10'" \
    "set output '$png'" \
    "set multiplot layout 2,1 title 'Held codes over the redundancy range at $corner, $view'" \
    "set grid" \
    "set key outside right top" \
    "set ylabel 'residue (mV)'" \
    "plot '$table' using (\$3*1e3):(\$4*1e3) with linespoints pt 7 ps 0.5 title 'residue'" \
    "set xlabel 'differential input (mV)'" \
    "set ylabel 'from the line (mV)'" \
    "plot '$table' using (\$3*1e3):((\$4-\$5)*1e3) with linespoints pt 7 ps 0.5 title 'normal phases', '' using (\$3*1e3):((\$6-\$5)*1e3) with linespoints pt 6 ps 0.5 title 'double-length phases'" \
    "unset multiplot"]
puts "wrote $png"
