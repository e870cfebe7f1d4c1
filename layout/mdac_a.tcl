# UNITS AND PRIMITIVES
# Coordinates in um, on Magic's 5 nm grid
units internal
snap internal

proc grid {x} {
    return [expr {int(round($x * 200.0))}]
}

proc um {n} {
    return [expr {$n / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Wires by centre line
proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Via cuts and landing pads (width, height), lower metal first
set via_rules {
    mcon {cut 0.17 below {locali 0.17 0.17} above {metal1 0.3 0.3}}
    via1 {cut 0.26 below {metal1 0.32 0.32} above {metal2 0.32 0.32}}
    via2 {cut 0.28 below {metal2 0.38 0.38} above {metal3 0.38 0.38}}
    via3 {cut 0.32 below {metal3 0.5 0.5} above {metal4 0.42 0.42}}
    via4 {cut 1.18 below {metal4 1.5 1.5} above {metal5 1.7 1.7}}
}

# Pads may be overridden, on a track {metal2 {0.45 0.28}}
proc via {kind x y {pads {}}} {
    global via_rules
    set rule [dict get $via_rules $kind]
    foreach side {below above} {
        lassign [dict get $rule $side] layer w h
        if {[dict exists $pads $layer]} {lassign [dict get $pads $layer] w h}
        rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    }
    set h [expr {[dict get $rule cut] / 2.0}]
    rect $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

set metal_order {locali metal1 metal2 metal3 metal4 metal5}
set via_above {locali mcon metal1 via1 metal2 via2 metal3 via3 metal4 via4}

# Magic's name of a metal (li, m2, met3)
proc metal {name} {
    global metal_order
    if {[regexp {^(li|li1|locali)$} $name]} {return locali}
    if {[regexp {^(?:m|met|metal)([1-5])$} $name -> n]} {return metal$n}
    error "$name is no metal"
}

# Via stack between two metals
proc via_stack {from to x y {pads {}}} {
    global metal_order via_above
    set i [lsearch $metal_order [metal $from]]
    set j [lsearch $metal_order [metal $to]]
    if {$i > $j} {lassign [list $j $i] i j}
    for {set k $i} {$k < $j} {incr k} {
        via [dict get $via_above [lindex $metal_order $k]] $x $y $pads
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make
}

# Inner net name, for extraction and probes
proc tag {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

proc make_cell {name} {
    load $name
    box values 0 0 0 0
}

proc place {cell instance x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell
    identify $instance
}

proc selected_box {} {
    return [lmap n [select bbox] {um $n}]
}

# Selection move in um
proc shift {dx dy} {
    if {$dx > 0} {move e [grid $dx]} elseif {$dx < 0} {move w [grid [expr {-$dx}]]}
    if {$dy > 0} {move n [grid $dy]} elseif {$dy < 0} {move s [grid [expr {-$dy}]]}
}

# Device terminal search
proc metal1_in {x1 y1 x2 y2} {
    select clear
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    select area metal1
    set found [selected_box]
    select clear
    return $found
}

# TRANSISTORS
# Each device is the kit's generator output with its own guard ring, gate contact on top only and
# metal 1 on the right side of the ring for the body. Returns its geometry in um.
proc fet {name model w l x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 \
        topc 1 botc 0 viagr 100 viagl 0 viagt 0 viagb 0
    select clear
    select cell $name
    lassign [selected_box] bx1 by1 bx2 by2
    select clear

    # To the requested corner
    set dx [expr {$x - $bx1}]
    set dy [expr {$y - $by1}]
    if {abs($dx) > 0.001 || abs($dy) > 0.001} {
        select cell $name
        shift $dx $dy
        select clear
        lassign [list [expr {$bx1 + $dx}] [expr {$by1 + $dy}] [expr {$bx2 + $dx}] [expr {$by2 + $dy}]] bx1 by1 bx2 by2
    }
    set cx [expr {($bx1 + $bx2) / 2.0}]

    set gate [metal1_in [expr {$cx - 0.05}] $by1 [expr {$cx + 0.05}] $by2]
    set top [expr {[lindex $gate 1] - 0.03}]
    set left [metal1_in $bx1 $by1 [expr {$cx - 0.05}] $top]
    set right [metal1_in [expr {$cx + 0.05}] $by1 [expr {$cx + 0.5}] $top]
    set body [metal1_in [expr {$cx + 0.55}] $by1 $bx2 $by2]
    return [dict create bbox [list $bx1 $by1 $bx2 $by2] gate $gate left $left right $right body $body]
}

# DEVICE ROW
# Devices stand side by side on a common bottom line. Every terminal drops on metal 1 into the
# channel below and lands on the metal 2 track of its net. Returns {net {x ...}} of the landings.
set track_pitch 0.46  ;# every pad on a track is 0.28 um high, so neighbours keep 0.18 um
set track_width 0.28
set wire_width 0.23

proc track_y {base index} {
    global track_pitch
    return [expr {$base + $index * $track_pitch}]
}

proc land {net x tracks base} {
    set y [track_y $base [dict get $tracks $net]]
    via via1 $x $y [list metal1 {0.26 0.32} metal2 {0.34 0.28}]
    return $y
}

proc device_row {devices x y tracks base} {
    global wire_width
    set landings [dict create]
    set previous {}
    set groups [dict create]
    foreach device $devices {
        lassign $device name model w l left gate right body group
        # 0.7 um between groups for the well rules
        if {$previous ne {}} {
            set x [expr {$x + ($group eq $previous ? 0.1 : 0.7)}]
        }
        set geometry [fet $name $model $w $l $x $y]
        lassign [dict get $geometry bbox] bx1 by1 bx2 by2
        dict lappend groups $group [dict get $geometry bbox]
        set x $bx2
        set previous $group

        # Gate over the ring's left side
        lassign [dict get $geometry gate] gx1 gy1 gx2 gy2
        lassign [dict get $geometry left] lx1 ly1 lx2 ly2
        set column [expr {$lx1 - 0.2 - $wire_width / 2.0}]
        set cx [expr {($gx1 + $gx2) / 2.0}]
        rect metal1 [expr {$column - $wire_width / 2.0}] $gy1 [expr {$cx + 0.1}] $gy2
        set ty [land $gate $column $tracks $base]
        vwire metal1 $column $ty $gy2 $wire_width
        dict lappend landings $gate $column

        # Diffusions and body
        foreach {terminal net} [list left $left right $right body $body] {
            lassign [dict get $geometry $terminal] tx1 ty1 tx2 ty2
            set column [expr {($tx1 + $tx2) / 2.0}]
            set yt [land $net $column $tracks $base]
            vwire metal1 $column $yt $ty2 [expr {$tx2 - $tx1}]
            dict lappend landings $net $column
        }
    }

    # One well per p group
    dict for {group boxes} $groups {
        if {![string match p* $group]} continue
        set x1 [lindex [lindex $boxes 0] 0]
        set x2 [lindex [lindex $boxes end] 2]
        set y1 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]]
        set y2 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]
        rect nwell $x1 $y1 $x2 $y2
    }
    return [list $landings $x]
}

# Line clear of the others
proc clear_of {y lines} {
    foreach other $lines {
        if {abs($other - $y) < 0.49} {return 0}
    }
    return 1
}

# Track segments, checked for overlaps
proc draw_tracks {tracks base spans} {
    global track_width
    set taken [dict create]
    dict for {net span} $spans {
        lassign $span x1 x2
        set index [dict get $tracks $net]
        if {[dict exists $taken $index]} {
            foreach other [dict get $taken $index] {
                lassign $other o1 o2 name
                if {$x1 < $o2 + 0.3 && $o1 < $x2 + 0.3} {
                    error "tracks of $net and $name overlap on track $index"
                }
            }
        }
        dict lappend taken $index [list $x1 $x2 $net]
        hwire metal2 [track_y $base $index] $x1 $x2 $track_width
    }
}

# DAC SLICE
# One dac_unit (scale 1) or dac_half (scale 0.5) without its capacitors: the reference select logic,
# the reference switches and the sampling switches in one row, tracks below, buses on metal 3 across.
set slice_height 13.1  ;# fourteen tracks under a 4 um reference switch
set slice_base 0.5
set slice_tracks {
    VSS 0 VDD 1 PH2 2 DEC 3 D 4 BSP 4 DB 5 INP 5 high_n 6 BSN 6 low_n 7 INN 7 high 8 low 9
    mid_a_h 10 mid_a_l 10 VREFP 10 mid_b_h 11 mid_b_l 11 VREFN 11 BOTP 12 BOTN 13
}

proc draw_slice {cell scale} {
    global slice_height slice_base slice_tracks
    make_cell $cell
    set reference [expr {4 * $scale}]
    set switch [expr {2 * $scale}]
    set devices [list \
        {high_MPC pfet_01v8 1 0.15 VDD D high_n VDD p_logic} \
        {high_MPB pfet_01v8 1 0.15 high_n DEC VDD VDD p_logic} \
        {high_MPA pfet_01v8 1 0.15 VDD PH2 high_n VDD p_logic} \
        {high_inv_MP pfet_01v8 2 0.15 VDD high_n high VDD p_logic} \
        {low_inv_MP pfet_01v8 2 0.15 low low_n VDD VDD p_logic} \
        {low_MPA pfet_01v8 1 0.15 low_n PH2 VDD VDD p_logic} \
        {low_MPB pfet_01v8 1 0.15 VDD DEC low_n VDD p_logic} \
        {low_MPC pfet_01v8 1 0.15 low_n DB VDD VDD p_logic} \
        {high_MNC nfet_01v8 1.5 0.15 VSS D mid_b_h VSS n_logic} \
        {high_MNB nfet_01v8 1.5 0.15 mid_b_h DEC mid_a_h VSS n_logic} \
        {high_MNA nfet_01v8 1.5 0.15 mid_a_h PH2 high_n VSS n_logic} \
        {high_inv_MN nfet_01v8 1 0.15 VSS high_n high VSS n_logic} \
        {low_inv_MN nfet_01v8 1 0.15 low low_n VSS VSS n_logic} \
        {low_MNA nfet_01v8 1.5 0.15 low_n PH2 mid_a_l VSS n_logic} \
        {low_MNB nfet_01v8 1.5 0.15 mid_a_l DEC mid_b_l VSS n_logic} \
        {low_MNC nfet_01v8 1.5 0.15 mid_b_l DB VSS VSS n_logic} \
        [list MHIGH_P pfet_01v8_lvt $reference 0.35 VREFP high_n BOTP VREFP p_reference] \
        [list MHIGH_N pfet_01v8_lvt $reference 0.35 VREFP low_n BOTN VREFP p_reference] \
        [list MLOW_P nfet_01v8_lvt $switch 0.15 VREFN low BOTP VSS n_reference] \
        [list MLOW_N nfet_01v8_lvt $switch 0.15 VREFN high BOTN VSS n_reference] \
        [list MSAMPLE_P nfet_01v8 $switch 0.15 INP BSP BOTP VSS n_sample] \
        [list MSAMPLE_N nfet_01v8 $switch 0.15 INN BSN BOTN VSS n_sample] \
    ]
    lassign [device_row $devices 1.2 6.9 $slice_tracks $slice_base] landings east
    select top cell
    if {[um [lindex [box values] 3]] > $slice_height} {error "$cell is taller than a slice"}

    set spans [dict create]
    dict for {net xs} $landings {
        dict set spans $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.17}] [expr {[tcl::mathfunc::max {*}$xs] + 0.17}]]
    }

    # Buses: net, centre, width
    set buses [list \
        VDD [expr {[lindex [dict get $landings VDD] 0] + 2.0}] 0.8 \
        PH2 [expr {[lindex [dict get $landings PH2] 0] + 3.5}] 0.5 \
        VSS [lindex [dict get $landings VSS] 4] 0.8 \
        VREFP [lindex [dict get $landings VREFP] 1] 0.8 \
        VREFN [lindex [dict get $landings VREFN] 1] 0.8 \
        BSP [expr {$east + 1.0}] 0.5 \
        INP [expr {$east + 2.0}] 0.8 \
        INN [expr {$east + 3.1}] 0.8 \
        BSN [expr {$east + 4.1}] 0.5 \
    ]
    set width [expr {$east + 5.6}]

    # Track extents
    foreach net {VSS VDD PH2} {dict set spans $net [list 0 $width]}
    foreach net {D DB DEC} {dict set spans $net [list 0 [lindex [dict get $spans $net] 1]]}
    foreach net {BOTP BOTN} {dict set spans $net [list [lindex [dict get $spans $net] 0] $width]}
    foreach {net x w} $buses {
        lassign [dict get $spans $net] x1 x2
        dict set spans $net [list [expr {min($x1, $x - 0.25)}] [expr {max($x2, $x + 0.25)}]]
    }
    draw_tracks $slice_tracks $slice_base $spans

    foreach {net x w} $buses {
        vwire metal3 $x 0 $slice_height $w
        via via2 $x [track_y $slice_base [dict get $slice_tracks $net]] {metal2 {0.45 0.28}}
    }
    return [dict create width $width buses $buses]
}

