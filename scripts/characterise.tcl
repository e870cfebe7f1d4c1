namespace eval characterise {
    variable period 100e-9
    variable cell 0.075        ;# a 75 mV cell between neighbouring thresholds, V differential
}

# POINTS

# Two fit inputs a segment: the middles of the segment's two cells, or for B's half-width end
# segments two inputs 10 mV inside their ends. Returns {code input} pairs in conversion order.
proc characterise::fit_points {half} {
    set points {}
    if {$half eq "a"} {
        for {set code 0} {$code < 8} {incr code} {
            set dac [measure::dac_level A $code]
            lappend points [list $code [expr {$dac - 0.0375}]] [list $code [expr {$dac + 0.0375}]]
        }
        return $points
    }
    lappend points {0 -0.590} {0 -0.535}
    for {set code 1} {$code < 8} {incr code} {
        set dac [measure::dac_level B $code]
        lappend points [list $code [expr {$dac - 0.0375}]] [list $code [expr {$dac + 0.0375}]]
    }
    lappend points {8 0.535} {8 0.590}
    return $points
}

# Inputs for the agreement, none of them a fit input and each at least 15 mV from a nominal threshold.
# The 16 cells of 75 mV take three, two or one input so that every segment of both halves holds
# at least three: B's end cells three each, odd cells two, even cells one.
proc characterise::agreement_points {} {
    variable cell
    set inputs {}
    for {set index 0} {$index < 16} {incr index} {
        set start [expr {-0.6 + $index * $cell}]
        if {$index == 0} {
            set offsets {0.015 0.035 0.055}
        } elseif {$index == 15} {
            set offsets {0.020 0.040 0.060}
        } elseif {$index % 2} {
            set offsets {0.020 0.055}
        } else {
            set offsets {0.0275}
        }
        foreach offset $offsets {
            lappend inputs [expr {$start + $offset}]
        }
    }
    return $inputs
}

# DECKS

# The levels above the listed cells, without their own includes, since the listed cells (mdac_a
# extracted among them) come from signoff's netlist.
proc characterise::write_levels {root folder} {
    set text ""
    foreach name {flash mdac_b split_stage} {
        foreach line [split [measure::read_file [file join $root design $name.spice] "$name schematic"] "\n"] {
            if {![string match -nocase ".include*" [string trim $line]]} {
                append text $line "\n"
            }
        }
    }
    set handle [open [file join $folder levels.spice] w]
    puts -nonewline $handle $text
    close $handle
}

proc characterise::write_deck {name root folder header netlist} {
    set text "$name: [dict get {held {each MDAC with its code held at two inputs a segment}
        thresholds {every flash threshold by successive approximation, each comparator with its own input}
        noise {input-referred noise of each half, an estimate from .noise}
        stage {the whole stage at the agreement inputs}} $name]\n"
    append text ".include $header\n.include $netlist\n.include [file join $folder levels.spice]\n\n"
    append text [deck_$name $root]
    set handle [open [file join $folder $name.sp] w]
    puts -nonewline $handle $text
    close $handle
}

proc characterise::supplies {} {
    return {* SUPPLY AND REFERENCES
VDD VDD 0 {vdd}
VREFP REFP_SRC 0 {vrefp}
RREFP REFP_SRC VREFP 10
VREFN REFN_SRC 0 {vrefn}
RREFN REFN_SRC VREFN 10
VVCM VCM_SRC 0 {vcm}
RVCM VCM_SRC VCM 10

* CLOCK
VCLK CLK_SRC 0 pulse(0 {vdd} 0 200p 200p 49.8n 100n)
RCLK CLK_SRC CLK 50
}
}

