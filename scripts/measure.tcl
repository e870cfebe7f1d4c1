namespace eval measure {
    variable segment 0.075      ;# half of an A segment, V differential
    variable full_scale 0.6     ;# V differential
    variable backend_range 0.6  ;# residue range of the backend, V differential
}

# INPUT

proc measure::read_log {path} {
    return [read_file $path "simulation log"]
}

# The whole of a file; what names it in the error when it is missing.
proc measure::read_file {path what {mode r}} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set handle [open $path $mode]
    set data [read $handle]
    close $handle
    return $data
}

# Lines that start with the tag, as lists of numbers. A marker word in the line may be named in skip.
proc measure::records {text tag {skip {}}} {
    set found {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        set fields {}
        foreach word [lrange $words 1 end] {
            if {$word ni $skip} {
                lappend fields $word
            }
        }
        lappend found [numbers $fields $tag $line]
    }
    if {![llength $found]} {
        error "no $tag record in the simulation log"
    }
    return $found
}

# The words of a record as numbers; nan, inf and anything else that is no number fail.
proc measure::numbers {words tag line} {
    set result {}
    foreach word $words {
        if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
            error "garbled $tag record: $line"
        }
        lappend result [expr {double($word)}]
    }
    return $result
}

proc measure::require_fields {records count tag} {
    foreach record $records {
        if {[llength $record] != $count} {
            error "$tag record has [llength $record] fields, not $count: $record"
        }
    }
}

# RECONSTRUCTION

proc measure::ones {voltages threshold} {
    set count 0
    foreach voltage $voltages {
        if {$voltage > $threshold} {
            incr count
        }
    }
    return $count
}

# DAC level of a half for k ones: odd multiples of 75 mV for A, even ones for B.
proc measure::dac_level {half ones} {
    variable segment
    switch -- $half {
        A {return [expr {(2 * $ones - 7) * $segment}]}
        B {return [expr {(2 * $ones - 8) * $segment}]}
        default {error "unknown half $half"}
    }
}

proc measure::clip {value limit} {
    return [expr {max(-$limit, min($limit, $value))}]
}

# A half's estimate of its input: Vdac + Vres/4, residue clipped to the backend range.
proc measure::reconstruct {half residue ones} {
    variable backend_range
    return [expr {[dac_level $half $ones] + [clip $residue $backend_range] / 4.0}]
}

proc measure::reconstruction_error {half vin residue ones} {
    return [expr {[reconstruct $half $residue $ones] - $vin}]
}

proc measure::worst_abs {values} {
    if {![llength $values]} {
        error "no values to take the worst of"
    }
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# Mean supply current plus the mean absolute current of each reference port, all drawn at the nominal supply.
proc measure::power_mw {vdd_current refp_current refn_current vcm_current volts} {
    foreach current [list $vdd_current $refp_current $refn_current $vcm_current] {
        if {$current < 0} {
            error "a mean drawn current is negative ($current A)"
        }
    }
    return [expr {1e3 * $volts * ($vdd_current + $refp_current + $refn_current + $vcm_current)}]
}

# COMPLEX NUMBERS AS {re im}

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by a zero phasor"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc measure::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc measure::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc measure::cangle {a} {
    return [expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / acos(-1)}]
}

# LOOP GAIN

# Loop gain from a series voltage injection (run 1: voltage at the load side vy1, current into the load i1)
# and a shunt current injection (run 2: voltage at the break v2), each of unit amplitude:
# Zl = vy1/i1, Zs = v2/vy1, E = 1 + Zs/Zl - 1/vy1 and T = -E Zl/(Zs + Zl).
proc measure::injected_loop_gain {vy1 i1 v2} {
    set ratio [cdiv [cmul $v2 $i1] [cmul $vy1 $vy1]]
    set gain [cadd [cadd {1.0 0.0} $ratio] [cmul {-1.0 0.0} [cdiv {1.0 0.0} $vy1]]]
    set result [cdiv $gain [cadd {1.0 0.0} $ratio]]
    return [list [expr {-[lindex $result 0]}] [expr {-[lindex $result 1]}]]
}

