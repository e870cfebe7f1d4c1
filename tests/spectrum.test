package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts spectrum.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc sine {count cycles amplitude phase {offset 1024.0}} {
    set samples {}
    set step [expr {2.0 * acos(-1) * $cycles / $count}]
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {$offset + $amplitude * sin($step * $n + $phase)}]
    }
    return $samples
}

proc quantise {samples} {
    set result {}
    foreach sample $samples {
        lappend result [expr {round($sample)}]
    }
    return $result
}

# Gaussian samples by Box-Muller on Tcl's own generator, seeded
proc gaussian {count sigma seed} {
    expr {srand($seed)}
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        lappend result [expr {$sigma * sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1) * rand())}]
    }
    return $result
}

proc case_text {name} {
    return [measure::read_file [file join $::cases $name] "run record"]
}

# A record of count conversions whose calibrated output is a quantised sine with 37 cycles in
# every window, spoilt by large errors on conversions 1 to last_dirty and on each of bursts.
proc synthetic_record {count window last_dirty {bursts {}}} {
    set clean [quantise [sine $count [expr {37.0 * $count / $window}] 1000.0 0.4]]
    set errors [gaussian $count 200.0 7]
    set lines {}
    for {set n 1} {$n <= $count} {incr n} {
        set out [lindex $clean [expr {$n - 1}]]
        if {$n <= $last_dirty || $n in $bursts} {
            set out [expr {round($out + [lindex $errors [expr {$n - 1}]])}]
        }
        lappend lines "conversion $n 3 4 200 100 $out.0"
    }
    return [join $lines "\n"]
}

# SINE FIT AND SNDR

test sndr-ideal-11-bit {an 11-bit quantised sine near full scale gives 68.0 dB} -body {
    set samples [quantise [sine 4096 1031 1023.0 0.7]]
    near [spectrum::samples_sndr_db $samples] 68.0 0.3
} -result 1

test sndr-known-tone {a tone 60 dB below the sine gives 60 dB} -body {
    set main [sine 4096 1031 1000.0 0.2 1024.0]
    set spur [sine 4096 517 1.0 1.3 0.0]
    set samples {}
    foreach a $main b $spur {
        lappend samples [expr {$a + $b}]
    }
    near [spectrum::samples_sndr_db $samples] 60.0 0.01
} -result 1

test sndr-known-noise {Gaussian noise of 3 LSB rms under a 1000 LSB sine gives 47.45 dB} -body {
    set samples {}
    foreach a [sine 4096 1031 1000.0 0.9] b [gaussian 4096 3.0 11] {
        lappend samples [expr {$a + $b}]
    }
    # the noise power of 4096 samples scatters by about 2%, 0.1 dB
    near [spectrum::samples_sndr_db $samples] [expr {10.0 * log10(1000.0 ** 2 / 2.0 / 9.0)}] 0.3
} -result 1

test fit-parameters {amplitude, offset and an incoherent frequency are found from the data} -body {
    set fit [spectrum::fit_sine [sine 3000 [expr {3000 * 0.0123456}] 700.0 1.0 500.0]]
    list [near [dict get $fit amplitude] 700.0 1e-6] [near [dict get $fit frequency] 0.0123456 1e-10] \
        [near [dict get $fit offset] 500.0 1e-6] [near [dict get $fit rms] 0.0 1e-6]
} -result {1 1 1 1}

test fit-high-frequency {a tone near Nyquist and a small one are fitted as well} -body {
    set fast [spectrum::fit_sine [sine 2000 [expr {2000 * 0.4321}] 350.0 -2.0 -40.0]]
    set small [spectrum::fit_sine [sine 1024 37.3 2.5 0.0 0.0]]
    list [near [dict get $fast amplitude] 350.0 1e-6] [near [dict get $fast frequency] 0.4321 1e-10] \
        [near [dict get $small amplitude] 2.5 1e-9] [near [dict get $small frequency] [expr {37.3 / 1024}] 1e-10]
} -result {1 1 1 1}

test fit-phase {the in-phase and quadrature parts are referred to sample 0} -body {
    # 700 sin(w n + 1) = 700 sin(1) cos(w n) + 700 cos(1) sin(w n)
    set fit [spectrum::fit_sine [sine 3000 37.04 700.0 1.0 0.0]]
    list [near [dict get $fit cosine] [expr {700.0 * sin(1.0)}] 1e-6] [near [dict get $fit sine] [expr {700.0 * cos(1.0)}] 1e-6]
} -result {1 1}

