# ROWS
# A row is one or more generator cells whose fingers share diffusions. Sources and drains land on
# metal 2 lines that run along the row over the diffusion, gates on lines above it; metal 3 columns
# join the rows and land on every line of their own net that they cross.
set ota_wires {}  ;# {net layer y x1 x2}
set ota_columns {}

proc snapped {value} {
    return [um [grid $value]]
}

# Segments are {stripe_nets gate_nets}; a gate net "-" ties a dummy finger to its outer stripe.
# Each line runs from its first to its last landing, or further to the columns in reach.
proc finger_row {name model w l segments x y reach sd_nets gate_nets} {
    global ota_wires
    set gap 0.6
    set stripes {}
    set fingers {}
    set k 0
    foreach segment $segments {
        lassign $segment nets gates
        set nf [llength $gates]
        if {[llength $nets] != $nf + 1} {error "$name: [llength $nets] stripes for $nf fingers"}
        set cell ${name}_$k
        box values [grid $x] [grid $y] [grid $x] [grid $y]
        magic::gencell sky130::sky130_fd_pr__$model $cell w $w l $l nf $nf guard 0 topc 1 botc 0 \
            full_metal 1 viasrc 100 viadrn 100 viagate 100
        select clear
        select cell $cell
        lassign [selected_box] bx1 by1 bx2 by2
        shift [expr {$x - $bx1}] [expr {$y - $by1}]
        select clear
        set bx2 [expr {$bx2 - $bx1 + $x}]
        set by2 [expr {$by2 - $by1 + $y}]
        set bx1 $x
        set by1 $y

        # Stripe and gate pad positions
        set middle [expr {($by1 + $by2) / 2.0}]
        lassign [metal1_in $bx1 [expr {$middle - 0.05}] $bx2 [expr {$middle + 0.05}]] s1 - s2 -
        set pitch [snapped [expr {($s2 - $s1 - 0.23) / $nf}]]
        set first [expr {$s1 + 0.115}]
        lassign [metal1_in [expr {$first - 0.05}] $by1 [expr {$first + 0.05}] $by2] - dy1 - dy2
        for {set i 0} {$i <= $nf} {incr i} {
            lappend stripes [list [expr {$first + $i * $pitch}] [lindex $nets $i]]
        }
        for {set j 0} {$j < $nf} {incr j} {
            set gx [expr {$first + ($j + 0.5) * $pitch}]
            set pad [metal1_in [expr {$gx - 0.05}] [expr {$dy2 + 0.01}] [expr {$gx + 0.05}] $by2]
            set outer [expr {$j == 0 ? $first : $first + $nf * $pitch}]
            lappend fingers [list $gx [lindex $gates $j] $pad $outer]
        }
        set x [expr {$bx2 + $gap}]
        incr k
    }

    # Source and drain lines
    set count [llength $sd_nets]
    set low [expr {$dy1 + 0.3}]
    set step [expr {$count > 1 ? ($dy2 - 0.3 - $low) / ($count - 1) : 0}]
    if {$count > 1 && $step < 0.46} {error "$name has no room for $count lines"}
    if {$count == 1} {set low [expr {($dy1 + $dy2) / 2.0}]}
    set lines [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set net [lindex $sd_nets $i]
        set ly [snapped [expr {$low + $i * $step}]]
        dict lappend lines $net $ly
        set xs [lmap stripe $stripes {expr {[lindex $stripe 1] eq $net ? [lindex $stripe 0] : [continue]}}]
        line $net $ly [concat $xs [dict_value $reach $net]]
    }
    foreach stripe $stripes {
        lassign $stripe sx net
        if {![dict exists $lines $net]} {error "$name has no line for $net"}
        foreach ly [dict get $lines $net] {
            via via1 $sx $ly {metal1 {0.26 0.32} metal2 {0.34 0.28}}
        }
    }

    # Gate lines
    set pad_top [tcl::mathfunc::max {*}[lmap finger $fingers {lindex $finger 2 3}]]
    set gate_lines [dict create]
    set gy [snapped [expr {$pad_top + 0.45}]]
    foreach net $gate_nets {
        dict set gate_lines $net $gy
        set xs [lmap finger $fingers {expr {[lindex $finger 1] eq $net ? [lindex $finger 0] : [continue]}}]
        line $net $gy [concat $xs [dict_value $reach $net]]
        set gy [expr {$gy + 0.5}]
    }
    foreach finger $fingers {
        lassign $finger gx net pad outer
        lassign $pad px1 py1 px2 py2
        if {$net eq "-"} {
            rect metal1 [expr {$outer - 0.115}] [expr {$dy2 - 0.3}] [expr {$outer + 0.115}] $py2
            rect metal1 [expr {min($outer, $gx)}] $py1 [expr {max($outer, $gx)}] $py2
        } else {
            set ly [dict get $gate_lines $net]
            rect metal1 [expr {$gx - 0.13}] $py1 [expr {$gx + 0.13}] $ly
            via via1 $gx $ly {metal1 {0.26 0.32} metal2 {0.34 0.28}}
        }
    }
    set top [expr {[llength $gate_nets] ? $gy - 0.5 + 0.16 : $pad_top}]
    return [dict create diffusion [list $dy1 $dy2] top $top lines $lines gates $gate_lines]
}