# CAPACITORS
# A MIM unit placed with its capacitor, not its cell, centred on (x, y), so that every unit of a group
# shares the array's centroid whatever its size. Returns the plate boxes in um.
proc mim {name w x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    select clear
    select cell $name
    lassign [selected_box] bx1 by1 bx2 by2
    set dx [expr {$x - ($bx1 + 0.2 + $w / 2.0)}]
    set dy [expr {$y - ($by1 + $by2) / 2.0}]
    shift $dx $dy
    select clear
    set bottom [list [expr {$bx1 + $dx}] [expr {$by1 + $dy}] [expr {$bx2 + $dx}] [expr {$by2 + $dy}]]
    lassign $bottom bx1 by1 bx2 by2

    select clear
    box values [grid [expr {$x - $w / 2.0}]] [grid [expr {$y - $w / 2.0}]] [grid [expr {$x + $w / 2.0}]] [grid [expr {$y + $w / 2.0}]]
    select area metal4
    set top [selected_box]
    select clear
    box values [grid [expr {$bx2 - 0.6}]] [grid $by1] [grid $bx2] [grid $by2]
    select area metal4
    set strip [selected_box]
    select clear

    # Bottom-plate via column, clear of the capacitor
    set contact [expr {($x + $w / 2.0 + [lindex $strip 0]) / 2.0}]
    return [dict create bottom $bottom top $top strip $strip contact $contact]
}