# Phase margin where the magnitude of the loop gain crosses one, interpolated in log frequency.
proc measure::phase_margin {frequencies gains} {
    if {[llength $frequencies] != [llength $gains] || [llength $frequencies] < 2} {
        error "phase margin needs matching frequencies and gains"
    }
    set phases {}
    set previous 0.0
    foreach gain $gains {
        set angle [cangle $gain]
        while {$angle - $previous > 180.0} {set angle [expr {$angle - 360.0}]}
        while {$angle - $previous < -180.0} {set angle [expr {$angle + 360.0}]}
        lappend phases $angle
        set previous $angle
    }
    if {[cabs [lindex $gains 0]] <= 1.0} {
        error "the loop gain is below one at the lowest frequency, [lindex $frequencies 0] Hz"
    }
    for {set k 1} {$k < [llength $gains]} {incr k} {
        set high [cabs [lindex $gains [expr {$k - 1}]]]
        set low [cabs [lindex $gains $k]]
        if {$low <= 1.0} {
            set share [expr {log($high) / (log($high) - log($low))}]
            set phase [expr {[lindex $phases [expr {$k - 1}]] + $share * ([lindex $phases $k] - [lindex $phases [expr {$k - 1}]])}]
            set f1 [lindex $frequencies [expr {$k - 1}]]
            set f2 [lindex $frequencies $k]
            set crossing [expr {exp(log($f1) + $share * (log($f2) - log($f1)))}]
            return [list [expr {180.0 + $phase}] $crossing]
        }
    }
    error "the loop gain stays above one up to [lindex $frequencies end] Hz"
}

# THRESHOLDS

# Threshold of a comparator on a rising ramp: midway between the last input decided low and the first decided high.
proc measure::ramp_threshold {inputs decisions} {
    if {[llength $inputs] != [llength $decisions] || [llength $inputs] < 2} {
        error "a ramp needs matching inputs and decisions"
    }
    set last_low {}
    for {set k 0} {$k < [llength $inputs]} {incr k} {
        if {$k > 0 && [lindex $inputs $k] <= [lindex $inputs [expr {$k - 1}]]} {
            error "the ramp does not rise at sample $k"
        }
        if {[lindex $decisions $k]} {
            if {$last_low eq ""} {
                error "the comparator is already high at the start of the ramp"
            }
            return [expr {($last_low + [lindex $inputs $k]) / 2.0}]
        }
        set last_low [lindex $inputs $k]
    }
    error "the comparator never decides high on the ramp"
}

# Distance of each B threshold (odd j) from midway between its A neighbours, or the full-scale edge.
# thresholds holds the 15 measured thresholds for j = -7 to 7, in volts.
proc measure::b_midpoint_errors {thresholds} {
    if {[llength $thresholds] != 15} {
        error "15 thresholds are needed, not [llength $thresholds]"
    }
    return [b_midpoint_errors_from -7 $thresholds]
}

# The same for consecutive thresholds from j = first on, each B threshold among them with both of
# its neighbours there too.
proc measure::b_midpoint_errors_from {first thresholds} {
    variable full_scale
    set last [expr {$first + [llength $thresholds] - 1}]
    if {$first < -7 || $last > 7 || $last < $first} {
        error "thresholds for j = $first to $last do not lie within -7 to 7"
    }
    set errors {}
    for {set j $first} {$j <= $last} {incr j} {
        if {$j % 2 == 0} {
            continue
        }
        if {($j > -7 && $j - 1 < $first) || ($j < 7 && $j + 1 > $last)} {
            error "B threshold $j lacks an A neighbour among j = $first to $last"
        }
        set below [expr {$j == -7 ? -$full_scale : [lindex $thresholds [expr {$j - 1 - $first}]]}]
        set above [expr {$j == 7 ? $full_scale : [lindex $thresholds [expr {$j + 1 - $first}]]}]
        lappend errors [expr {[lindex $thresholds [expr {$j - $first}]] - ($below + $above) / 2.0}]
    }
    if {![llength $errors]} {
        error "no B threshold among j = $first to $last"
    }
    return $errors
}

# Each threshold's distance from its nominal j x 75 mV, the first being comparator j = first.
proc measure::offsets {thresholds {first -7}} {
    variable segment
    set result {}
    set j $first
    foreach threshold $thresholds {
        lappend result [expr {$threshold - $j * $segment}]
        incr j
    }
    return $result
}