proc dict_value {dictionary key} {
    return [expr {[dict exists $dictionary $key] ? [dict get $dictionary $key] : {}}]
}

# Metal 2 line through the given points
proc line {net y xs} {
    global ota_wires
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    hwire metal2 $y $x1 $x2 0.28
    lappend ota_wires [list $net metal2 $y $x1 $x2]
}

# Width of a row before it is drawn
proc row_width {model l segments} {
    set extra [expr {[string match pfet* $model] ? 0.36 : 0.0}]
    set width [expr {0.6 * ([llength $segments] - 1)}]
    foreach segment $segments {
        set width [expr {$width + [llength [lindex $segment 1]] * ($l + 0.29) + 0.29 + $extra}]
    }
    return $width
}

# TAPS
# Substrate or well tap along a box 0.41 um across, with metal 1 on top. Contacts stop short of
# the ends by inset, so that a crossing tap keeps its own.
proc tap {kind net x1 y1 x2 y2 {inset 0.12}} {
    global ota_wires
    lassign [expr {$kind eq "p" ? {psd psc} : {nsd nsc}}] diffusion contact
    rect $diffusion $x1 $y1 $x2 $y2
    set cut [expr {$inset + 0.08}]
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + $inset}] [expr {$y - 0.085}] [expr {$x2 - $inset}] [expr {$y + 0.085}]
        rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
        rect mcon [expr {$x1 + $cut}] [expr {$y - 0.085}] [expr {$x2 - $cut}] [expr {$y + 0.085}]
        rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
        lappend ota_wires [list $net metal1 $y $x1 $x2]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$x - 0.085}] [expr {$y1 + $inset}] [expr {$x + 0.085}] [expr {$y2 - $inset}]
        rect locali [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
        rect mcon [expr {$x - 0.085}] [expr {$y1 + $cut}] [expr {$x + 0.085}] [expr {$y2 - $cut}]
        rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    }
}

proc tap_line {kind net x1 x2 y} {
    tap $kind $net $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
}

# Side of a ring between two tap lines
proc tap_side {kind net x y1 y2} {
    tap $kind $net [expr {$x - 0.205}] [expr {$y1 - 0.205}] [expr {$x + 0.205}] [expr {$y2 + 0.205}] 0.7
}

proc tap_ring {kind net x1 y1 x2 y2} {
    tap_line $kind $net $x1 $x2 $y1
    tap_line $kind $net $x1 $x2 $y2
    tap_side $kind $net $x1 $y1 $y2
    tap_side $kind $net $x2 $y1 $y2
}

# COLUMNS
proc column {net x y1 y2 {width 0.4}} {
    global ota_wires ota_columns
    foreach other $ota_columns {
        lassign $other ox oy1 oy2 onet owidth
        if {abs($ox - $x) < ($width + $owidth) / 2.0 + 0.299 && $y1 < $oy2 + 0.5 && $oy1 < $y2 + 0.5} {
            error "column $net at $x meets $onet"
        }
    }
    lappend ota_columns [list $x $y1 $y2 $net $width]
    vwire metal3 $x $y1 $y2 $width
    foreach wire $ota_wires {
        lassign $wire wire_net layer y wx1 wx2
        if {$wire_net ne $net || $y < $y1 - 0.01 || $y > $y2 + 0.01 || $x < $wx1 + 0.25 || $x > $wx2 - 0.25} continue
        if {$layer eq "metal2"} {
            via via2 $x $y {metal2 {0.45 0.28}}
        } else {
            via_stack $layer metal3 $x $y
        }
    }
}