test fit-constant {a constant signal has no tone to fit} -body {
    spectrum::fit_sine [lrepeat 64 3.0]
} -returnCodes error -match glob -result {no tone*}

test fit-short {too few samples fail} -body {
    spectrum::fit_sine {1 2 3}
} -returnCodes error -match glob -result {*at least*}

test fit-garbled {a sample that is no number fails} -body {
    spectrum::fit_sine [lreplace [sine 64 5 10.0 0.0] 9 9 nan]
} -returnCodes error -match glob -result {*no number*}

test sndr-exact {a perfect sine has no residual and no finite SNDR} -body {
    spectrum::sndr_db [dict create amplitude 1.0 rms 0.0]
} -returnCodes error -match glob -result {*unbounded*}

# SPECTRUM

test fft-against-dft {the FFT matches a direct transform} -body {
    set samples {0.3 -1.2 2.5 0.0 4.1 -0.7 1.9 3.3}
    lassign [spectrum::fft $samples] re im
    set worst 0.0
    for {set k 0} {$k < 8} {incr k} {
        set dr 0.0
        set di 0.0
        for {set n 0} {$n < 8} {incr n} {
            set angle [expr {-2.0 * acos(-1) * $k * $n / 8}]
            set dr [expr {$dr + [lindex $samples $n] * cos($angle)}]
            set di [expr {$di + [lindex $samples $n] * sin($angle)}]
        }
        set worst [expr {max($worst, abs($dr - [lindex $re $k]), abs($di - [lindex $im $k]))}]
    }
    expr {$worst < 1e-12}
} -result 1

test spectrum-levels {a full-scale tone reads 0 dBFS and a tone 1000 times smaller -60 dBFS} -body {
    set samples {}
    foreach a [sine 4096 1031 1024.0 0.5] b [sine 4096 200 1.024 0.1 0.0] {
        lappend samples [expr {$a + $b}]
    }
    set levels [spectrum::bins_dbfs $samples]
    list [llength $levels] [near [lindex $levels 1031] 0.0 1e-9] [near [lindex $levels 200] -60.0 1e-6] \
        [expr {[lindex $levels 500] < -150}] [near [lindex $levels 0] 0.0 1e-9]
} -result {2049 1 1 1 1}

test spectrum-length {a window that is not a power of two is refused} -body {
    spectrum::bins_dbfs [sine 1000 31 100.0 0.0]
} -returnCodes error -match glob -result {*power-of-two*}

# RUN RECORD

test record-outputs {calibrated output from the record, uncalibrated from the codes} -body {
    # conversion 1: D_A = 768 + 300 - 127.5 = 940.5, D_B = 1024 + 100 - 255.5 = 868.5
    set outputs [spectrum::outputs [case_text record_short.dat] 4]
    list [dict get $outputs calibrated] [dict get $outputs uncalibrated]
} -result {{1000.0 -190.5 2240.0 1024.0} {904.5 -191.5 2239.5 1024.5}}

test record-table {the table is ordered by segment whatever the order of its lines} -body {
    set table [spectrum::table [case_text record_short.dat] 4]
    list [dict get $table a] [dict get $table b] [dict get $table alpha]
} -result {{0.0 1.5 -2.25 3.0 -0.5 4.75 -1.0 2.0} {0.0 -1.5 2.5 -3.0 0.25 1.0 -2.0 0.5 3.5} 1.0123}

test record-count {a record with fewer conversions than due fails} -body {
    spectrum::outputs [case_text record_short.dat]
} -returnCodes error -match glob -result {*holds 4 conversions, not 20000}

test record-missing {a missing record fails} -body {
    measure::read_file [file join $cases no_such_record.dat] "run record"
} -returnCodes error -match glob -result {no run record*}

test record-garbled {a conversion with a field that is no number fails} -body {
    spectrum::outputs [case_text record_garbled.dat] 4
} -returnCodes error -match glob -result {garbled conversion*}

test record-short-line {a conversion with a field missing fails} -body {
    spectrum::outputs [case_text record_short_line.dat] 4
} -returnCodes error -match glob -result {garbled conversion*}

test record-order {a conversion out of order fails} -body {
    spectrum::outputs [case_text record_out_of_order.dat] 4
} -returnCodes error -match glob -result {conversion 4 where conversion 3 was due*}