proc measure::rms {values} {
    if {![llength $values]} {
        error "no values for an rms"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

proc measure::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Records whose first words after the tag are labels, as {labels numbers} pairs.
proc measure::labelled_records {text tag labels} {
    set found {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        if {[llength $words] <= $labels + 1} {
            error "short $tag record: $line"
        }
        lappend found [list [lrange $words 1 $labels] [numbers [lrange $words [expr {$labels + 1}] end] $tag $line]]
    }
    if {![llength $found]} {
        error "no $tag record in the simulation log"
    }
    return $found
}

# NOISE

# Input-referred noise of a half, differential: the charge kT Ctotal held on each summing node over Cs,
# and the residue noise (V rms) over the stage gain, added in power.
proc measure::input_noise {kt total_capacitance sampling_capacitance residue gain} {
    if {$total_capacitance <= 0 || $residue <= 0 || $sampling_capacitance <= 0 || $gain <= 0} {
        error "noise figures must be positive"
    }
    set sampled [expr {sqrt(2.0 * $kt * $total_capacitance) / $sampling_capacitance}]
    set amplified [expr {$residue / $gain}]
    return [expr {hypot($sampled, $amplified)}]
}

# Per half: the charge that the summing node holds when PH1E opens, kT(Cs + Cf + Cp) a side, referred
# to the input through Cs, and the residue noise from .noise in amplify over the gain of 4. The held
# charge is calculated from the summing-node capacitance that the noise deck measures, with Cs eight of
# the kit's units at this corner; the amplifier's part comes from .noise. The summing-node noise of
# the sampling .noise is returned only: the weakly driven bottom plates of that operating point leave
# Cs out of it. Returns a dict of half (a, b) to {total node parasitic held}, in V rms and F.
# The amplifier's noise is taken at the stage's own operating point only, so a half whose outputs sit
# more than cm_tolerance (V) from VCM in amplify fails.
proc measure::half_noise {text temp_celsius {cm_tolerance 0.005}} {
    set kt [expr {1.380649e-23 * ($temp_celsius + 273.15)}]
    set common_mode [records $text common_mode]
    require_fields $common_mode 2 common_mode
    foreach half {A B} offset [lindex $common_mode end] {
        if {abs($offset) > $cm_tolerance} {
            error [format "half %s's outputs sit %.1f mV from VCM in amplify, beyond %.1f mV" \
                $half [expr {1e3 * $offset}] [expr {1e3 * $cm_tolerance}]]
        }
    }
    lassign [lindex [records $text unit_capacitor] end] unit
    if {$unit < 50e-15 || $unit > 150e-15} {
        error "the unit capacitor reads [format %.3g $unit] F"
    }
    set sampling [labelled_records $text sampling 1]
    set amplify [labelled_records $text amplify 1]
    set nodes [labelled_records $text summing_node 1]
    set result {}
    foreach half {a b} {
        set held [lindex [lsearch -inline -index 0 $sampling $half] 1 0]
        set residue [lindex [lsearch -inline -index 0 $amplify $half] 1 0]
        set node [lindex [lsearch -inline -index 0 $nodes $half] 1 0]
        if {$held eq "" || $residue eq "" || $node eq ""} {
            error "half $half lacks a sampling, amplify or summing-node record"
        }
        set parasitic [expr {$node - 10 * $unit}]
        if {$parasitic < 0 || $node > 20 * $unit} {
            error [format "half %s: the summing node measures %.0f fF against ten units of %.1f fF" $half [expr {1e15 * $node}] [expr {1e15 * $unit}]]
        }
        set total [input_noise $kt $node [expr {8 * $unit}] $residue 4.0]
        dict set result $half [dict create total $total node $node parasitic $parasitic held $held]
    }
    return $result
}

# SINE FIT

# Least-squares fit of a + b cos(w n) + c sin(w n) to samples n = 0, 1, ..., with w = 2 pi cycles / count.
# Returns {offset cosine sine errors}, errors being each sample less the fit.
proc measure::fit_sine {samples cycles} {
    set count [llength $samples]
    if {$count < 4} {
        error "a sine fit needs at least 4 samples"
    }
    set step [expr {2.0 * acos(-1) * $cycles / $count}]
    for {set i 0} {$i < 3} {incr i} {
        set rhs($i) 0.0
        for {set j 0} {$j < 3} {incr j} {set normal($i,$j) 0.0}
    }
    set n 0
    foreach sample $samples {
        set basis [list 1.0 [expr {cos($step * $n)}] [expr {sin($step * $n)}]]
        for {set i 0} {$i < 3} {incr i} {
            set rhs($i) [expr {$rhs($i) + [lindex $basis $i] * $sample}]
            for {set j 0} {$j < 3} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
        incr n
    }
    set solution [solve3 normal rhs]
    lassign $solution offset cosine sine
    set errors {}
    set n 0
    foreach sample $samples {
        lappend errors [expr {$sample - $offset - $cosine * cos($step * $n) - $sine * sin($step * $n)}]
        incr n
    }
    return [list $offset $cosine $sine $errors]
}

# Gaussian elimination on a 3 x 3 system held in the caller's arrays.
proc measure::solve3 {matrix_name rhs_name} {
    upvar 1 $matrix_name a $rhs_name b
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {set m($i,$j) $a($i,$j)}
        set v($i) $b($i)
    }
    for {set k 0} {$k < 3} {incr k} {
        if {abs($m($k,$k)) < 1e-12} {
            error "the sine fit is singular: pick a cycle count that is not a multiple of half the samples"
        }
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            set factor [expr {$m($i,$k) / $m($k,$k)}]
            for {set j $k} {$j < 3} {incr j} {set m($i,$j) [expr {$m($i,$j) - $factor * $m($k,$j)}]}
            set v($i) [expr {$v($i) - $factor * $v($k)}]
        }
    }
    set x(2) [expr {$v(2) / $m(2,2)}]
    set x(1) [expr {($v(1) - $m(1,2) * $x(2)) / $m(1,1)}]
    set x(0) [expr {($v(0) - $m(0,1) * $x(1) - $m(0,2) * $x(2)) / $m(0,0)}]
    return [list $x(0) $x(1) $x(2)]
}

# Signal to noise and distortion from the fitted amplitude and the rms of the fit errors, in dB.
proc measure::sndr_db {cosine sine errors} {
    set noise [rms $errors]
    if {$noise <= 0} {
        error "the fit errors are exactly zero"
    }
    return [expr {20.0 * log10(hypot($cosine, $sine) / sqrt(2.0) / $noise)}]
}

# LINE FIT

# Least-squares line through (x, y); returns {slope intercept errors}.
proc measure::fit_line {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < 3} {
        error "a line fit needs matching lists of at least 3 points"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "the line fit needs more than one x value"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    set errors {}
    foreach x $xs y $ys {
        lappend errors [expr {$y - $slope * $x - $intercept}]
    }
    return [list $slope $intercept $errors]
}

# One field of every record, as a list.
proc measure::column {records index} {
    set values {}
    foreach record $records {
        lappend values [lindex $record $index]
    }
    return $values
}

# Comparator decisions as 0 or 1, from output voltages against half the supply.
proc measure::decisions {voltages supply} {
    set result {}
    foreach voltage $voltages {
        lappend result [expr {$voltage > $supply / 2.0}]
    }
    return $result
}

# RAW FILES

# A binary ngspice raw file of one real analysis, as a dict of lower-case vector names to lists.
proc measure::read_raw {path} {
    set data [read_file $path "raw file" rb]
    set start [string first "Binary:\n" $data]
    if {$start < 0} {
        error "no binary section in $path"
    }
    set header [string range $data 0 [expr {$start - 1}]]
    if {![regexp {No\. Variables:\s*(\d+)} $header -> count] || ![regexp {No\. Points:\s*(\d+)} $header -> points]} {
        error "no variable or point count in $path"
    }
    if {![regexp {Flags:\s*real} $header]} {
        error "$path does not hold real data"
    }
    set names {}
    set listing [lindex [regexp -inline {Variables:\n(.*)$} $header] 1]
    foreach line [split $listing "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] >= 2} {
            lappend names [string tolower [lindex $words 1]]
        }
    }
    if {[llength $names] != $count} {
        error "$path lists [llength $names] variables, not $count"
    }
    set body [string range $data [expr {$start + 8}] end]
    if {[string length $body] != 8 * $count * $points} {
        error "$path holds [string length $body] bytes of data, not [expr {8 * $count * $points}]"
    }
    binary scan $body q* values
    set result [dict create]
    for {set k 0} {$k < $count} {incr k} {
        set column {}
        for {set index $k} {$index < [llength $values]} {incr index $count} {
            lappend column [lindex $values $index]
        }
        dict set result [lindex $names $k] $column
    }
    return $result
}

