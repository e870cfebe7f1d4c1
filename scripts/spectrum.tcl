source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval spectrum {
    variable conversions 20000
    variable window 4096
    variable grid_step 256
    variable full_scale_lsb 1024.0
    variable settle_db 1.0
}

# FFT

# Radix-2 FFT, zero-padded to a power of two; returns {re im}
proc spectrum::fft {samples} {
    variable reversal
    variable twiddles
    set count [llength $samples]
    if {$count < 2} {
        error "an FFT needs at least 2 samples"
    }
    set size 1
    while {$size < $count} {
        set size [expr {$size * 2}]
    }
    if {![info exists reversal($size)]} {
        fft_tables $size
    }
    set re [lrepeat $size 0.0]
    set im [lrepeat $size 0.0]
    foreach sample $samples target [lrange $reversal($size) 0 [expr {$count - 1}]] {
        lset re $target [expr {double($sample)}]
    }

    # butterflies
    set stride [expr {$size / 2}]
    for {set span 1} {$span < $size} {set span [expr {$span * 2}]} {
        set jump [expr {2 * $span}]
        for {set j 0} {$j < $span} {incr j} {
            lassign [lindex $twiddles($size) [expr {$j * $stride}]] wr wi
            for {set top $j} {$top < $size} {incr top $jump} {
                set bottom [expr {$top + $span}]
                set br [lindex $re $bottom]
                set bi [lindex $im $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $top]
                set ai [lindex $im $top]
                lset re $top [expr {$ar + $tr}]
                lset im $top [expr {$ai + $ti}]
                lset re $bottom [expr {$ar - $tr}]
                lset im $bottom [expr {$ai - $ti}]
            }
        }
        set stride [expr {$stride / 2}]
    }
    return [list $re $im]
}

# Bit reversal and twiddles, kept per size
proc spectrum::fft_tables {size} {
    variable reversal
    variable twiddles
    set bits 0
    while {(1 << $bits) < $size} {
        incr bits
    }
    set order {}
    for {set n 0} {$n < $size} {incr n} {
        set reversed 0
        set value $n
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | ($value & 1)}]
            set value [expr {$value >> 1}]
        }
        lappend order $reversed
    }
    set factors {}
    set step [expr {-2.0 * acos(-1) / $size}]
    for {set k 0} {$k < $size / 2} {incr k} {
        lappend factors [list [expr {cos($step * $k)}] [expr {sin($step * $k)}]]
    }
    set reversal($size) $order
    set twiddles($size) $factors
}

# Level of every bin from DC to Nyquist in dB against a full-scale sine. The window is
# taken as it is, with no taper: 1031 cycles in 4096 conversions is coherent, so the tone
# sits in one bin and a taper would only spread it.
proc spectrum::bins_dbfs {samples} {
    variable full_scale_lsb
    set count [llength $samples]
    if {$count & ($count - 1)} {
        error "a spectrum needs a power-of-two window, not $count samples"
    }
    lassign [fft $samples] re im
    set levels {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        set scale [expr {($k == 0 || $k == $count / 2) ? 1.0 : 2.0}]
        set amplitude [expr {$scale * hypot([lindex $re $k], [lindex $im $k]) / $count}]
        lappend levels [expr {20.0 * log10(max($amplitude, 1e-12) / $full_scale_lsb)}]
    }
    return $levels
}

# SINE FIT

# Start frequency for the fit: the largest bin of the FFT, moved by a parabola through it and
# its neighbours, so that Gauss-Newton begins well inside the main lobe.
proc spectrum::start_frequency {samples} {
    set count [llength $samples]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set centred {}
    foreach sample $samples {
        lappend centred [expr {$sample - $mean}]
    }
    lassign [fft $centred] re im
    set size [llength $re]
    set magnitudes {}
    foreach r $re i $im {
        lappend magnitudes [expr {hypot($r, $i)}]
    }
    set peak 1
    for {set k 2} {$k < $size / 2} {incr k} {
        if {[lindex $magnitudes $k] > [lindex $magnitudes $peak]} {
            set peak $k
        }
    }
    if {[lindex $magnitudes $peak] <= 0} {
        error "no tone in the samples: they are constant"
    }
    set below [lindex $magnitudes [expr {$peak - 1}]]
    set centre [lindex $magnitudes $peak]
    set above [lindex $magnitudes [expr {$peak + 1}]]
    set curvature [expr {$below - 2.0 * $centre + $above}]
    set shift [expr {$curvature < 0 ? 0.5 * ($below - $above) / $curvature : 0.0}]
    return [expr {($peak + max(-0.5, min(0.5, $shift))) / double($size)}]
}