test record-unknown-line {a line of no known kind fails} -body {
    spectrum::outputs "conversion 1 3 4 300 100 1000.0\nconvresion 2 3 4 300 100 1000.0\n" 1
} -returnCodes error -match glob -result {garbled line*}

test record-code-range {a code past its half's range fails} -body {
    spectrum::outputs "conversion 1 8 4 300 100 1000.0\n" 1
} -returnCodes error -match glob -result {code out of range*}

test record-half-lsb {an output off the half-LSB grid fails} -body {
    spectrum::outputs "conversion 1 3 4 300 100 1000.25\n" 1
} -returnCodes error -match glob -result {*half-LSB*}

test record-snapshot {a snapshot keeps its conversion and the 18 table values in order} -body {
    set values {}
    for {set i 0} {$i < 18} {incr i} {
        lappend values [expr {$i * 0.5}]
    }
    set snapshot [lindex [spectrum::snapshots "conversion 1 3 4 300 100 1000.0\nsnapshot 1 [join $values { }]\n" 1] 0]
    list [lindex $snapshot 0] [lindex $snapshot 1] [lindex $snapshot 8] [lindex $snapshot 18]
} -result {1.0 0.0 3.5 8.5}

test record-snapshot-short {a snapshot with a value missing fails} -body {
    spectrum::snapshots "conversion 1 3 4 300 100 1000.0\nsnapshot 1 [join [lrepeat 17 0.0] { }]\n" 1
} -returnCodes error -match glob -result {garbled snapshot*}

test table-missing {a missing table entry fails} -body {
    spectrum::table [case_text record_missing_entry.dat] 4
} -returnCodes error -match glob -result {table entry b 5 is missing}

test table-duplicate {a table entry given twice fails} -body {
    spectrum::table [case_text record_duplicate_entry.dat] 4
} -returnCodes error -match glob -result {table entry a 3 appears twice}

test table-alpha {a table without alpha fails} -body {
    spectrum::table [join [lsearch -all -inline -not [split [case_text record_short.dat] "\n"] alpha*] "\n"] 4
} -returnCodes error -match glob -result {table entry alpha is missing}

test table-range {an offset past the segments of its half fails} -body {
    spectrum::table "[case_text record_short.dat]\noffset A 8 1.0\n" 4
} -returnCodes error -match glob -result {table entry a 8 is out of range}

# CONVERGENCE

test grid-default {windows of 4096 end every 256 conversions from 4096, and at 20000} -body {
    set ends [spectrum::window_ends 20000]
    list [llength $ends] [lrange $ends 0 1] [lrange $ends end-1 end]
} -result {64 {4096 4352} {19968 20000}}

test window-bounds {a window that would start before conversion 1 fails} -body {
    spectrum::window_samples [lrepeat 5000 0.0] 4095
} -returnCodes error -match glob -result {no window*}

test window-position {the window ending at a conversion holds that conversion last} -body {
    set outputs {}
    for {set n 1} {$n <= 10} {incr n} {lappend outputs $n}
    spectrum::window_samples $outputs 7 3
} -result {5 6 7}

test settled-rising {settling is the first end after which every SNDR stays within 1 dB of the last} -body {
    list [spectrum::settled_end {1 2 3 4 5} {40.0 50.0 59.5 60.5 60.0}] \
        [spectrum::settled_end {1 2 3 4 5} {80.0 70.0 60.9 59.5 60.0}]
} -result {3 3}

test settled-late-dip {a late excursion moves the settling point past it} -body {
    list [spectrum::settled_end {1 2 3 4 5} {59.8 60.0 58.0 60.0 60.0}] \
        [spectrum::settled_end {1 2 3 4 5} {59.8 60.0 62.0 60.0 60.0}]
} -result {4 4}

test converge-step {errors up to conversion 2048 settle at the first window clear of them} -body {
    # windows of 1024 every 256: the window ending at 3072 is the first to start after 2048
    set outputs [dict get [spectrum::outputs [synthetic_record 5120 1024 2048] 5120] calibrated]
    spectrum::converge_conversions $outputs 1024 256
} -result 3072

test converge-burst {one bad conversion late in the run holds settling back past it} -body {
    set outputs [dict get [spectrum::outputs [synthetic_record 6144 1024 0 4000] 6144] calibrated]
    spectrum::converge_conversions $outputs 1024 256
} -result 5120

cleanupTests