# Horizontal metal 2 jog between two columns or terminals, with a via at each end
proc jog {net y x1 x2} {
    global ota_wires
    hwire metal2 $y $x1 $x2 0.28
    lappend ota_wires [list $net metal2 $y [expr {min($x1, $x2) - 0.3}] [expr {max($x1, $x2) + 0.3}]]
}

# RESISTORS
# A res_high_po bar laid east-west in its own substrate guard ring. Returns the two end pads and
# the ring's bounding box.
proc poly_bar {name l x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 1 l $l wmax 0 guard 1
    select clear
    select cell $name
    clockwise 90
    lassign [selected_box] bx1 by1 bx2 by2
    shift [expr {$x - $bx1}] [expr {$y - $by1}]
    select clear
    set bx2 [expr {$bx2 - $bx1 + $x}]
    set by2 [expr {$by2 - $by1 + $y}]
    set cy [expr {($y + $by2) / 2.0}]
    set west [metal1_in $x [expr {$cy - 0.05}] [expr {$x + 4.0}] [expr {$cy + 0.05}]]
    set east [metal1_in [expr {$bx2 - 4.0}] [expr {$cy - 0.05}] $bx2 [expr {$cy + 0.05}]]
    return [dict create west $west east $east box [list $x $y $bx2 $by2]]
}

# Metal 1 over the ring's north and south sides, for the columns
proc ring_metal {net box} {
    global ota_wires
    lassign $box x1 y1 x2 y2
    foreach y [list [expr {$y1 + 0.265}] [expr {$y2 - 0.265}]] {
        rect mcon [expr {$x1 + 0.6}] [expr {$y - 0.085}] [expr {$x2 - 0.6}] [expr {$y + 0.085}]
        rect metal1 [expr {$x1 + 0.54}] [expr {$y - 0.115}] [expr {$x2 - 0.54}] [expr {$y + 0.115}]
        lappend ota_wires [list $net metal1 $y [expr {$x1 + 0.54}] [expr {$x2 - 0.54}]]
    }
}

