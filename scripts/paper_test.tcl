# usage: tclsh paper_test.tcl OUTPUT_FOLDER
# The reference paper's test on the real-number model: every unit capacitor of both halves
# programmed off nominal with Gaussian errors, one case each for sigma 0.5%, 1% and 5%.
source [file join [file dirname [file normalize [info script]]] model_sndr.tcl]

namespace eval paper {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable unit 100e-15
    variable reference 0.6
    # sigma in percent and the seed of its unit errors
    variable cases {0.5 1 1.0 2 5.0 3}
    variable model_seed 1
}

# UNIT ERRORS

# Gaussian numbers by Box-Muller on Tcl's own generator, whose sequence for a seed is fixed by
# Tcl itself, so a case draws the same capacitors on any machine.
proc paper::gaussian {count} {
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        lappend result [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1) * rand())}]
    }
    return $result
}

# Relative error of each capacitor, the mean of its P and N sides, each side drawn with sigma.
# Returns a dict: a_units (7), a_halves (the VREFP half, then the VREFN half), a_feedback (2),
# b_units (8), b_feedback (2).
proc paper::unit_errors {sigma seed} {
    expr {srand($seed)}
    set errors [dict create]
    foreach {name count} {a_units 7 a_halves 2 a_feedback 2 b_units 8 b_feedback 2} {
        set values {}
        foreach p [gaussian $count] n [gaussian $count] {
            lappend values [expr {$sigma * ($p + $n) / 2.0}]
        }
        dict set errors $name $values
    }
    return $errors
}

# GAIN AND OFFSET PER CODE

# G and O of every code of a half from its capacitors:
#   Vres = (Cs Vin - 0.6 sum C_u d_u) / Cf,  G = Cs / Cf,  O = G Vdac(k) - 0.6 sum C_u d_u / Cf
# with d_u = +1 for a unit whose comparator decided high (k >= u) and -1 otherwise; A's two
# halves always go one to VREFP and one to VREFN. Returns a list of {k G O}.
proc paper::half_terms {half errors} {
    variable unit
    variable reference
    set name [string tolower $half]
    set units {}
    foreach deviation [dict get $errors ${name}_units] {
        lappend units [expr {$unit * (1.0 + $deviation)}]
    }
    set fixed 0.0
    set sampling [tcl::mathop::+ {*}$units]
    if {$half eq "A"} {
        lassign [dict get $errors a_halves] high low
        set fixed [expr {0.5 * $unit * ((1.0 + $high) - (1.0 + $low))}]
        set sampling [expr {$sampling + 0.5 * $unit * (2.0 + $high + $low)}]
    }
    set feedback 0.0
    foreach deviation [dict get $errors ${name}_feedback] {
        set feedback [expr {$feedback + $unit * (1.0 + $deviation)}]
    }
    set gain [expr {$sampling / $feedback}]
    set terms {}
    for {set k 0} {$k <= [llength $units]} {incr k} {
        set charge $fixed
        set u 1
        foreach capacitance $units {
            set charge [expr {$charge + ($k >= $u ? $capacitance : -$capacitance)}]
            incr u
        }
        set offset [expr {$gain * [measure::dac_level $half $k] - $reference * $charge / $feedback}]
        lappend terms [list $k $gain $offset]
    }
    return $terms
}

# The model's parameter file: nominal thresholds and no noise, so that the figures show the
# capacitor errors alone.
proc paper::parameter_text {sigma_percent seed} {
    set errors [unit_errors [expr {$sigma_percent / 100.0}] $seed]
    set lines [list "# unit capacitors off nominal, sigma $sigma_percent% a side, seed $seed" "# thresholds nominal, noise zero"]
    for {set j -7} {$j <= 7} {incr j} {
        lappend lines [format "threshold %d %.6f" $j [expr {$j * $measure::segment}]]
    }
    foreach half {A B} {
        set terms [half_terms $half $errors]
        foreach term $terms {
            lappend lines [format "gain %s %d %.9f" $half [lindex $term 0] [lindex $term 1]]
        }
        foreach term $terms {
            lappend lines [format "offset %s %d %.9f" $half [lindex $term 0] [lindex $term 2]]
        }
    }
    lappend lines "noise A 0" "noise B 0"
    return "[join $lines \n]\n"
}

# MODEL RUNS

proc paper::compile {folder} {
    variable root
    set image [file join $folder model.vvp]
    set sources {}
    foreach path {model/stage_model.sv model/model_top.sv rtl/calibration.sv} {
        set full [file join $root $path]
        if {![file readable $full]} {
            error "no $path: the model and the calibration logic are needed"
        }
        lappend sources $full
    }
    exec iverilog -g2012 -o $image {*}$sources 2>@1
    return $image
}

proc paper::run_case {image folder sigma_percent seed} {
    variable model_seed
    file mkdir $folder
    set params [file join $folder params.txt]
    set out [file join $folder conversions.dat]
    file delete -force $out
    set handle [open $params w]
    puts -nonewline $handle [parameter_text $sigma_percent $seed]
    close $handle
    set started [clock milliseconds]
    if {[catch {exec vvp -n $image +params=$params +out=$out +seed=$model_seed > [file join $folder vvp.log] 2>@1} message]} {
        error "the model run of sigma $sigma_percent% failed: $message (see [file join $folder vvp.log])"
    }
    set simulated [clock milliseconds]
    set figures [model_sndr::evaluate $folder]
    dict set figures simulation_s [expr {($simulated - $started) / 1000.0}]
    dict set figures judging_s [expr {([clock milliseconds] - $simulated) / 1000.0}]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh paper_test.tcl OUTPUT_FOLDER"
        exit 2
    }
    set folder [file normalize [lindex $argv 0]]
    file mkdir $folder
    set image [paper::compile $folder]

    puts "Programmed unit capacitor errors on the model, thresholds nominal and noise zero, so the figures show the capacitor errors alone."
    puts "Each side of each capacitor is drawn with the sigma below and a unit's error is the mean of its two sides."
    puts "Reference paper: 46.9 dB before and 60.1 dB after calibration, in about 10^4 conversions."
    set rows {}
    foreach {sigma seed} $paper::cases {
        set figures [paper::run_case $image [file join $folder sigma_$sigma] $sigma $seed]
        puts [format "sigma %4.1f%%  seed %d  SNDR before %5.1f dB  after %5.1f dB  converged after %5d conversions  (model %.0f s, judging %.0f s)" \
            $sigma $seed [dict get $figures sndr_uncal_db] [dict get $figures sndr_cal_db] [dict get $figures converge_conversions] \
            [dict get $figures simulation_s] [dict get $figures judging_s]]
        lappend rows [format "%.1f %d %.2f %.2f %d" $sigma $seed [dict get $figures sndr_uncal_db] [dict get $figures sndr_cal_db] \
            [dict get $figures converge_conversions]]
    }
    set handle [open [file join $folder paper.dat] w]
    puts $handle "# sigma_pct seed sndr_uncal_db sndr_cal_db converge_conversions"
    puts $handle [join $rows \n]
    close $handle
    puts "wrote [file join $folder paper.dat]"
}