# A piecewise-linear source that takes each value in turn with 200 ps edges at the given times.
proc characterise::pwl {name node values times} {
    set points [list 0 [lindex $values 0]]
    foreach value [lrange $values 1 end] time $times {
        lappend points [format %.6g $time] [lindex $points end] [format %.6g [expr {$time + 200e-12}]] [expr {[string is double -strict $value] ? [format %.6g $value] : $value}]
    }
    return "$name $node 0 pwl([join $points { }])\n"
}

# Conversion m samples at m x 100 ns + 50 ns. Its input ramps in 10 ns into the amplify phase
# before it, and its held code changes 10 ns into its own sampling phase, while PH2 is low.
proc characterise::input_times {count} {
    variable period
    set times {}
    for {set m 1} {$m <= $count} {incr m} {
        lappend times [expr {($m - 1) * $period + 60e-9}]
    }
    return $times
}

proc characterise::code_times {count} {
    variable period
    set times {}
    for {set m 1} {$m <= $count} {incr m} {
        lappend times [expr {$m * $period + 10e-9}]
    }
    return $times
}

# Conversion 0 settles at the first point, so every list starts with it twice.
proc characterise::held_schedule {} {
    set points_a [fit_points a]
    set points_b [fit_points b]
    set count [llength $points_b]
    while {[llength $points_a] < $count} {
        lappend points_a [lindex $points_a end]
    }
    return [list [linsert $points_a 0 [lindex $points_a 0]] [linsert $points_b 0 [lindex $points_b 0]]]
}

proc characterise::deck_held {root} {
    variable period
    lassign [held_schedule] points_a points_b
    set count [expr {[llength $points_b] - 1}]
    set text [supplies]
    append text {XCREFP VREFP 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=2
XCREFN VREFN 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=2
XCLK CLK PH1 PH1B PH1E PH1EB PH2 PH2B LATCH VDD 0 clkgen
XBIAS IOTA_A IOTA_B IFLASH VCMI VPRE VDD 0 bias
XMF IFLASH IFLASH 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCVCMI VCMI 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCVPRE VPRE 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* FLASH LADDER
* Its 150 uA through the references' 10 ohm sources narrows the DAC reference by about 0.5 %, as
* in the stage, where leaving it out showed as a residue error that grew with the code.
XLAD VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 0 ladder

* INPUTS
}
    foreach half {a b} points [list $points_a $points_b] {
        set upper [string toupper $half]
        append text [pwl VDIFF$upper DIFF$upper [lmap point $points {lindex $point 1}] [input_times $count]]
        append text "BINP$upper INP${upper}_SRC 0 V = {vcm} + 0.5*v(DIFF$upper)\n"
        append text "BINN$upper INN${upper}_SRC 0 V = {vcm} - 0.5*v(DIFF$upper)\n"
        append text "RINP$upper INP${upper}_SRC INP$upper 50\nRINN$upper INN${upper}_SRC INN$upper 50\n"
    }
    append text "\n* HELD CODES\n"
    foreach half {a b} points [list $points_a $points_b] units {7 8} {
        set upper [string toupper $half]
        for {set unit 1} {$unit <= $units} {incr unit} {
            set high [lmap point $points {expr {[lindex $point 0] >= $unit ? "{vdd}" : 0}}]
            set low [lmap point $points {expr {[lindex $point 0] >= $unit ? 0 : "{vdd}"}}]
            append text [pwl VD$upper$unit D$upper$unit $high [code_times $count]]
            append text [pwl VDB$upper$unit DB$upper$unit $low [code_times $count]]
        }
    }
    append text {
* HALVES
XMDACA INPA INNA VREFP VREFN VCM VCMI IOTA_A PH1 PH1B PH1E PH2 PH2B
+ DA1 DA2 DA3 DA4 DA5 DA6 DA7
+ DBA1 DBA2 DBA3 DBA4 DBA5 DBA6 DBA7
+ VDD VDD VDD VDD VDD VDD VDD
+ RESPA RESNA RESPA RESNA CMFBA CMFBA VDD 0 mdac_a
XMDACB INPB INNB VREFP VREFN VCM VCMI IOTA_B PH1 PH1B PH1E PH2 PH2B
+ DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8
+ DBB1 DBB2 DBB3 DBB4 DBB5 DBB6 DBB7 DBB8
+ VDD VDD VDD VDD VDD VDD VDD VDD
+ RESPB RESNB RESPB RESNB CMFBB CMFBB VDD 0 mdac_b
XLPA RESPA 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1
XLNA RESNA 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1
XLPB RESPB 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1
XLNB RESNB 0 sky130_fd_pr__cap_mim_m3_1 W=14.14 L=14.14 MF=1

.option klu trtol=2

.control
set num_threads=1
save v(inpa_src) v(inna_src) v(inpb_src) v(innb_src) v(respa) v(resna) v(respb) v(resnb)
}
    append text "tran 1n [format %.4g [expr {($count + 1) * $period + 5e-9}]] 0 4n\n"
    append text {linearize v(inpa_src) v(inna_src) v(inpb_src) v(innb_src) v(respa) v(resna) v(respb) v(resnb)
let dt = time[1] - time[0]
let m = 1
}
    append text "while m < [expr {$count + 1}]\n"
    append text {  let is = floor((45n + m*100n)/dt + 0.5)
  let ir = floor(((m + 1)*100n - 1n)/dt + 0.5)
  let vin_a = v(inpa_src)[is] - v(inna_src)[is]
  let vin_b = v(inpb_src)[is] - v(innb_src)[is]
  let res_a = v(respa)[ir] - v(resna)[ir]
  let res_b = v(respb)[ir] - v(resnb)[ir]
  echo "held a $&m $&vin_a $&res_a"
  echo "held b $&m $&vin_b $&res_b"
  let m = m + 1
end
.endc
.end
}
    return $text
}