# Gaussian elimination, partial pivoting
proc spectrum::solve {matrix rhs} {
    set size [llength $rhs]
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-300} {
            error "the sine fit is singular"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $rhs $k]
            lset rhs $k [lindex $rhs $pivot]
            lset rhs $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
            lset rhs $i [expr {[lindex $rhs $i] - $factor * [lindex $rhs $k]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $rhs $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $solution
}

# One Gauss-Newton step about w, time centred on the window
proc spectrum::fit_step {samples omega previous_a previous_b} {
    set centre [expr {([llength $samples] - 1) / 2.0}]
    set columns [expr {$previous_a == 0 && $previous_b == 0 ? 3 : 4}]
    set s00 0.0; set s01 0.0; set s02 0.0; set s03 0.0
    set s11 0.0; set s12 0.0; set s13 0.0
    set s23 0.0; set s33 0.0
    set r0 0.0; set r1 0.0; set r2 0.0; set r3 0.0
    set n 0
    foreach y $samples {
        set t [expr {$n - $centre}]
        set c [expr {cos($omega * $t)}]
        set s [expr {sin($omega * $t)}]
        set d [expr {$t * ($previous_b * $c - $previous_a * $s)}]
        set s00 [expr {$s00 + $c * $c}]
        set s01 [expr {$s01 + $c * $s}]
        set s02 [expr {$s02 + $c}]
        set s03 [expr {$s03 + $c * $d}]
        set s11 [expr {$s11 + $s * $s}]
        set s12 [expr {$s12 + $s}]
        set s13 [expr {$s13 + $s * $d}]
        set s23 [expr {$s23 + $d}]
        set s33 [expr {$s33 + $d * $d}]
        set r0 [expr {$r0 + $c * $y}]
        set r1 [expr {$r1 + $s * $y}]
        set r2 [expr {$r2 + $y}]
        set r3 [expr {$r3 + $d * $y}]
        incr n
    }
    set s22 [expr {double($n)}]
    if {$columns == 3} {
        return [solve [list [list $s00 $s01 $s02] [list $s01 $s11 $s12] [list $s02 $s12 $s22]] [list $r0 $r1 $r2]]
    }
    return [solve [list [list $s00 $s01 $s02 $s03] [list $s01 $s11 $s12 $s13] [list $s02 $s12 $s22 $s23] [list $s03 $s13 $s23 $s33]] \
        [list $r0 $r1 $r2 $r3]]
}

# Four-parameter least-squares sine fit (IEEE 1057 style) with the frequency found from the data.
# Returns a dict: amplitude, offset, frequency (cycles per sample), cosine and sine (the in-phase
# and quadrature parts at sample 0), rms (of the residual) and residual.
proc spectrum::fit_sine {samples} {
    set count [llength $samples]
    if {$count < 16} {
        error "a sine fit needs at least 16 samples, not $count"
    }
    foreach sample $samples {
        if {![string is double -strict $sample] || [regexp -nocase {nan|inf} $sample]} {
            error "a sample is no number: $sample"
        }
    }
    set two_pi [expr {2.0 * acos(-1)}]
    set omega [expr {$two_pi * [start_frequency $samples]}]
    lassign [fit_step $samples $omega 0.0 0.0] a b offset

    # Gauss-Newton on the frequency
    set converged 0
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        lassign [fit_step $samples $omega $a $b] a b offset delta
        set omega [expr {$omega + $delta}]
        if {$omega <= 0 || $omega >= $two_pi / 2.0} {
            error "the sine fit ran out of band"
        }
        if {abs($delta) < 1e-13 * $omega + 1e-15} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        error "the sine fit did not converge on a frequency"
    }
    lassign [fit_step $samples $omega 0.0 0.0] a b offset

    # residual and phase at sample 0
    set centre [expr {($count - 1) / 2.0}]
    set residual {}
    set sum 0.0
    set n 0
    foreach y $samples {
        set t [expr {$n - $centre}]
        set miss [expr {$y - $offset - $a * cos($omega * $t) - $b * sin($omega * $t)}]
        lappend residual $miss
        set sum [expr {$sum + $miss * $miss}]
        incr n
    }
    set shift [expr {$omega * $centre}]
    return [dict create \
        amplitude [expr {hypot($a, $b)}] \
        offset $offset \
        frequency [expr {$omega / $two_pi}] \
        cosine [expr {$a * cos($shift) - $b * sin($shift)}] \
        sine [expr {$a * sin($shift) + $b * cos($shift)}] \
        rms [expr {sqrt($sum / $count)}] \
        residual $residual]
}