# NETLISTS

# Logical lines of a SPICE text, continuations joined and comments dropped.
proc measure::spice_lines {text} {
    set lines {}
    foreach raw [split $text "\n"] {
        regsub {[;$].*$} $raw "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "continuation with nothing before it: $raw"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# The MOSFETs under the top-level instances named in tops, flattened: a list of
# {path kind drain gate source bulk}, kind n or p, nets named as ngspice names them.
proc measure::flat_mosfets {text tops} {
    set subckts [dict create]
    set top {}
    set current ""
    foreach line [spice_lines $text] {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {break}
                lappend ports $word
            }
            dict set subckts $current [dict create ports $ports body {}]
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {[string index $first 0] eq "x"} {
            if {$current eq ""} {
                lappend top $words
            } else {
                dict with subckts $current {lappend body $words}
            }
        }
    }
    set found {}
    foreach words $top {
        if {[lindex $words 0] in [string tolower $tops]} {
            flatten_instance $subckts $words "" {} found
        }
    }
    if {![llength $found]} {
        error "no MOSFET under [join $tops {, }]"
    }
    return $found
}

proc measure::flatten_instance {subckts words prefix mapping found_name} {
    upvar 1 $found_name found
    set nets {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {break}
        lappend nets $word
    }
    set model [lindex $nets end]
    set nets [lrange $nets 0 end-1]
    set path $prefix[lindex $words 0]
    set outer {}
    foreach net $nets {
        if {[dict exists $mapping $net]} {
            lappend outer [dict get $mapping $net]
        } elseif {$net eq "0"} {
            lappend outer 0
        } else {
            lappend outer $prefix$net
        }
    }
    if {[regexp {^sky130_fd_pr__([np])fet_01v8(_lvt|_hvt)?$} $model -> kind]} {
        if {[llength $outer] != 4} {
            error "MOSFET $path has [llength $outer] terminals"
        }
        lappend found [list $path $kind {*}$outer]
        return
    }
    if {![dict exists $subckts $model]} {
        return
    }
    set ports [dict get $subckts $model ports]
    if {[llength $ports] != [llength $outer]} {
        error "$path gives [llength $outer] nets to $model, which has [llength $ports] ports"
    }
    set inner [dict create]
    foreach port $ports net $outer {
        dict set inner $port $net
    }
    foreach child [dict get $subckts $model body] {
        flatten_instance $subckts $child "$path." $inner found
    }
}

# STRESS

# Worst voltage across the gate and channel terminal pairs of the devices, and worst forward bias of
# their junctions, over every time point. Gate to bulk is left out at points where the channel is
# inverted (gate more than 0.5 V past source or drain). Source and drain to bulk are junctions,
# judged by their forward bias alone. Returns {volts device pair time forward {device time}}.
proc measure::device_stress {devices waves} {
    set worst 0.0
    set worst_at {{} {} 0}
    set forward -1e9
    set forward_at {}
    set times [dict get $waves time]
    set length [llength $times]
    foreach device $devices {
        lassign $device path kind drain gate source bulk
        set columns {}
        foreach net [list $drain $gate $source $bulk] {
            if {$net eq "0"} {
                lappend columns {}
            } elseif {[dict exists $waves "v($net)"]} {
                lappend columns [dict get $waves "v($net)"]
            } else {
                error "no waveform of net $net, needed by $path"
            }
        }
        set sign [expr {$kind eq "n" ? 1.0 : -1.0}]
        for {set k 0} {$k < $length} {incr k} {
            set volts {}
            foreach column $columns {
                lappend volts [expr {$column eq "" ? 0.0 : [lindex $column $k]}]
            }
            lassign $volts vd vg vs vb
            set inverted [expr {$sign * ($vg - $vs) > 0.5 || $sign * ($vg - $vd) > 0.5}]
            foreach {name across} [list drain-source [expr {$vd - $vs}] gate-source [expr {$vg - $vs}] gate-drain [expr {$vg - $vd}] \
                                        gate-bulk [expr {$vg - $vb}]] {
                if {$name eq "gate-bulk" && $inverted} {continue}
                if {abs($across) > $worst} {
                    set worst [expr {abs($across)}]
                    set worst_at [list $path $name [lindex $times $k]]
                }
            }
            foreach junction [list [expr {$sign * ($vb - $vs)}] [expr {$sign * ($vb - $vd)}]] {
                if {$junction > $forward} {
                    set forward $junction
                    set forward_at [list $path [lindex $times $k]]
                }
            }
        }
    }
    return [list $worst {*}$worst_at $forward $forward_at]
}

# SEGMENT ERRORS

# Mean reconstruction error of every segment of each half. rows holds {ones_a error_a ones_b error_b};
# returns a dict from {half ones} to the mean error.
proc measure::segment_means {rows} {
    set sums [dict create]
    foreach row $rows {
        if {[llength $row] != 4} {
            error "a segment row needs 4 fields: $row"
        }
        lassign $row ones_a error_a ones_b error_b
        foreach half {A B} ones [list $ones_a $ones_b] error [list $error_a $error_b] {
            set key [list $half [expr {int($ones)}]]
            dict lappend sums $key $error
        }
    }
    set means [dict create]
    foreach key [lsort [dict keys $sums]] {
        set values [dict get $sums $key]
        dict set means $key [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }
    return $means
}