proc characterise::deck_thresholds {root} {
    set text [supplies]
    append text {XCREFP VREFP 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=2
XCREFN VREFN 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=2
XCLK CLK PH1 PH1B PH1E PH1EB PH2 PH2B LATCH VDD 0 clkgen
XBIAS IOTA_A IOTA_B IFLASH VCMI VPRE VDD 0 bias
XMA IOTA_A IOTA_A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMB IOTA_B IOTA_B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMREF IFLASH IFLASH 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCVCMI VCMI 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCVPRE VPRE 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XLAD VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 0 ladder

* COMPARATORS, j = k - 8
* Every comparator has its own input and bootstrap drivers, so all 15 searches share each
* conversion. The control block moves each input after every decision.
}
    for {set k 1} {$k <= 15} {incr k} {
        set nominal [format %.4g [expr {($k - 8) * 0.075}]]
        set tn [expr {16 - $k}]
        append text "VDIFF$k DIFF$k 0 pulse($nominal $nominal 0 200p 200p 1 2)
BINP$k SRCP$k 0 V = {vcm} + 0.5*v(DIFF$k)
BINN$k SRCN$k 0 V = {vcm} - 0.5*v(DIFF$k)
RINP$k SRCP$k INP$k 50
RINN$k SRCN$k INN$k 50
XBOOTP$k INP$k BSP$k PH1 PH1B VDD 0 bootstrap
XBOOTN$k INN$k BSN$k PH1 PH1B VDD 0 bootstrap
XC$k INP$k INN$k BSP$k BSN$k T$k T$tn VPRE IFLASH PH1 PH1B PH1E LATCH Q$k QB$k DEC$k VDD 0 comparator
XLQ$k Q$k 0 sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
"
    }
    set all {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    append text "\n.option klu trtol=2\n\n.control\nset num_threads=1\n"
    append text "save v(vdd) [join [lmap k $all {format v(q%d) $k}] { }]\n"
    append text {
* SEARCH
* Six halvings of each nominal +-64 mV leave a 2 mV bracket. Conversion m samples at
* m x 100 ns + 50 ns and its decision is read 9 ns later, where the next inputs are set.
}
    append text "foreach k $all\n"
    append text {  let low$k = ($k - 8)*75m - 64m
  let high$k = ($k - 8)*75m + 64m
  let level$k = ($k - 8)*75m
end
let m = 0
let step = 0
stop when time > 59n
tran 1n 0.7u 0 4n
let half = v(vdd)[length(time) - 1]/2
while step < 6
  let last = length(time) - 1
  let edge = time[last] + 1n
}
    # One alter line a comparator: inside a foreach, ngspice reads $k[pulse] as an index.
    foreach k $all {
        append text "  let next = (low$k + high$k)/2\n  let old = level$k\n"
        append text "  alter @vdiff$k\[pulse\] = \[ \$&old \$&next \$&edge 200p 200p 1 2 \]\n"
        append text "  let level$k = next\n"
    }
    append text {  let m = m + 1
  let until = m*100n + 59n
  delete all
  stop when time > $&until
  resume
  let last = length(time) - 1
}
    append text "  foreach k $all\n"
    append text {    let decided = v(q$k)[last]
    if decided > half
      let high$k = level$k
    else
      let low$k = level$k
    end
  end
  let step = step + 1
end
}
    append text "foreach k $all\n"
    append text {  let j = $k - 8
  let found = (low$k + high$k)/2
  let width = high$k - low$k
  echo "threshold $&j $&found $&width"
end
.endc
.end
}
    return $text
}

# The noise bench's deck, without its title and includes.
proc characterise::deck_noise {root} {
    set lines [lrange [split [measure::read_file [file join $root benches noise.sp] "noise deck"] "\n"] 1 end]
    return [join [lsearch -all -inline -not -regexp $lines {^\s*\.include}] "\n"]
}

proc characterise::deck_stage {root} {
    variable period
    set inputs [agreement_points]
    set count [llength $inputs]
    set text [supplies]
    set fixture [lrange [split [measure::read_file [file join $root benches stage_fixture.sp] "stage fixture"] "\n"] 8 end]
    append text "\n" [join $fixture "\n"] "\n* INPUT\n"
    append text [pwl VDIFF DIFF [linsert $inputs 0 [lindex $inputs 0]] [input_times $count]]
    append text {BINP INP_SRC 0 V = {vcm} + 0.5*v(DIFF)
BINN INN_SRC 0 V = {vcm} - 0.5*v(DIFF)
RINP INP_SRC INP 50
RINN INN_SRC INN 50

.option klu trtol=2

.control
set num_threads=1
save v(inp_src) v(inn_src) v(resp_a) v(resn_a) v(resp_b) v(resn_b)
+ v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6)
+ v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7)
}
    append text "tran 1n [format %.4g [expr {($count + 1) * $period + 5e-9}]] 0 4n\n"
    append text {linearize v(inp_src) v(inn_src) v(resp_a) v(resn_a) v(resp_b) v(resn_b) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6)