# SNDR of a fit, A^2/2 over the residual's mean square
proc spectrum::sndr_db {fit} {
    set rms [dict get $fit rms]
    if {$rms <= 0} {
        error "the fit residual is exactly zero, so the SNDR is unbounded"
    }
    return [expr {10.0 * log10([dict get $fit amplitude] ** 2 / 2.0 / ($rms * $rms))}]
}

proc spectrum::samples_sndr_db {samples} {
    return [sndr_db [fit_sine $samples]]
}

# RUN RECORD

# Every line of a model run record, checked. Returns a dict: conversions (a list of
# {k_a k_b b_a b_b out}, conversion 1 first), entries (a list of {half index value}
# with half a, b or alpha) and snapshots (lists of a conversion and 18 table values).
proc spectrum::parse_record {text {expected {}}} {
    variable conversions
    if {$expected eq ""} {
        set expected $conversions
    }
    set rows {}
    set entries {}
    set snapshots {}
    set number 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        set tag [lindex $words 0]
        switch -- $tag {
            conversion {
                if {[llength $words] != 7} {
                    error "garbled conversion record: $line"
                }
                set fields [measure::numbers [lrange $words 1 end] conversion $line]
                lassign $fields index k_a k_b b_a b_b out
                foreach value [list $index $k_a $k_b $b_a $b_b] {
                    if {$value != floor($value)} {
                        error "garbled conversion record: $line"
                    }
                }
                if {$k_a < 0 || $k_a > 7 || $k_b < 0 || $k_b > 8 || $b_a < 0 || $b_a > 511 || $b_b < 0 || $b_b > 511} {
                    error "code out of range in conversion record: $line"
                }
                if {2.0 * $out != floor(2.0 * $out)} {
                    error "output off the half-LSB grid in conversion record: $line"
                }
                incr number
                if {int($index) != $number} {
                    error "conversion [expr {int($index)}] where conversion $number was due: $line"
                }
                lappend rows [list [expr {int($k_a)}] [expr {int($k_b)}] [expr {int($b_a)}] [expr {int($b_b)}] $out]
            }
            offset {
                if {[llength $words] != 4 || [string tolower [lindex $words 1]] ni {a b}} {
                    error "garbled offset record: $line"
                }
                lassign [measure::numbers [lrange $words 2 3] offset $line] index value
                if {$index != floor($index)} {
                    error "garbled offset record: $line"
                }
                lappend entries [list [string tolower [lindex $words 1]] [expr {int($index)}] $value]
            }
            snapshot {
                if {[llength $words] != 20} {
                    error "garbled snapshot record: $line"
                }
                lappend snapshots [measure::numbers [lrange $words 1 end] snapshot $line]
            }
            alpha {
                if {[llength $words] != 2} {
                    error "garbled alpha record: $line"
                }
                lappend entries [list alpha 0 [measure::numbers [lrange $words 1 1] alpha $line]]
            }
            default {
                error "garbled line in the run record: $line"
            }
        }
    }
    if {$number != $expected} {
        error "the run record holds $number conversions, not $expected"
    }
    return [dict create conversions $rows entries $entries snapshots $snapshots]
}