proc pad_centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# AMPLIFIER
# Rows from south to north: sinks (two rows), NMOS cascodes, input pair in its own well, tail,
# loads, PMOS cascodes. The bias resistors lie along the south and north edges, the CMFB
# capacitors and reset switch in the east column.
proc draw_ota {} {
    global ota_wires ota_columns
    set ota_wires {}
    set ota_columns {}
    make_cell mdac_a_ota
    set width 52.8
    set span {1.5 38.5}
    set centre 20.0

    # Column positions, which the lines of each net must reach. The supply column at 36.9 keeps
    # OUTP and OUTN apart.
    set reach [dict create CASN_REF 1.9 CASP_REF 1.9 VSS {4.3 36.9} VDD {4.3 36.9} VBN 5.1 VCASN 5.9 \
        VCASP 6.7 CMI 7.5 INP 8.4 INN 9.2 TAIL {12.0 16.0 24.0 28.0} FOLDP 18.0 FOLDN 22.0 \
        LOADN 18.0 LOADP 22.0 IBIAS 34.4 OUTN 36.0 OUTP 37.8]

    # SINK ROWS
    # MNB1 and MNB3 at the west end. The second row swaps the two sinks, so that both share one
    # centre along the rows.
    set sinks_a {VBN VSS FOLDP VSS FOLDN VSS FOLDP VSS FOLDN VSS FOLDP VSS FOLDN}
    set sinks_b {VCASP VSS FOLDN VSS FOLDP VSS FOLDN VSS FOLDP VSS FOLDN VSS FOLDP}
    set vbn_gates [lrepeat 12 VBN]

    # Resistor of the NMOS cascode bias along the south edge
    set rcn [poly_bar XRCN 46 0.4 0.4]
    lassign [dict get $rcn box] - - - ring_top
    ring_metal VSS [dict get $rcn box]

    set y [expr {$ring_top + 0.5}]
    set rows [dict create]
    foreach {name stripes} [list N1A $sinks_a N1B $sinks_b] {
        set segments [list [list $stripes $vbn_gates]]
        set x [expr {$centre - [row_width nfet_01v8 2 $segments] / 2.0}]
        set row [finger_row $name nfet_01v8 4 2 $segments $x $y $reach \
            [list VSS FOLDP [lindex $stripes 0] FOLDN VSS] {VBN}]
        dict set rows $name $row
        set tap_y [expr {[dict get $row top] + 0.5}]
        tap_line p VSS {*}$span $tap_y
        set y [expr {$tap_y + 0.6}]
    }

    # NMOS CASCODES
    # MNC1 in two halves around MNC2; the replica MNB2 at the west end
    set half_p {FOLDP OUTN FOLDP OUTN FOLDP OUTN}
    set segments [list \
        [list {CASN_REF VCASN CASN_REF} {VCASN VCASN}] \
        [list $half_p [lrepeat 5 VCASN]] \
        [list {FOLDN OUTP FOLDN OUTP FOLDN OUTP FOLDN OUTP FOLDN OUTP FOLDN} [lrepeat 10 VCASN]] \
        [list [lreverse $half_p] [lrepeat 5 VCASN]]]
    set x [expr {$centre - [row_width nfet_01v8 1.2 $segments] / 2.0}]
    set row [finger_row N2 nfet_01v8 4.8 1.2 $segments $x $y $reach {FOLDP CASN_REF FOLDN OUTN VCASN OUTP} {VCASN}]
    dict set rows N2 $row
    set tap_y [expr {[dict get $row top] + 0.5}]
    tap_line p VSS {*}$span $tap_y

    # INPUT PAIR
    # Common centroid ABBA ABBA ABBA with a dummy finger at each end, in a well of its own tied to
    # TAIL, inside an n-tap ring and a substrate ring.
    set stripes {TAIL TAIL}
    set gates {-}
    foreach unit [split ABBAABBAABBA {}] {
        lappend stripes [expr {$unit eq "A" ? "FOLDP" : "FOLDN"}] TAIL
        lappend gates {*}[lrepeat 2 [expr {$unit eq "A" ? "INP" : "INN"}]]
    }
    lappend stripes TAIL
    lappend gates -
    set segments [list [list $stripes $gates]]
    set pair_width [row_width pfet_01v8_lvt 0.35 $segments]
    set pair_x [expr {$centre - $pair_width / 2.0}]
    set ring_x1 [expr {$pair_x - 0.6}]
    set ring_x2 [expr {$pair_x + $pair_width + 0.6}]
    set well_y1 [expr {$tap_y + 0.205 + 0.3}]
    set ring_y1 [expr {$well_y1 + 0.18 + 0.205}]
    set y [expr {$ring_y1 + 0.205 + 0.3}]
    set pair_reach $reach
    dict lappend pair_reach TAIL $ring_x1 $ring_x2
    set row [finger_row P3 pfet_01v8_lvt 5 0.35 $segments $pair_x $y $pair_reach {TAIL FOLDP TAIL FOLDN TAIL} {INP INN}]
    dict set rows P3 $row
    set ring_y2 [expr {[dict get $row top] + 0.5}]
    tap_ring n TAIL $ring_x1 $ring_y1 $ring_x2 $ring_y2
    set well_y2 [expr {$ring_y2 + 0.205 + 0.18}]
    rect nwell [expr {$ring_x1 - 0.385}] $well_y1 [expr {$ring_x2 + 0.385}] $well_y2
    foreach ly [dict get $row lines TAIL] {
        foreach rx [list $ring_x1 $ring_x2] {via via1 $rx $ly {metal1 {0.26 0.32} metal2 {0.34 0.28}}}
    }
    set guard_y2 [expr {$well_y2 + 0.3 + 0.205}]
    set guard_x1 [expr {$ring_x1 - 0.385 - 0.3 - 0.205}]
    set guard_x2 [expr {$ring_x2 + 0.385 + 0.3 + 0.205}]
    tap_line p VSS {*}$span $guard_y2
    tap_side p VSS $guard_x1 $tap_y $guard_y2
    tap_side p VSS $guard_x2 $tap_y $guard_y2

    # TAIL AND LOADS
    # One well for every PMOS whose body is VDD, with a tap line under each row
    set vdd_well_y1 [expr {$well_y2 + 1.3}]
    set tap_y [expr {$vdd_well_y1 + 0.18 + 0.205}]
    tap_line n VDD {*}$span $tap_y
    set y [expr {$tap_y + 0.205 + 0.3}]

    # Tail with MPB in its middle
    set stripes {VDD VDD}
    set gates {-}
    foreach unit [split TTTTTTBTTTTTT {}] {
        lappend stripes [expr {$unit eq "T" ? "TAIL" : "IBIAS"}] VDD
        lappend gates IBIAS IBIAS
    }
    lappend stripes VDD
    lappend gates -
    set segments [list [list $stripes $gates]]
    set x [expr {$centre - [row_width pfet_01v8_lvt 1 $segments] / 2.0}]
    set row [finger_row P1T pfet_01v8_lvt 12 1 $segments $x $y $reach \
        {VDD TAIL VDD TAIL IBIAS VDD TAIL VDD TAIL VDD} {IBIAS}]
    dict set rows P1T $row
    set tap_y [expr {[dict get $row top] + 0.5}]
    tap_line n VDD {*}$span $tap_y
    set y [expr {$tap_y + 0.205 + 0.3}]

    # Loads MPL1 (A) and MPL2 (B) share one centroid; MPB2 (X) and MPB3 (Y) between them
    set stripes {VDD VDD}
    set gates {-}
    foreach unit [split ABBAAXBYBABA {}] {
        lappend stripes [dict get {A LOADN B LOADP X VBN Y VCASN} $unit] VDD
        lappend gates {*}[lrepeat 2 [expr {$unit in {A B} ? "CMI" : "IBIAS"}]]
    }
    lappend stripes VDD
    lappend gates -
    set segments [list [list $stripes $gates]]
    set x [expr {$centre - [row_width pfet_01v8_lvt 1 $segments] / 2.0}]
    set row [finger_row P1L pfet_01v8_lvt 12 1 $segments $x $y $reach \
        {VDD LOADN VDD LOADP VBN VCASN LOADN VDD LOADP VDD} {CMI IBIAS}]
    dict set rows P1L $row
    set tap_y [expr {[dict get $row top] + 0.5}]
    tap_line n VDD {*}$span $tap_y
    set y [expr {$tap_y + 0.205 + 0.3}]

    # PMOS CASCODES
    set half_n {LOADN OUTN LOADN OUTN LOADN OUTN}
    set segments [list \
        [list {CASP_REF VCASP CASP_REF} {VCASP VCASP}] \
        [list $half_n [lrepeat 5 VCASP]] \
        [list {LOADP OUTP LOADP OUTP LOADP OUTP LOADP OUTP LOADP OUTP LOADP} [lrepeat 10 VCASP]] \
        [list [lreverse $half_n] [lrepeat 5 VCASP]]]
    set x [expr {$centre - [row_width pfet_01v8_lvt 0.8 $segments] / 2.0}]
    set row [finger_row P2 pfet_01v8_lvt 9.6 0.8 $segments $x $y $reach \
        {OUTN CASP_REF OUTP LOADN VCASP LOADP} {VCASP}]
    dict set rows P2 $row
    set tap_y [expr {[dict get $row top] + 0.5}]
    tap_line n VDD {*}$span $tap_y
    set vdd_well_y2 [expr {$tap_y + 0.205 + 0.18}]
    rect nwell [expr {[lindex $span 0] - 0.3}] $vdd_well_y1 [expr {[lindex $span 1] + 0.3}] $vdd_well_y2

    # Resistor of the PMOS cascode bias along the north edge
    set rcp [poly_bar XRCP 36 0.4 [expr {$vdd_well_y2 + 0.6}]]
    ring_metal VSS [dict get $rcp box]
    set height [expr {[lindex [dict get $rcp box] 3] + 0.5}]

    # Resistor ends: CASN_REF and CASP_REF to the west columns, the other ends to the supply columns
    foreach {bar net} [list $rcn CASN_REF $rcp CASP_REF] {
        lassign [dict get $bar west] px1 - px2 -
        lappend ota_wires [list $net metal1 [lindex [pad_centre [dict get $bar west]] 1] $px1 $px2]
    }
    foreach {bar net} [list $rcn VSS $rcp VDD] {
        lassign [pad_centre [dict get $bar east]] px py
        via via1 $px $py
        jog $net $py [expr {[lindex [dict get $reach $net] end] - 0.3}] $px
    }

    # CMFB RESET SWITCH
    # XMR with its source on the tail row's IBIAS line and its body on a VDD line, both carried east
    set mr [fet XMR pfet_01v8_lvt 1 0.35 39.4 38.0]
    lassign [pad_centre [dict get $mr left]] lx ly
    set ibias_y [lindex [dict get $rows P1T lines IBIAS] 0]
    select clear
    select cell XMR
    shift 0 [snapped [expr {$ibias_y - $ly}]]
    select clear
    set mr [dict map {key box} $mr {
        lassign $box x1 y1 x2 y2
        list $x1 [expr {$y1 + $ibias_y - $ly}] $x2 [expr {$y2 + $ibias_y - $ly}]
    }]

    lassign [dict get $mr left] - - lx2 -
    hwire metal2 $ibias_y [dict get $reach IBIAS] $lx2 0.28
    via via1 [expr {$lx2 - 0.115}] $ibias_y {metal1 {0.26 0.32} metal2 {0.34 0.28}}
    lassign [dict get $mr body] bx1 - bx2 -
    set body_y [lindex [dict get $rows P1T lines VDD] 2]
    hwire metal2 $body_y [lindex [dict get $reach VDD] end] $bx2 0.28
    via via1 [expr {($bx1 + $bx2) / 2.0}] $body_y {metal1 {0.26 0.32} metal2 {0.34 0.28}}
    rect nwell [lindex $span 1] $vdd_well_y1 [lindex [dict get $mr bbox] 2] $vdd_well_y2

    # Gate up over the ring to the PH1B column
    lassign [dict get $mr gate] gx1 gy1 gx2 gy2
    set ph1b_x [expr {($gx1 + $gx2) / 2.0}]
    set ph1b_y [expr {[lindex [dict get $mr bbox] 3] + 0.45}]
    vwire metal1 $ph1b_x $gy1 $ph1b_y 0.26
    via_stack metal1 metal3 $ph1b_x $ph1b_y

    # CMFB CAPACITORS
    # Bottom plates (OUTP, OUTN) face west on their metal 4 strips, top plates (CMO) join on a
    # metal 4 bar along the east edge that runs down to the drain of XMR.
    set cmo_x [expr {$width - 1.6}]
    set caps [dict create]
    foreach {name net y} {XCSP OUTP 53.5 XCSN OUTN 63.5} {
        dict set caps $net [sense_cap $name 41.2 $y]
        lassign [dict get $caps $net top] tx1 ty1 tx2 ty2
        rect metal4 [expr {$tx2 - 0.5}] [expr {($ty1 + $ty2) / 2.0 - 0.5}] [expr {$cmo_x + 0.4}] [expr {($ty1 + $ty2) / 2.0 + 0.5}]
    }
    lassign [dict get $mr right] rx1 ry1 rx2 ry2
    set cmo_y [expr {$ibias_y - 0.5}]
    via via1 [expr {($rx1 + $rx2) / 2.0}] $cmo_y {metal1 {0.26 0.32} metal2 {0.34 0.28}}
    hwire metal2 $cmo_y [expr {($rx1 + $rx2) / 2.0}] $cmo_x 0.28
    via_stack metal2 metal4 $cmo_x $cmo_y
    set pin_y [expr {$height - 0.3}]
    vwire metal4 $cmo_x $cmo_y [expr {$pin_y + 0.3}] 0.8
    via via3 $cmo_x $pin_y

    # OUTPUTS
    # Metal 3 columns from the NMOS cascodes to the PMOS cascodes, metal 4 to the capacitors and pins
    set out_x [dict filter $reach key OUT*]
    set out_pin_y {OUTN 30.0 OUTP 33.0}
    dict for {net x} $out_x {
        lassign [dict get $caps $net strip] sx1 sy1 sx2 sy2
        set y [expr {($sy1 + $sy2) / 2.0}]
        via via3 $x $y
        hwire metal4 $y $x $sx2 0.8
        set y [dict get $out_pin_y $net]
        via via3 $x $y
        hwire metal4 $y $x $width 0.8
    }

    # INPUTS
    # INP arrives on metal 4, INN on metal 5, each dropping to its gate line west of the pair
    set inp_y 27.5
    set inn_y 31.0
    set inp_x [dict get $reach INP]
    set inn_x [dict get $reach INN]
    hwire metal4 $inp_y 0 $inp_x 0.8
    via via3 $inp_x $inp_y
    vwire metal3 $inp_x $inp_y [dict get $rows P3 gates INP] 0.4
    via via2 $inp_x [dict get $rows P3 gates INP] {metal2 {0.45 0.28}}
    hwire metal5 $inn_y 0 $inn_x 1.7
    via_stack metal5 metal3 $inn_x $inn_y
    vwire metal3 $inn_x $inn_y [dict get $rows P3 gates INN] 0.4
    via via2 $inn_x [dict get $rows P3 gates INN] {metal2 {0.45 0.28}}

    # COLUMNS
    set top_tap [expr {$vdd_well_y2 - 0.385}]
    set vss_top [expr {$guard_y2 + 0.3}]
    set vdd_bottom [expr {$vdd_well_y1 + 0.2}]
    set ranges [dict create \
        CASN_REF {1.0 N2} VBN {N1A P1L} VCASN {N2 P1L} VCASP {N1B P2} CMI {P1L top} IBIAS {P1T top} \
        FOLDP {N1A P3} FOLDN {N1A P3} TAIL {P3 P1T} LOADN {P1L P2} LOADP {P1L P2}]
    foreach net {OUTN OUTP} {
        lassign [dict get $caps $net strip] - sy1 - sy2
        set high [tcl::mathfunc::max {*}[dict get $rows P2 lines $net]]
        dict set ranges $net [list N2 [expr {max($high, ($sy1 + $sy2) / 2.0) + 0.3}]]
    }
    dict for {net range} $ranges {
        set ends {}
        foreach {end side} [list [lindex $range 0] 0 [lindex $range 1] 1] {
            if {[string is double $end]} {
                lappend ends $end
            } elseif {$end eq "top"} {
                lappend ends $height
            } else {
                # Lowest or highest line of the net in that row
                set row [dict get $rows $end]
                set ys [concat [dict_value [dict get $row lines] $net] [dict_value [dict get $row gates] $net]]
                lappend ends [expr {$side ? [tcl::mathfunc::max {*}$ys] : [tcl::mathfunc::min {*}$ys]}]
            }
        }
        foreach x [dict get $reach $net] {column $net $x {*}$ends}
    }
    column CASP_REF 1.9 [lindex [dict get $rows P2 lines CASP_REF] 0] [expr {$height - 1.0}]
    column PH1B $ph1b_x $ph1b_y $height
    foreach x [dict get $reach VSS] {
        column VSS $x 0 $vss_top 0.6
        column VDD $x $vdd_bottom [expr {$x > 30 ? $height : $top_tap + 0.2}] 0.6
    }

    # PINS
    set pins [dict create]
    foreach {net x} [list CMI 7.5 IBIAS 34.4 PH1B $ph1b_x VDD [lindex [dict get $reach VDD] end] CMO $cmo_x] {
        set half [expr {$net eq "VDD" ? 0.3 : 0.2}]
        dict set pins $net [list metal3 [expr {$x - $half}] [expr {$height - 0.6}] [expr {$x + $half}] $height]
    }
    dict set pins VSS [list metal3 4.0 0 4.6 0.6]
    dict for {net y} $out_pin_y {
        dict set pins $net [list metal4 [expr {$width - 0.8}] [expr {$y - 0.4}] $width [expr {$y + 0.4}]]
    }
    dict set pins INP [list metal4 0 [expr {$inp_y - 0.4}] 0.8 [expr {$inp_y + 0.4}]]
    dict set pins INN [list metal5 0 [expr {$inn_y - 0.85}] 1.7 [expr {$inn_y + 0.85}]]
    dict for {net box} $pins {
        set box [list [lindex $box 0] {*}[lmap value [lrange $box 1 end] {snapped $value}]]
        dict set pins $net $box
        pin $net {*}$box
    }
    rect comment 0 0 $width $height
    return $pins
}

# Sense capacitor mirrored so that its bottom-plate strip faces west, lower left corner at (x, y)
proc sense_cap {name x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 7.07 l 7.07
    select clear
    select cell $name
    sideways
    lassign [selected_box] bx1 by1 bx2 by2
    shift [expr {$x - $bx1}] [expr {$y - $by1}]
    select clear
    set x2 [expr {$bx2 - $bx1 + $x}]
    set y2 [expr {$by2 - $by1 + $y}]
    select clear
    box values [grid $x] [grid $y] [grid [expr {$x + 0.6}]] [grid $y2]
    select area metal4
    set strip [selected_box]
    select clear
    box values [grid [expr {$x + 2.0}]] [grid $y] [grid $x2] [grid $y2]
    select area metal4
    set top [selected_box]
    select clear
    return [dict create strip $strip top $top box [list $x $y $x2 $y2]]
}