# CAPACITOR ARRAY
# Core of 5 x 5 places inside a ring of dummies, centred on y = 0, north row first. Pk and Nk are the
# two capacitors of dac_unit k, at places mirrored through the centre; HPk and HNk are those of
# dac_half k, FP and FN the feedback units and D the dummies. Every group's centroid is the centre.
set array_pattern {
    {N7  P5  P1  P2  N4}
    {N6  HN1 FN  HP1 N3}
    {D   FP  D   FP  D}
    {P3  HP2 FN  HN2 P6}
    {P4  N2  N1  N5  P7}
}
set pitch_x 9.98  ;# plate spacing 1.2 um, over the 1.34 um rule from capacitor to unrelated metal 3
set pitch_y 8.92  ;# room for a summing-node bus between rows
set unit_side 6.92
set half_side 4.85

proc array_code {i j} {
    global array_pattern
    if {abs($i) == 3 || abs($j) == 3} {return D}
    return [lindex [lindex $array_pattern [expr {2 - $j}]] [expr {$i + 2}]]
}

# Top net, bottom net and size
proc array_nets {code} {
    switch -regexp -matchvar match -- $code {
        {^P(\d)$} {return [list SUMP BOTP[lindex $match 1] unit]}
        {^N(\d)$} {return [list SUMN BOTN[lindex $match 1] unit]}
        {^HP(\d)$} {return [list SUMP BOTPH[lindex $match 1] half]}
        {^HN(\d)$} {return [list SUMN BOTNH[lindex $match 1] half]}
        {^FP$} {return [list SUMP FBP unit]}
        {^FN$} {return [list SUMN FBN unit]}
        default {return [list VSS VSS unit]}
    }
}

# Channel k lies between rows k and k + 1; the summing-node buses alternate in them, so every row
# has a bus of each side next to it.
proc channel_net {k} {
    return [expr {($k + 3) % 2 == 0 ? "SUMP" : "SUMN"}]
}