# The table as the run went: {conversion a0 .. a7 b0 .. b8 alpha} every few hundred conversions.
proc spectrum::snapshots {text {expected {}}} {
    return [dict get [parse_record $text $expected] snapshots]
}

# The procedures below that take a record's text parse it first; a caller that needs more than
# one of them parses once with parse_record and passes the result to the *_of form.

# Calibrated output (the record's) and uncalibrated output, (D_A + D_B)/2 from the codes,
# per conversion, as a dict of two lists.
proc spectrum::outputs {text {expected {}}} {
    return [outputs_of [parse_record $text $expected]]
}

proc spectrum::outputs_of {record} {
    set calibrated {}
    set uncalibrated {}
    foreach row [dict get $record conversions] {
        lassign $row k_a k_b b_a b_b out
        lappend calibrated $out
        lappend uncalibrated [expr {((256 * $k_a + $b_a - 127.5) + (256 * $k_b + $b_b - 255.5)) / 2.0}]
    }
    return [dict create calibrated $calibrated uncalibrated $uncalibrated]
}

# The correction table at the end of the run: a dict of a (8 offsets, LSB), b (9) and alpha.
proc spectrum::table {text {expected {}}} {
    return [table_of [parse_record $text $expected]]
}

proc spectrum::table_of {record} {
    set found [dict create]
    foreach entry [dict get $record entries] {
        lassign $entry half index value
        set limit [dict get {a 7 b 8 alpha 0} $half]
        if {$index < 0 || $index > $limit} {
            error "table entry $half $index is out of range"
        }
        if {[dict exists $found $half,$index]} {
            error "table entry $half $index appears twice"
        }
        dict set found $half,$index $value
    }
    set result [dict create]
    foreach half {a b} limit {7 8} {
        set column {}
        for {set i 0} {$i <= $limit} {incr i} {
            if {![dict exists $found $half,$i]} {
                error "table entry $half $i is missing"
            }
            lappend column [dict get $found $half,$i]
        }
        dict set result $half $column
    }
    if {![dict exists $found alpha,0]} {
        error "table entry alpha is missing"
    }
    dict set result alpha [dict get $found alpha,0]
    return $result
}

# WINDOWS

# The window of a given length that ends at conversion last (conversions count from 1).
proc spectrum::window_samples {outputs last {length {}}} {
    variable window
    if {$length eq ""} {
        set length $window
    }
    if {$last < $length || $last > [llength $outputs]} {
        error "no window of $length conversions ends at conversion $last of [llength $outputs]"
    }
    return [lrange $outputs [expr {$last - $length}] [expr {$last - 1}]]
}

proc spectrum::window_sndr_db {outputs last {length {}}} {
    return [samples_sndr_db [window_samples $outputs $last $length]]
}

# Grid of window ends, last conversion included
proc spectrum::window_ends {count {length {}} {step {}}} {
    variable window
    variable grid_step
    if {$length eq ""} {set length $window}
    if {$step eq ""} {set step $grid_step}
    if {$count < $length} {
        error "$count conversions do not fill a window of $length"
    }
    set ends {}
    for {set last $length} {$last < $count} {incr last $step} {
        lappend ends $last
    }
    lappend ends $count
    return $ends
}

# First end after which every SNDR stays within settle_db of the last
proc spectrum::settled_end {ends values} {
    variable settle_db
    if {![llength $ends] || [llength $ends] != [llength $values]} {
        error "settling needs matching window ends and SNDRs"
    }
    set final [lindex $values end]
    set settled [lindex $ends end]
    for {set i [expr {[llength $ends] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $values $i] - $final) > $settle_db} {
            break
        }
        set settled [lindex $ends $i]
    }
    return $settled
}

# Conversions after which the calibrated SNDR of the window ending there stays within 1 dB
# of the window ending at the last conversion. Windows end every 256 conversions from 4096,
# so the figure is on that grid.
proc spectrum::converge_conversions {outputs {length {}} {step {}}} {
    set ends [window_ends [llength $outputs] $length $step]
    set values {}
    foreach last $ends {
        lappend values [window_sndr_db $outputs $last $length]
    }
    return [settled_end $ends $values]
}