+ v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7)
let dt = time[1] - time[0]
let m = 1
}
    append text "while m < [expr {$count + 1}]\n"
    append text {  let is = floor((45n + m*100n)/dt + 0.5)
  let ir = floor(((m + 1)*100n - 1n)/dt + 0.5)
  let vin = v(inp_src)[is] - v(inn_src)[is]
  let ra = v(resp_a)[ir] - v(resn_a)[ir]
  let rb = v(resp_b)[ir] - v(resn_b)[ir]
}
    foreach bit {a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 b7} {
        append text "  let $bit = v(t$bit)\[ir\]\n"
    }
    append text {  echo "conversion $&m $&vin $&ra $&rb A $&a0 $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 B $&b0 $&b1 $&b2 $&b3 $&b4 $&b5 $&b6 $&b7"
  let m = m + 1
end
.endc
.end
}
    return $text
}

# RUNS

# Each deck runs in its own ngspice process on one thread. A non-zero exit or an error line in its
# log fails the bench.
proc characterise::run_decks {folder decks} {
    foreach deck $decks {
        file delete [file join $folder $deck.rc]
        exec sh -c "cd '$folder' && ngspice -b $deck.sp > $deck.log 2>&1; echo \$? > $deck.rc" &
    }
    foreach deck $decks {
        while {![file exists [file join $folder $deck.rc]] || [file size [file join $folder $deck.rc]] == 0} {
            after 1000
        }
    }
    foreach deck $decks {
        set code [string trim [measure::read_file [file join $folder $deck.rc] "exit code of $deck"]]
        set log [measure::read_log [file join $folder $deck.log]]
        if {$code ne "0"} {
            error "ngspice exited with $code on the $deck deck"
        }
        foreach line [split $log "\n"] {
            if {[regexp -nocase {^\s*error} $line] || [string match "*simulation(s) aborted*" $line]} {
                error "$deck deck: $line"
            }
        }
    }
}