proc draw_array {xa} {
    global pitch_x pitch_y unit_side half_side
    set caps [dict create]
    set buses [dict create]
    set contacts {}
    for {set j -3} {$j <= 3} {incr j} {
        for {set i -3} {$i <= 3} {incr i} {
            set code [array_code $i $j]
            lassign [array_nets $code] top bottom size
            set x [expr {$xa + $i * $pitch_x}]
            set y [expr {$j * $pitch_y}]
            set side [expr {$size eq "half" ? $half_side : $unit_side}]
            set name [string map {- m} "C_${i}_${j}"]
            set cap [mim $name $side $x $y]
            dict set cap x $x
            dict set cap y $y
            dict set caps $i,$j $cap
            lassign [dict get $cap top] tx1 ty1 tx2 ty2
            lassign [dict get $cap strip] sx1 sy1 sx2 sy2
            lassign [dict get $cap bottom] bx1 by1 bx2 by2

            if {$code eq "D"} {
                # Shorted dummy
                rect metal4 [expr {$tx2 - 0.2}] [expr {$y - 0.5}] [expr {$sx1 + 0.2}] [expr {$y + 0.5}]
            } else {
                # Top plate to its bus
                set k [expr {[channel_net [expr {$j - 1}]] eq $top ? $j - 1 : $j}]
                set bus_y [expr {($k + 0.5) * $pitch_y}]
                set edge [expr {$k < $j ? $ty1 + 0.1 : $ty2 - 0.1}]
                vwire metal4 $x $edge $bus_y 1.0
                if {![dict exists $buses $k] || [dict get $buses $k] > $x - 0.5} {
                    dict set buses $k [expr {$x - 0.5}]
                }
            }
            lappend contacts [list $bottom [dict get $cap contact] [expr {$by1 + 0.35}] [expr {$by2 - 0.35}] $i $j]
        }
    }

    # Centroid check
    set sums [dict create]
    dict for {place cap} $caps {
        lassign [split $place ,] i j
        regsub {\d+$} [array_code $i $j] {} group
        if {$group eq "D"} continue
        dict lappend sums $group [list $i $j]
    }
    dict for {group places} $sums {
        if {[tcl::mathop::+ {*}[lmap p $places {lindex $p 0}]] != 0 || [tcl::mathop::+ {*}[lmap p $places {lindex $p 1}]] != 0} {
            error "group $group is off the array's centre"
        }
    }

    # Dummy ring on metal 3
    for {set n -3} {$n < 3} {incr n} {
        foreach {a b} [list $n,-3 [expr {$n + 1}],-3 $n,3 [expr {$n + 1}],3] {
            set y [dict get $caps $a y]
            rect metal3 [lindex [dict get $caps $a bottom] 2] [expr {$y - 0.5}] [lindex [dict get $caps $b bottom] 0] [expr {$y + 0.5}]
        }
        foreach {a b} [list -3,$n -3,[expr {$n + 1}] 3,$n 3,[expr {$n + 1}]] {
            set x [dict get $caps $a x]
            rect metal3 [expr {$x - 0.5}] [lindex [dict get $caps $a bottom] 3] [expr {$x + 0.5}] [lindex [dict get $caps $b bottom] 1]
        }
    }
    foreach {a b} {-3,0 -2,0 2,0 3,0} {
        set y [dict get $caps $a y]
        rect metal3 [lindex [dict get $caps $a bottom] 2] [expr {$y - 0.5}] [lindex [dict get $caps $b bottom] 0] [expr {$y + 0.5}]
    }

    set east [lindex [dict get $caps 3,0 bottom] 2]
    set west [lindex [dict get $caps -3,0 bottom] 0]
    set north [lindex [dict get $caps 0,3 bottom] 3]
    return [dict create caps $caps buses $buses contacts $contacts east $east west $west north $north]
}

