# BOOTSTRAP DRIVER
# Two device rows with their tracks under them and the boost capacitor to the east. The switch row
# brings IN and GATE to the west edge; the logic row brings the clocks and supplies to the north edge.
set boot_switch_tracks {
    VSS 0 IN 1 boost_bottom 2 boost_top 3 VDD 4 GATE 5 kill_mid 6 discharge 7 hold 8 pass_gate 9 enable 10
}
set boot_logic_tracks {
    VSS 0 VDD 1 PH1 2 PH1B 3 enable 4 discharge 5 kill_mid 6 hold 7 pass_gate 8 stack_a 9 stack_b 9
}

# W=8 and W=16 switches as 4 um fingers, so that both rows fit beside the capacitor
set boot_switches {
    {XMkill_a nfet_01v8 4 0.15 kill_mid discharge VSS VSS n}
    {XMkill_b nfet_01v8 4 0.15 VSS discharge kill_mid VSS n}
    {XMcascode_a nfet_01v8 4 0.15 kill_mid VDD GATE VSS n}
    {XMcascode_b nfet_01v8 4 0.15 GATE VDD kill_mid VSS n}
    {XMcascode_c nfet_01v8 4 0.15 kill_mid VDD GATE VSS n}
    {XMcascode_d nfet_01v8 4 0.15 GATE VDD kill_mid VSS n}
    {XMinput nfet_01v8 4 0.15 IN GATE boost_bottom VSS n}
    {XMbottom_a nfet_01v8 4 0.15 boost_bottom hold VSS VSS n}
    {XMbottom_b nfet_01v8 4 0.15 VSS hold boost_bottom VSS n}
    {XMenable nfet_01v8 1 0.15 boost_bottom enable pass_gate VSS n}
    {XMfollow nfet_01v8 1 0.15 pass_gate GATE boost_bottom VSS n}
    {XMtop_a pfet_01v8 3 0.15 GATE pass_gate boost_top boost_top p}
    {XMtop_b pfet_01v8 3 0.15 boost_top pass_gate GATE boost_top p}
    {XMprecharge pfet_01v8 2 0.15 VDD GATE boost_top boost_top p}
}

set boot_logic {
    {discharge_MPA pfet_01v8 5 0.15 stack_a PH1 VDD VDD p}
    {discharge_MPB pfet_01v8 5 0.15 discharge enable stack_a VDD p}
    {enable_MPA pfet_01v8 5 0.15 VDD PH1B stack_b VDD p}
    {enable_MPB pfet_01v8 5 0.15 stack_b discharge enable VDD p}
    {hold_MP pfet_01v8 2 0.15 hold kill_mid VDD VDD p}
    {XMrelease pfet_01v8 1 0.15 VDD enable pass_gate VDD p}
    {XMkeep pfet_01v8 0.42 0.15 kill_mid discharge VDD VDD p}
    {discharge_MNA nfet_01v8 2 0.15 discharge PH1 VSS VSS n}
    {discharge_MNB nfet_01v8 2 0.15 VSS enable discharge VSS n}
    {enable_MNA nfet_01v8 2 0.15 enable PH1B VSS VSS n}
    {enable_MNB nfet_01v8 2 0.15 VSS discharge enable VSS n}
    {hold_MN nfet_01v8 1 0.15 hold kill_mid VSS VSS n}
}

