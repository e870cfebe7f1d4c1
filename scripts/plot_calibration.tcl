# usage: tclsh plot_calibration.tcl CORNER RUN_FOLDER PNG_FOLDER
# Plots a model run judged by model_sndr.tcl: the calibration's convergence and the spectrum of
# the judged window before and after calibration.
source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh plot_calibration.tcl CORNER RUN_FOLDER PNG_FOLDER"
    exit 2
}
lassign $argv corner folder destination

# TABLES FROM model_sndr.tcl
proc read_table {path columns} {
    set rows {}
    foreach line [split [measure::read_file $path "table from model_sndr.tcl"] "\n"] {
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        set row [measure::numbers [regexp -all -inline {\S+} $line] [file tail $path] $line]
        if {[llength $row] != $columns} {
            error "garbled line in $path: $line"
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path holds no rows"
    }
    return $rows
}

set convergence_path [file join $folder convergence.dat]
set spectrum_path [file join $folder spectrum.dat]
set convergence [read_table $convergence_path 3]
set levels [read_table $spectrum_path 3]
if {[llength $levels] != $spectrum::window / 2 + 1} {
    error "$spectrum_path holds [llength $levels] bins, not [expr {$spectrum::window / 2 + 1}]"
}
set settled [expr {int([spectrum::settled_end [measure::column $convergence 0] [measure::column $convergence 1]])}]
set final [lindex $convergence end]
set last [expr {int([lindex $final 0])}]

file mkdir $destination
set convergence_png [file join $destination calibration_convergence_$corner.png]
set spectrum_png [file join $destination calibration_spectrum_$corner.png]

set offsets_path [file join $folder offsets.dat]
read_table $offsets_path 19
set offset_curves {}
for {set column 2} {$column <= 18} {incr column} {
    set half [expr {$column <= 9 ? "A" : "B"}]
    set segment [expr {$column <= 9 ? $column - 2 : $column - 10}]
    set style [expr {$column <= 9 ? "lc rgb '#1f618d'" : "lc rgb '#c0392b' dashtype 2"}]
    set title [expr {$column == 2 ? "'A, segments 0 to 7'" : $column == 10 ? "'B, segments 0 to 8'" : "''"}]
    if {$title eq "''"} {
        set title "notitle"
    } else {
        set title "title $title"
    }
    lappend offset_curves "'$offsets_path' using 1:$column with lines lw 1 $style $title"
}

# CONVERGENCE
# SNDR of each window above, every segment offset of the table below.
set commands [join [list \
    "set terminal pngcairo noenhanced size 640,560 font ',9'" \
    "set output '$convergence_png'" \
    "set multiplot layout 2,1 title 'Calibration convergence at $corner, real-number model'" \
    "set grid" \
    "set key top left" \
    "set xlabel 'conversions since reset (end of the $spectrum::window-conversion window)'" \
    "set ylabel 'SNDR (dB)'" \
    "set arrow from $settled, graph 0 to $settled, graph 1 nohead dashtype 2 lc rgb 'black'" \
    "plot '$convergence_path' using 1:2 with linespoints pt 7 ps 0.5 lw 2 title sprintf('calibrated, %.1f dB', [lindex $final 1]), \
          '' using 1:3 with linespoints pt 7 ps 0.5 lw 2 title sprintf('uncalibrated, %.1f dB', [lindex $final 2]), \
          NaN with lines dashtype 2 lc rgb 'black' title 'within 1 dB from $settled'" \
    "unset arrow" \
    "set xlabel 'conversions since reset'" \
    "set ylabel 'segment offset (LSB)'" \
    "set key top left" \
    "plot [join $offset_curves {, }]" \
    "unset multiplot"] "\n"]
set pipe [open "|gnuplot" w]
puts $pipe $commands
close $pipe

# SPECTRUM BEFORE AND AFTER
set commands [join [list \
    "set terminal pngcairo noenhanced size 640,400 font ',9'" \
    "set output '$spectrum_png'" \
    "set multiplot layout 2,1 title 'Output spectrum at $corner, real-number model, conversions [expr {$last - $spectrum::window + 1}] to $last'" \
    "set grid" \
    "set xrange \[0:0.5\]" \
    "set yrange \[-140:5\]" \
    "set ylabel 'dBFS'" \
    "set key top right" \
    "plot '$spectrum_path' using (\$1/$spectrum::window.0):3 with lines lw 1 lc rgb '#c0392b' title sprintf('before calibration, SNDR %.1f dB', [lindex $final 2])" \
    "set xlabel 'frequency (fraction of the conversion rate)'" \
    "plot '$spectrum_path' using (\$1/$spectrum::window.0):2 with lines lw 1 lc rgb '#1f618d' title sprintf('after calibration, SNDR %.1f dB', [lindex $final 1])" \
    "unset multiplot"] "\n"]
set pipe [open "|gnuplot" w]
puts $pipe $commands
close $pipe

foreach path [list $convergence_png $spectrum_png] {
    if {![file exists $path] || [file size $path] == 0} {
        error "gnuplot wrote no $path"
    }
    puts "wrote $path"
}