# PARTS AND STRAPS
# The OTA and bootstrap procedures return each pin as {layer x1 y1 x2 y2} in their cell's own um.
# A strap leaves a pin through a via stack at the pin's centre and runs straight out of the cell.
proc pin_centre {box} {
    lassign $box layer x1 y1 x2 y2
    return [list $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Pins of a placed cell
proc placed_pins {pins bbox x y mirrored} {
    lassign $bbox cx1 cy1 cx2 cy2
    set result [dict create]
    dict for {name box} $pins {
        lassign $box layer x1 y1 x2 y2
        set px1 [expr {$x + $x1 - $cx1}]
        set px2 [expr {$x + $x2 - $cx1}]
        if {$mirrored} {
            set py1 [expr {$y + $cy2 - $y2}]
            set py2 [expr {$y + $cy2 - $y1}]
        } else {
            set py1 [expr {$y + $y1 - $cy1}]
            set py2 [expr {$y + $y2 - $cy1}]
        }
        dict set result $name [list $layer $px1 $py1 $px2 $py2]
    }
    return $result
}

# Pin edges that the straps expect
proc check_edges {cell pins bbox edges} {
    lassign $bbox cx1 cy1 cx2 cy2
    dict for {name sides} $edges {
        if {![dict exists $pins $name]} {error "$cell has no pin $name"}
        lassign [dict get $pins $name] layer x1 y1 x2 y2
        set found {}
        if {$x1 - $cx1 < 1.0} {lappend found west}
        if {$cx2 - $x2 < 1.0} {lappend found east}
        if {$cy2 - $y2 < 1.0} {lappend found north}
        if {$y1 - $cy1 < 1.0} {lappend found south}
        set on_edge 0
        foreach side $sides {
            if {$side in $found} {set on_edge 1}
        }
        if {!$on_edge} {error "pin $name of $cell must lie on its [join $sides { or }] edge"}
    }
}

# Part placement by its lower left corner
proc place_part {cell instance pins bbox x y mirrored} {
    place $cell $instance $x $y
    if {$mirrored} {
        select clear
        select cell $instance
        upsidedown
        lassign [selected_box] bx1 by1
        shift [expr {$x - $bx1}] [expr {$y - $by1}]
        select clear
    }
    select cell $instance
    lassign [selected_box] bx1 by1
    select clear
    if {abs($bx1 - $x) > 0.01 || abs($by1 - $y) > 0.01} {error "$instance did not land at $x $y"}
    return [placed_pins $pins $bbox $x $y $mirrored]
}

proc cell_bbox {cell} {
    load $cell
    select top cell
    set found [lmap n [box values] {um $n}]
    select clear
    return $found
}

# Metal 3 drop from a pin to a line
proc drop {box layer y width} {
    lassign [pin_centre $box] pin_layer x py
    via_stack $pin_layer metal3 $x $py
    vwire metal3 $x $py $y $width
    if {$layer ne "metal3"} {via_stack metal3 $layer $x $y}
    return $x
}

# ASSEMBLY
# West to east: slices, junction, array with a bootstrap driver above and below, collectors and
# reset switches, OTA, hold switches. Supply and clock streets run along the north and south edges.
proc draw_mdac_a {} {
    global slice_height slice_base slice_tracks pitch_y track_pitch track_width

    # PARTS
    set ota_pins [draw_ota]
    set ota_box [cell_bbox mdac_a_ota]
    check_edges mdac_a_ota $ota_pins $ota_box {
        INP west INN west OUTP east OUTN east IBIAS north CMO north CMI north
        PH1B {north south} VDD {north south} VSS {north south}
    }
    set boot_pins [draw_bootstrap]
    set boot_box [cell_bbox mdac_a_bootstrap]
    check_edges mdac_a_bootstrap $boot_pins $boot_box {IN west GATE west PH1 north PH1B north VDD north VSS north}
    if {abs([lindex [pin_centre [dict get $boot_pins IN]] 2] - [lindex [pin_centre [dict get $boot_pins GATE]] 2]) < 1.5} {
        error "the bootstrap's IN and GATE pins must lie 1.5 um apart"
    }
    set unit [draw_slice mdac_a_slice 1]
    set half [draw_slice mdac_a_half_slice 0.5]
    if {[dict get $unit buses] ne [dict get $half buses]} {error "the two slices differ in their buses"}
    set slice_width [dict get $unit width]
    set buses [dict create]
    foreach {net x w} [dict get $unit buses] {dict set buses $net [list $x $w]}
    make_cell mdac_a

    # SLICES
    set slices {U1 U2 U3 U4 U5 U6 U7 H1 H2}
    set column_top [expr {[llength $slices] * $slice_height / 2.0}]
    set exits [dict create]
    set slice_y [dict create]
    foreach name $slices {
        set k [lsearch $slices $name]
        set y [expr {$column_top - ($k + 1) * $slice_height}]
        dict set slice_y $name $y
        set cell [expr {[string match H* $name] ? "mdac_a_half_slice" : "mdac_a_slice"}]
        place $cell X$name 0 $y
        set suffix [string range $name 1 end]
        set half_suffix [expr {[string match H* $name] ? "H$suffix" : $suffix}]
        dict set exits BOTP$half_suffix [expr {$y + $slice_base + [dict get $slice_tracks BOTP] * $track_pitch}]
        dict set exits BOTN$half_suffix [expr {$y + $slice_base + [dict get $slice_tracks BOTN] * $track_pitch}]
    }

    # Ring ground from the middle slice
    dict set exits VSS [expr {[dict get $slice_y U5] + $slice_base}]

    # JUNCTION
    # Each bottom-plate net leaves its slice on metal 2, turns on its own metal 3 column and enters
    # the array on metal 2 under its row. No two horizontal lines share a height.
    set nets [dict keys $exits]
    set junction_west [expr {$slice_width + 0.8}]
    set columns [dict create]
    set n 0
    foreach net $nets {
        dict set columns $net [expr {$junction_west + 0.4 + $n * 0.8}]
        incr n
    }
    set array_west [expr {$junction_west + $n * 0.8 + 1.2}]

    # ARRAY
    set xa [expr {$array_west + 33.6}]
    set array [draw_array $xa]
    if {abs([dict get $array west] - $array_west) > 0.01} {error "array west edge moved"}
    set array_east [dict get $array east]

    # Wires under the rows
    set runs [dict create]
    foreach contact [dict get $array contacts] {
        lassign $contact net x low high i j
        if {$net eq "VSS" && ($j != 0 || $i > 0)} continue
        dict lappend runs $net,$j [list $x $low $high]
    }

    # Heights, narrowest plates first
    set taken [dict values $exits]
    set wire_y [dict create]
    set order {}
    dict for {key plates} $runs {
        set low [tcl::mathfunc::max {*}[lmap p $plates {lindex $p 1}]]
        set high [tcl::mathfunc::min {*}[lmap p $plates {lindex $p 2}]]
        lappend order [list $key [expr {$high - $low}] $low $high]
    }
    foreach run [lsort -real -index 1 $order] {
        lassign $run key room low high
        set row [lindex [split $key ,] 1]
        set chosen {}
        foreach step {0 -1 1 -2 2 -3 3 -4 4 -5 5 -6 6} {
            set y [expr {$row * $pitch_y + $step * 0.5}]
            if {$y >= $low && $y <= $high && [clear_of $y $taken]} {
                set chosen $y
                break
            }
        }
        if {$chosen eq {}} {error "no room under row $row for [lindex [split $key ,] 0]"}
        lappend taken $chosen
        dict set wire_y $key $chosen
    }

    set feedback_n [expr {$array_east + 1.0}]
    set feedback_p [expr {$array_east + 2.0}]
    set entry [dict create]
    dict for {key plates} $runs {
        lassign [split $key ,] net row
        set y [dict get $wire_y $key]
        set xs [lmap p $plates {lindex $p 0}]
        if {$net in {FBP FBN}} {
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [expr {$net eq "FBP" ? $feedback_p : $feedback_n}]
        } else {
            set x1 [dict get $columns $net]
            set x2 [tcl::mathfunc::max {*}$xs]
            dict set entry $net $y
        }
        hwire metal2 $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $track_width
        foreach x $xs {via via2 $x $y {metal2 {0.45 0.28}}}
    }

    # Exits and columns
    dict for {net y_exit} $exits {
        set x [dict get $columns $net]
        set y_entry [dict get $entry $net]
        hwire metal2 $y_exit [expr {$slice_width - 0.1}] [expr {$x + 0.2}] $track_width
        via via2 $x $y_exit {metal2 {0.45 0.28}}
        via via2 $x $y_entry {metal2 {0.45 0.28}}
        vwire metal3 $x $y_exit $y_entry 0.4
    }

    # BOOTSTRAP DRIVERS
    # Upper driver and mirrored lower one
    set array_north [dict get $array north]
    set boot_height [expr {[lindex $boot_box 3] - [lindex $boot_box 1]}]
    if {[lindex $boot_box 2] - [lindex $boot_box 0] > $array_east - $array_west} {
        error "the bootstrap cell is wider than the capacitor array"
    }
    set boot_y [expr {$array_north + 2.5}]
    set boot_p [place_part mdac_a_bootstrap XBOOTP $boot_pins $boot_box $array_west $boot_y 0]
    set boot_n [place_part mdac_a_bootstrap XBOOTN $boot_pins $boot_box $array_west [expr {-$boot_y - $boot_height}] 1]

    # STREETS
    set ota_height [expr {[lindex $ota_box 3] - [lindex $ota_box 1]}]
    set ota_width [expr {[lindex $ota_box 2] - [lindex $ota_box 0]}]
    set reset_base [expr {3 * $pitch_y + 1.8}]
    set fb_route [expr {max($ota_height / 2.0 + 2.0, $reset_base + 8.0)}]
    set street [expr {max($boot_y + $boot_height, $column_top, $fb_route) + 1.5}]
    set street_lines {VSS {0.5 1.0} VDD {2.0 1.0} PH1 {3.3 0.5} PH1B {4.3 0.5}}
    set north_edge [expr {$street + 5.3}]
    set west_edge -4.6
    set west_lines {VSS {-0.8 0.6} VDD {-1.8 0.6} PH1 {-2.8 0.4} PH1B {-3.6 0.4}}
    set line_y [dict create]
    foreach side {1 -1} {
        dict for {net line} $street_lines {
            dict set line_y $net,$side [expr {$side * ($street + [lindex $line 0])}]
        }
    }

    # SLICE BUSES
    # Supplies to both streets, references and PH2 to pins
    foreach net {VDD VSS} {
        lassign [dict get $buses $net] x w
        foreach side {1 -1} {
            set y [dict get $line_y $net,$side]
            vwire metal3 $x [expr {$side * $column_top}] $y $w
            via via2 $x $y
        }
    }
    foreach net {PH2 VREFP VREFN} {
        lassign [dict get $buses $net] x w
        vwire metal3 $x $column_top $north_edge $w
        pin $net metal3 [expr {$x - $w / 2.0}] [expr {$north_edge - 0.5}] [expr {$x + $w / 2.0}] $north_edge
    }
    lassign [dict get $buses PH2] x w
    pin PH2B metal3 [expr {$x + 1.0}] [expr {$north_edge - 0.6}] [expr {$x + 1.5}] $north_edge

    # Inputs and boosted gates on metal 4
    foreach {boot input gate side} [list $boot_p INP BSP 1 $boot_n INN BSN -1] {
        foreach {pin_name net} [list IN $input GATE $gate] {
            lassign [pin_centre [dict get $boot $pin_name]] layer px py
            via_stack $layer metal4 $px $py
            lassign [dict get $buses $net] x w
            set end [expr {$net eq $input ? $west_edge : $x - 0.3}]
            hwire metal4 $py $end $px 0.6
            if {$side * $py > $column_top} {vwire metal3 $x [expr {$side * $column_top}] $py $w}
            via via3 $x $py
            if {$net eq $input} {
                pin $net metal4 $west_edge [expr {$py - 0.3}] [expr {$west_edge + 0.5}] [expr {$py + 0.3}]
            } else {
                tag $net metal4 [expr {$x + 2.0}] $py
            }
        }
        foreach net {PH1 PH1B VDD VSS} {
            drop [dict get $boot $net] metal2 [dict get $line_y $net,$side] 0.4
        }
    }

    # SUMMING-NODE COLLECTORS
    # P buses end on metal 5, N buses pass under it to metal 4
    set collect_p [expr {$array_east + 4.0}]
    set collect_n [expr {$array_east + 7.0}]
    set ends {SUMP {} SUMN {}}
    dict for {k start} [dict get $array buses] {
        set net [channel_net $k]
        set y [expr {($k + 0.5) * $pitch_y}]
        set x [expr {$net eq "SUMP" ? $collect_p + 0.75 : $collect_n + 0.5}]
        hwire metal4 $y $start $x 0.8
        if {$net eq "SUMP"} {via via4 $collect_p $y}
        dict lappend ends $net $y
    }
    tag SUMP metal4 [expr {$collect_p - 2.0}] [lindex [dict get $ends SUMP] 0]
    tag SUMN metal4 [expr {$collect_n - 2.0}] [lindex [dict get $ends SUMN] 0]

    # RESET SWITCHES
    set reset_tracks {SUMP 0 SUMN 1 VCMI 2 VSS 3 PH1E 4}  ;# PH1E furthest from the summing nodes
    set devices {
        {MTP nfet_01v8 1 0.15 SUMP PH1E VCMI VSS n}
        {MTN nfet_01v8 1 0.15 SUMN PH1E VCMI VSS n}
    }
    lassign [device_row $devices [expr {$array_east + 2.6}] [expr {$reset_base + 5 * $track_pitch + 0.5}] $reset_tracks $reset_base] landings reset_east
    set verticals [dict create PH1E [expr {$reset_east + 1.5}] VCMI [expr {$reset_east + 2.3}] VSS [expr {$reset_east + 3.1}]]
    set spans [dict create]
    dict for {net xs} $landings {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.17}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.17}]
        if {[dict exists $verticals $net]} {set x2 [expr {[dict get $verticals $net] + 0.25}]}
        if {$net eq "SUMP"} {set x2 [expr {max($x2, $collect_p + 0.3)}]}
        if {$net eq "SUMN"} {set x2 [expr {max($x2, $collect_n + 0.3)}]}
        dict set spans $net [list $x1 $x2]
    }
    draw_tracks $reset_tracks $reset_base $spans
    set sump_track [track_y $reset_base [dict get $reset_tracks SUMP]]
    set sumn_track [track_y $reset_base [dict get $reset_tracks SUMN]]
    dict for {net x} $verticals {
        set y [track_y $reset_base [dict get $reset_tracks $net]]
        via via2 $x $y {metal2 {0.45 0.28}}
        if {$net eq "VSS"} {
            vwire metal3 $x $y [dict get $line_y VSS,1] 0.6
            via via2 $x [dict get $line_y VSS,1]
        } else {
            vwire metal3 $x $y $north_edge 0.4
            pin $net metal3 [expr {$x - 0.2}] [expr {$north_edge - 0.5}] [expr {$x + 0.2}] $north_edge
        }
    }

    # OTA
    set ota_x [expr {$collect_n + 12.0}]
    set ota [place_part mdac_a_ota XOTA $ota_pins $ota_box $ota_x [expr {-$ota_height / 2.0}] 0]

    # SUMN to INP on metal 4, SUMP to INN on metal 5
    lassign [pin_centre [dict get $ota INP]] layer px y_inp
    lassign [pin_centre [dict get $ota INN]] layer_inn qx y_inn
    if {abs($y_inp - $y_inn) < 2.5 || max($y_inp, $y_inn) > $reset_base - 2.0} {
        error "the OTA's inputs must lie 2.5 um apart and below [expr {$reset_base - 2.0}] um"
    }
    set sumn_low [tcl::mathfunc::min {*}[dict get $ends SUMN] $y_inp]
    set sump_low [tcl::mathfunc::min {*}[dict get $ends SUMP] $y_inn]
    vwire metal4 $collect_n $sumn_low $sumn_track 1.0
    via_stack metal4 metal2 $collect_n $sumn_track {metal2 {0.45 0.28}}
    rect metal5 [expr {$collect_p - 0.8}] [expr {$sump_low - 0.8}] [expr {$collect_p + 0.8}] [expr {$sump_track + 0.8}]
    via_stack metal5 metal2 $collect_p $sump_track {metal2 {0.45 0.28}}
    hwire metal4 $y_inp $collect_n $px 1.0
    via_stack $layer metal4 $px $y_inp
    hwire metal5 $y_inn $collect_p $qx 1.6
    via_stack $layer_inn metal5 $qx $y_inn

    # OTA bias, clock and supplies
    foreach net {IBIAS CMO CMI PH1B VDD VSS} {
        set box [dict get $ota $net]
        set side [expr {[lindex $box 2] > 0 ? 1 : -1}]
        if {$net in {IBIAS CMO CMI}} {
            set x [drop $box metal3 $north_edge 0.4]
            pin $net metal3 [expr {$x - 0.2}] [expr {$north_edge - 0.5}] [expr {$x + 0.2}] $north_edge
        } else {
            drop $box metal2 [dict get $line_y $net,$side] 0.6
        }
    }

    # OUTPUT HOLD SWITCHES
    set hold_west [expr {$ota_x + $ota_width + 3.0}]
    set hold_base -6.0
    set hold_tracks {VSS 0 VDD 1 PH1 2 PH1B 3 VCM 4 OUTP 5 OUTN 6}
    set devices {
        {MHNP nfet_01v8_lvt 2 0.15 OUTP PH1 VCM VSS n}
        {MHPP pfet_01v8_lvt 4 0.35 VCM PH1B OUTP VDD p}
        {MHPN pfet_01v8_lvt 4 0.35 OUTN PH1B VCM VDD p}
        {MHNN nfet_01v8_lvt 2 0.15 VCM PH1 OUTN VSS n}
    }
    lassign [device_row $devices $hold_west [expr {$hold_base + 7 * $track_pitch + 0.5}] $hold_tracks $hold_base] landings hold_east
    set verticals [dict create OUTP [expr {$hold_west - 2.0}] OUTN [expr {$hold_west - 1.2}] \
        VSS [expr {$hold_east + 0.9}] VDD [expr {$hold_east + 2.0}] PH1 [expr {$hold_east + 3.0}] \
        PH1B [expr {$hold_east + 3.8}] VCM [expr {$hold_east + 4.6}]]
    set east_edge [expr {$hold_east + 5.6}]
    set spans [dict create]
    dict for {net xs} $landings {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.17}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.17}]
        set x [dict get $verticals $net]
        set spans_net [list [expr {min($x1, $x - 0.25)}] [expr {max($x2, $x + 0.25)}]]
        if {$net in {OUTP OUTN}} {lset spans_net 1 $east_edge}
        dict set spans $net $spans_net
    }
    draw_tracks $hold_tracks $hold_base $spans
    foreach net {OUTP OUTN} {
        set y [track_y $hold_base [dict get $hold_tracks $net]]
        pin $net metal2 [expr {$east_edge - 0.5}] [expr {$y - 0.14}] $east_edge [expr {$y + 0.14}]
        lassign [pin_centre [dict get $ota $net]] layer px py
        set x [dict get $verticals $net]
        via_stack $layer metal4 $px $py
        hwire metal4 $py $px $x 0.6
        via via3 $x $py
        vwire metal3 $x $py $y 0.4
        via via2 $x $y {metal2 {0.45 0.28}}
    }
    foreach net {VSS VDD PH1 PH1B VCM} {
        set x [dict get $verticals $net]
        set y [track_y $hold_base [dict get $hold_tracks $net]]
        via via2 $x $y {metal2 {0.45 0.28}}
        if {$net eq "VCM"} {
            vwire metal3 $x $y $north_edge 0.4
            pin VCM metal3 [expr {$x - 0.2}] [expr {$north_edge - 0.5}] [expr {$x + 0.2}] $north_edge
        } else {
            set top [dict get $line_y $net,1]
            vwire metal3 $x $y $top [expr {$net in {VDD VSS} ? 0.6 : 0.4}]
            via via2 $x $top
        }
    }

    # FEEDBACK PINS
    # Feedback plates round the OTA to the east edge, next to the outputs that the level above
    # joins them to
    set fbp_y [dict get $wire_y FBP,0]
    vwire metal3 $feedback_p $fbp_y $fb_route 0.4
    via via2 $feedback_p $fbp_y {metal2 {0.45 0.28}}
    via via2 $feedback_p $fb_route
    hwire metal2 $fb_route $feedback_p $east_edge 0.4
    pin FBP metal2 [expr {$east_edge - 0.5}] [expr {$fb_route - 0.2}] $east_edge [expr {$fb_route + 0.2}]
    set fbn_high [dict get $wire_y FBN,1]
    vwire metal3 $feedback_n $fbn_high [expr {-$fb_route}] 0.4
    foreach row {1 -1} {via via2 $feedback_n [dict get $wire_y FBN,$row] {metal2 {0.45 0.28}}}
    via via2 $feedback_n [expr {-$fb_route}]
    hwire metal2 [expr {-$fb_route}] $feedback_n $east_edge 0.4
    pin FBN metal2 [expr {$east_edge - 0.5}] [expr {-$fb_route - 0.2}] $east_edge [expr {-$fb_route + 0.2}]

    # STREET LINES AND WEST JOINS
    foreach side {1 -1} {
        dict for {net line} $street_lines {
            hwire metal2 [dict get $line_y $net,$side] $west_edge $east_edge [lindex $line 1]
        }
    }
    dict for {net line} $west_lines {
        lassign $line x w
        set north [dict get $line_y $net,1]
        set south [dict get $line_y $net,-1]
        vwire metal3 $x $south $north $w
        via via2 $x $north
        via via2 $x $south
        set width [lindex [dict get $street_lines $net] 1]
        pin $net metal2 $west_edge [expr {$north - $width / 2.0}] [expr {$west_edge + 0.5}] [expr {$north + $width / 2.0}]
    }

    # SLICE INPUTS
    # Unit decisions from the west edge, half selects tied off
    set ties {H1 {D VDD DB VSS DEC VDD} H2 {D VSS DB VDD DEC VDD}}
    dict for {name y} $slice_y {
        foreach net {D DB DEC} {
            set ty [expr {$y + $slice_base + [dict get $slice_tracks $net] * $track_pitch}]
            if {[dict exists $ties $name]} {
                set supply [dict get $ties $name $net]
                set x [lindex [dict get $west_lines $supply] 0]
                hwire metal2 $ty [expr {$x - 0.25}] 0.1 $track_width
                via via2 $x $ty {metal2 {0.45 0.28}}
            } else {
                hwire metal2 $ty $west_edge 0.1 $track_width
                pin $net[string range $name 1 end] metal2 $west_edge [expr {$ty - 0.14}] [expr {$west_edge + 0.5}] [expr {$ty + 0.14}]
            }
        }
    }
    return [dict create west $west_edge east $east_edge north $north_edge south [expr {-$north_edge}]]
}

# MAIN
# The OTA and the bootstrap driver come from their own scripts unless a caller has defined them.
set here [file dirname [file normalize [info script]]]
if {![info exists gds_path]} {set gds_path build/layout/mdac_a.gds}
if {[catch {
    foreach part {ota bootstrap} {
        if {[info procs draw_$part] eq {}} {source [file join $here $part.tcl]}
    }
    draw_mdac_a
    load mdac_a
    select top cell
    # Magic drops the resistor implant from a GDS written after a full DRC, so it is written first.
    file mkdir [file dirname $gds_path]
    gds write $gds_path
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
} message]} {
    puts stderr "mdac_a: $message"
    exit 1
}
puts "mdac_a: $errors Magic DRC errors, written to $gds_path"
if {$errors > 0} {
    puts [drc listall why]
    exit 1
}
quit -noprompt