proc draw_bootstrap {} {
    global boot_switch_tracks boot_logic_tracks boot_switches boot_logic
    make_cell mdac_a_bootstrap
    set west 1.5

    # ROWS
    set switch_base 0.5
    set switch_y [expr {[track_y $switch_base [tcl::mathfunc::max {*}[dict values $boot_switch_tracks]]] + 0.42}]
    lassign [device_row $boot_switches $west $switch_y $boot_switch_tracks $switch_base] switch_landings switch_east
    select top cell
    set switch_top [um [lindex [box values] 3]]
    set logic_base [expr {$switch_top + 0.5}]
    set logic_y [expr {[track_y $logic_base [tcl::mathfunc::max {*}[dict values $boot_logic_tracks]]] + 0.42}]
    lassign [device_row $boot_logic $west $logic_y $boot_logic_tracks $logic_base] logic_landings logic_east
    select top cell
    set top [expr {[um [lindex [box values] 3]] + 0.3}]

    # BOOST CAPACITOR
    # The top plate (boost_top) leaves west on metal 4 to a via that keeps its metal 3 1.34 um from
    # the capacitor (capm.11); the bottom plate (boost_bottom) joins on metal 3.
    set side 22.2
    set bottom_x [expr {$switch_east + 3.4}]
    set cap [mim XCboost $side 0 0]
    lassign [dict get $cap bottom] bx1 by1 bx2 by2
    select clear
    select cell XCboost
    shift [expr {$bottom_x - $bx1}] [expr {0.5 - $by1}]
    select clear
    set dx [expr {$bottom_x - $bx1}]
    set dy [expr {0.5 - $by1}]
    lassign [dict get $cap top] tx1 ty1 tx2 ty2
    set tx1 [expr {$tx1 + $dx}]
    set plate_x1 [expr {$bottom_x + 0.2}]
    set east [expr {$bx2 + $dx + 0.4}]
    set top [expr {max($top, $by2 + $dy + 0.4)}]

    set boost_top_x [expr {$plate_x1 - 1.34 - 0.25 - 0.1}]
    set boost_top_y [track_y $switch_base [dict get $boot_switch_tracks boost_top]]
    hwire metal4 $boost_top_y $boost_top_x [expr {$tx1 + 1.0}] 0.6
    via via3 $boost_top_x $boost_top_y
    via via2 $boost_top_x $boost_top_y {metal2 {0.45 0.28}}
    set boost_bottom_x [expr {$boost_top_x - 0.9}]
    set boost_bottom_y [track_y $switch_base [dict get $boot_switch_tracks boost_bottom]]
    set join_y [expr {$switch_top - 1.0}]
    via via2 $boost_bottom_x $boost_bottom_y {metal2 {0.45 0.28}}
    vwire metal3 $boost_bottom_x $boost_bottom_y $join_y 0.4
    hwire metal3 $join_y [expr {$boost_bottom_x - 0.2}] [expr {$bottom_x + 0.5}] 0.4

    # TRACKS
    # Columns between the rows, then the spans of both track sets
    set columns {discharge 4.6 VDD 8.2 kill_mid 11.0 VSS 17.4 hold 19.2 enable 22.3 pass_gate 24.4}
    set pins_north {PH1 2.6 PH1B 6.9 VDD 9.8 VSS 15.8}
    foreach {landings tracks base extra} [list \
        $switch_landings $boot_switch_tracks $switch_base [list boost_top $boost_top_x boost_bottom $boost_bottom_x IN 0.35 GATE 0.35] \
        $logic_landings $boot_logic_tracks $logic_base $pins_north] {
        set spans [dict create]
        dict for {net xs} $landings {
            set xs [concat $xs [lmap {name x} [concat $columns $extra] {expr {$name eq $net ? $x : [continue]}}]]
            dict set spans $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]]
        }
        draw_tracks $tracks $base $spans
    }
    foreach {net x} $columns {
        set low [track_y $switch_base [dict get $boot_switch_tracks $net]]
        set high [track_y $logic_base [dict get $boot_logic_tracks $net]]
        via via2 $x $low {metal2 {0.45 0.28}}
        via via2 $x $high {metal2 {0.45 0.28}}
        vwire metal3 $x $low $high 0.4
    }

    # PINS
    set pins [dict create]
    foreach {net x} $pins_north {
        set y [track_y $logic_base [dict get $boot_logic_tracks $net]]
        via via2 $x $y {metal2 {0.45 0.28}}
        vwire metal3 $x $y $top 0.4
        dict set pins $net [list metal3 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] $top]
    }
    foreach net {IN GATE} {
        set y [track_y $switch_base [dict get $boot_switch_tracks $net]]
        via via2 0.35 $y {metal2 {0.45 0.28}}
        dict set pins $net [list metal3 0 [expr {$y - 0.3}] 0.7 [expr {$y + 0.3}]]
    }
    dict for {net box} $pins {
        set box [list [lindex $box 0] {*}[lmap value [lrange $box 1 end] {um [grid $value]}]]
        dict set pins $net $box
        pin $net {*}$box
    }
    rect comment 0 0 $east $top
    return $pins
}