# PARAMETERS

# held records {{half m} {vin residue}}: gain and offset of each code from its two inputs, with
# Vres = G (Vin - Vdac) + O.
proc characterise::fit_segments {records} {
    lassign [held_schedule] points_a points_b
    set count [expr {[llength $points_b] - 1}]
    set samples {}
    foreach record $records {
        lassign $record labels values
        lassign $labels half m
        lassign $values vin residue
        if {![string is integer -strict $m] || $m < 1 || $m > $count || $half ni {a b}} {
            error "held record out of range: $record"
        }
        set code [lindex [lindex [expr {$half eq "a" ? $points_a : $points_b}] $m] 0]
        dict lappend samples $half,$code [list $vin $residue]
    }
    set fit {}
    foreach half {a b} codes {8 9} {
        for {set code 0} {$code < $codes} {incr code} {
            if {![dict exists $samples $half,$code]} {
                error "half $half code $code has no held record"
            }
            set pairs [lsort -unique -real -index 0 [dict get $samples $half,$code]]
            if {[llength $pairs] != 2} {
                error "half $half code $code needs two distinct inputs, found [llength $pairs]"
            }
            lassign $pairs first second
            lassign $first x1 y1
            lassign $second x2 y2
            if {abs($x2 - $x1) < 0.01} {
                error "half $half code $code: inputs too close for a fit"
            }
            set gain [expr {($y2 - $y1) / ($x2 - $x1)}]
            set dac [measure::dac_level [string toupper $half] $code]
            set offset [expr {$y1 - $gain * ($x1 - $dac)}]
            dict set fit $half $code [list $gain $offset]
        }
    }
    return $fit
}

proc characterise::thresholds {text} {
    set found {}
    foreach record [measure::records $text threshold] {
        if {[llength $record] != 3} {
            error "threshold record with [llength $record] fields"
        }
        lassign $record j value width
        set j [expr {int(round($j))}]
        if {$width > 0.0021 || abs($value - $j * 0.075) > 0.063} {
            error [format "comparator %d: bracket %.4f V wide at %.4f V, at the edge of its search" $j $width $value]
        }
        dict set found $j $value
    }
    for {set j -7} {$j <= 7} {incr j} {
        if {![dict exists $found $j]} {
            error "no threshold for comparator $j"
        }
    }
    return $found
}

proc characterise::write_parameters {path fit thresholds noise_a noise_b} {
    set handle [open $path w]
    puts $handle "# model parameters of this corner, written by the model bench"
    dict for {j value} $thresholds {
        puts $handle [format "threshold %d %.6f" $j $value]
    }
    foreach half {a b} {
        dict for {code pair} [dict get $fit $half] {
            lassign $pair gain offset
            puts $handle [format "gain %s %d %.6f" [string toupper $half] $code $gain]
            puts $handle [format "offset %s %d %.6f" [string toupper $half] $code $offset]
        }
    }
    puts $handle [format "noise A %.4e" $noise_a]
    puts $handle [format "noise B %.4e" $noise_b]
    close $handle
}

# MODEL RUNS

proc characterise::compile {root folder top output} {
    exec iverilog -g2012 -o [file join $folder $output] \
        [file join $root model stage_model.sv] [file join $root rtl calibration.sv] [file join $root model $top.sv] 2>@1
}

proc characterise::run_model {root folder parameters output seed} {
    compile $root $folder model_top model_top.vvp
    exec vvp -n [file join $folder model_top.vvp] +params=[file join $folder $parameters] \
        +out=[file join $folder $output] +seed=$seed > [file join $folder model_top.log] 2>@1
}

proc characterise::run_points {root folder parameters points output} {
    compile $root $folder model_points model_points.vvp
    exec vvp -n [file join $folder model_points.vvp] +params=[file join $folder $parameters] \
        +points=[file join $folder $points] +out=[file join $folder $output] > [file join $folder model_points.log] 2>@1
}

# AGREEMENT

# The stage's conversions as {vin residue_a residue_b ones_a ones_b}.
proc characterise::stage_points {text vdd} {
    set conversions [measure::records $text conversion {A B}]
    measure::require_fields $conversions 19 conversion
    set expected [llength [agreement_points]]
    if {[llength $conversions] != $expected} {
        error "expected $expected stage conversions, found [llength $conversions]"
    }
    set points {}
    foreach record $conversions {
        lassign $record m vin residue_a residue_b
        lappend points [list $vin $residue_a $residue_b \
            [measure::ones [lrange $record 4 10] [expr {$vdd / 2.0}]] [measure::ones [lrange $record 11 18] [expr {$vdd / 2.0}]]]
    }
    return $points
}

proc characterise::write_points {path points} {
    set handle [open $path w]
    foreach point $points {
        puts $handle [format "point %.6f" [lindex $point 0]]
    }
    close $handle
}

# model_points.dat: point N VIN K_A K_B RES_A RES_B, residues before the backend, noiseless.
proc characterise::model_points {text} {
    set points [measure::records $text point]
    measure::require_fields $points 6 point
    return $points
}

# Worst |model residue - stage residue| over every point and both halves. A code that differs
# between model and stage fails, since the residues would then belong to other segments.
proc characterise::agreement {stage model} {
    if {[llength $stage] != [llength $model]} {
        error "[llength $stage] stage points against [llength $model] model points"
    }
    set worst 0.0
    set counts {}
    foreach point $stage record $model {
        lassign $point vin residue_a residue_b ones_a ones_b
        lassign $record n model_vin model_a model_b model_residue_a model_residue_b
        if {abs($vin - $model_vin) > 1e-6} {
            error "point $n: model input $model_vin against stage input $vin"
        }
        if {int($model_a) != $ones_a || int($model_b) != $ones_b} {
            error [format "point %d at %.4f V: model codes %d/%d, stage codes %d/%d" $n $vin [expr {int($model_a)}] [expr {int($model_b)}] $ones_a $ones_b]
        }
        foreach half {a b} ones [list $ones_a $ones_b] stage_residue [list $residue_a $residue_b] model_residue [list $model_residue_a $model_residue_b] {
            set error [expr {$model_residue - $stage_residue}]
            puts [format "agreement %s code %d at %+.4f V: stage %+.5f V, model %+.5f V, %+.3f mV" $half $ones $vin $stage_residue $model_residue [expr {1e3 * $error}]]
            dict incr counts $half,$ones
            set worst [expr {max($worst, abs($error))}]
        }
    }
    foreach half {a b} codes {8 9} {
        for {set code 0} {$code < $codes} {incr code} {
            if {![dict exists $counts $half,$code] || [dict get $counts $half,$code] < 3} {
                error "half $half segment $code has fewer than three agreement points"
            }
        }
    }
    return $worst
}
