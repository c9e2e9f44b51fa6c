# ----------------------------------------------------------------------------
# miller_ota.tcl  Magic layout of the two-stage Miller op-amp
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/miller_ota.tcl
# Run from the project's root. SIZING and BUILD override the input and the output folder.
random seed 20261221
drc off

set library     [file join [file dirname [info script]] lib place.tcl]
set sizing_file [expr {[info exists env(SIZING)] ? $env(SIZING) : "design/miller_ota/sizing.json"}]
set build       [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]

if {[catch {source $library} message]} {
    puts stderr "miller_ota.tcl: $library: $message"
    puts stderr $errorInfo
    exit 1
}

if {[catch {read_sizing $sizing_file} message]} {
    puts stderr "miller_ota.tcl: $sizing_file: $message"
    exit 1
}

# ---- draw ------------------------------------------------------------------
if {[catch {
    load $CELL
    box values 0 0 0 0

    # The first stage (load mirror, input pair, tail source with the reference
    # diode) stands on the left inside one p+ ring; the second stage (M6, M7)
    # stands on the right, past a corridor that carries the shielded CC_A
    # spine. Rows from the bottom: NMOS on VSS, the pair on TAIL, PMOS on VDD.
    split_parts M6 2 16
    split_parts M7 3 48
    set second [list {*}$PARTS(M6) {*}$PARTS(M7)]
    set outside [lmap name $second {list [list plain [list $name] [dict get $DEV($name) b]]}]

    # Load mirror: two rows, ABBAAB over BAABBA in units of two fingers.
    set load_fingers [dict get $DEV(M3) fingers]
    if {[matched M3 M4 4]} {
        set half [expr {$load_fingers / 2}]
        set inside [list [list [list shared M3M4_1 VSS [interdigitated_segments M3 M4 $half]]] \
                         [list [list shared M3M4_2 VSS [interdigitated_segments M4 M3 $half]]]]
    } else {
        set inside [list [list {plain {M3 M4} VSS}]]
    }

    # Input pair: a 2-D common centroid (ABBA over BAAB) when its finger count
    # splits into four even segments, otherwise two plain devices.
    set pair_fingers [dict get $DEV(M1) fingers]
    if {[matched M1 M2 4] && $pair_fingers >= 8} {
        lassign [centroid_segments M1 M2 $pair_fingers] pa pb
        lappend inside [list [list shared M1M2_1 TAIL $pa]] [list [list shared M1M2_2 TAIL $pb]]
    } else {
        lappend inside [list {plain {M1 M2} TAIL}]
    }

    # Tail source with the reference diode in its middle, dummies at both ends.
    set tail_fingers [dict get $DEV(M5) fingers]
    if {$tail_fingers % 4 == 0 && [dict get $DEV(M8) fingers] % 2 == 0 &&
        [dict get $DEV(M5) l_um] == [dict get $DEV(M8) l_um]} {
        set half [expr {$tail_fingers / 2}]
        lappend inside [list [list shared M5M8 VDD [list [list M5 $half] [list M8 [dict get $DEV(M8) fingers]] [list M5 $half]]]]
    } else {
        lappend inside [list {plain {M8 M5} VDD}]
    }

    # Second-stage devices fill the outside column from the bottom, NMOS
    # first; surplus parts go on the top row.
    set rows {}
    set count [llength $inside]
    for {set i 0} {$i < $count} {incr i} {
        set right {}
        if {$i < [llength $outside]} { set right [lindex $outside $i] }
        if {$i == $count - 1} {
            foreach extra [lrange $outside $count end] { lappend right {*}$extra }
        }
        lappend rows [list [lindex $inside $i] $right]
    }
    place_rows $rows TAIL
    draw_rows
    bar_pins {TAIL VDD VSS} TAIL

    # ---- rings -------------------------------------------------------------
    pair_well TAIL
    set vss_left [first_stage_ring VSS]

    # ---- RZ and CC ---------------------------------------------------------
    # RZ stands at the right end of the bottom rows, CC beside it. CC_A reaches
    # RZ's lower end from the spine through the shielded channel; CC_B is a
    # via stack on RZ's upper end and a short TopMetal1 lead onto CC's plate.
    set rz [dict get $SIZING rz]
    set cc [dict get $SIZING cc]
    set rz_cell [rppd_cell [dict get $rz w_um] [dict get $rz l_um]]
    set cc_cell [mim_cell [dict get $cc w_um] [dict get $cc l_um]]
    set outside_x1 [dict get $FRAME outside_x1]
    set channel [expr {[dict get [lindex $ROW 0] cy] + $BAR_Y0 - 1.4}]

    lassign [place $rz_cell 0 0 0] rx0 ry0 rx1 ry1
    set rz_x [snap [expr {$outside_x1 - $rx1}]]
    set rz_y [snap [expr {$channel + 1.6 - $ry0}]]
    lassign [place $rz_cell $rz_x $rz_y 1 RZ] rx0 ry0 rx1 ry1
    set cc_x0 [snap [expr {$rx1 + 1.6}]]
    lassign [place_corner $cc_cell $cc_x0 [expr {$channel - 1.0}] CC] cx0 cy0 cx1 cy1
    used metal5 [list $cx0 $cy0 $cx1 $cy1]
    used metal6 [list $cx0 $cy0 $cx1 $cy1]

    # CC_A lead: Metal2 down from the lower pad to the channel's end
    set half [expr {[dict get $rz w_um] / 2.0 - 0.07}]
    set yb [expr {$ry0 + 0.01}]
    rect metal2 [expr {$rz_x - $half}] [expr {$channel - 0.5}] [expr {$rz_x + $half}] [expr {$yb + 0.3}]
    rect via2 [expr {$rz_x - 0.5}] [expr {$channel - 0.4}] [expr {$rz_x + 0.5}] [expr {$channel + 0.4}]
    rect metal3 [expr {$rz_x - 0.6}] [expr {$channel - 0.5}] [expr {$rz_x + 0.6}] [expr {$channel + 0.5}]

    # CC_B: stack over RZ's upper head, TopMetal1 onto CC's plate
    set yt [expr {$ry1 - 0.01}]
    set s0 [expr {$yt - 2.0}]
    set s1 [expr {$yt - 0.05}]
    rect metal2 [expr {$rz_x - $half}] $s0 [expr {$rz_x + $half}] $s1
    foreach {metal via} {metal3 via2 metal4 via3 metal5 via4} {
        rect $metal [expr {$rz_x - 1.0}] $s0 [expr {$rz_x + 1.0}] $s1
        rect $via [expr {$rz_x - 0.6}] [expr {$s0 + 0.2}] [expr {$rz_x + 0.6}] [expr {$s1 - 0.2}]
    }
    rect via5 [expr {$rz_x - 0.35}] [expr {$s0 + 0.4}] [expr {$rz_x + 0.35}] [expr {$s1 - 0.4}]
    set lead [list [expr {$rz_x - 1.0}] $s0 [expr {$cx0 + 1.5}] $s1]
    rect metal6 {*}$lead
    tag CC_B metal6 $lead

    # VSS under the lead and the plate under CC, fed from the channel's wall
    rect metal5 [expr {$rz_x + 1.25}] $s0 [expr {$cx0 - 0.25}] $s1
    rect metal4 [expr {$rz_x + 1.25}] $s0 [expr {$cx0 + 2.3}] $s1
    rect via4 [expr {$rz_x + 1.4}] [expr {$s0 + 0.15}] [expr {$cx0 - 0.4}] [expr {$s1 - 0.15}]
    mim_plate $cx0 $cy0 $cx1 $cy1

    # ---- nets --------------------------------------------------------------
    # Nets inside the ring and IBIAS go on Metal4 verticals; CC_A on the
    # shielded spine; OUT on wide verticals and a Metal5 run onto CC's bottom
    # plate; VDD and VSS on TopMetal1 straps.
    set spine [dict get $FRAME spine]
    route_nets {TAIL N1 INN INP} [expr {[dict get [lindex $ROW end] cy] + 1.3}] 1.6
    route_direct IBIAS [lmap pin $PIN(IBIAS) {if {[lindex $pin 0] < $spine} {set pin} else continue}]
    route_direct IBIAS [lmap pin $PIN(IBIAS) {if {[lindex $pin 2] > $spine} {set pin} else continue}]
    set channel [lindex [shielded_spine CC_A VSS $rz_x] 1]
    rect metal4 [expr {$rz_x + 1.0}] [expr {$channel - 1.0}] [expr {$cx0 + 2.3}] [expr {$channel - 0.55}]

    set out_x [strap_verticals OUT 4]
    set out_row [lindex $ROW 1]
    set out_y [expr {[dict get $out_row cy] + 1.3}]
    set out_run [list [expr {[lindex $out_x 0] - 0.6}] [expr {$out_y - 0.6}] [expr {$cx0 + 1.5}] [expr {$out_y + 0.6}]]
    rect metal5 {*}$out_run
    foreach x $out_x { rect via4 [expr {$x - 0.5}] [expr {$out_y - 0.5}] [expr {$x + 0.5}] [expr {$out_y + 0.5}] }

    # supply straps, joined at the sides
    set vss_straps [supply_straps VSS [lindex $vss_left 0]]
    set vdd_straps [supply_straps VDD]
    foreach strap $vss_straps {
        rect via5 [expr {$spine - 0.6}] [expr {[lindex $strap 1] + 0.5}] [expr {$spine + 0.6}] [expr {[lindex $strap 3] - 0.5}]
    }
    set outside_x0 [dict get $FRAME outside_x0]
    set vdd_low  [tcl::mathfunc::min {*}[lmap strap $vdd_straps {lindex $strap 1}]]
    set vdd_high [tcl::mathfunc::max {*}[lmap strap $vdd_straps {lindex $strap 3}]]
    rect metal6 $outside_x0 $vdd_low [expr {$outside_x0 + 2.0}] $vdd_high
    rect metal6 [expr {$outside_x1 - 2.0}] $vdd_low $outside_x1 $vdd_high
    set vss_high [tcl::mathfunc::max {*}[lmap strap $vss_straps {lindex $strap 3}]]
    set vss_low  [tcl::mathfunc::min {*}[lmap strap $vss_straps {lindex $strap 1}]]
    set vss_right [tcl::mathfunc::max {*}[lmap strap $vss_straps {lindex $strap 2}]]
    rect metal6 [expr {$vss_right - 2.0}] $vss_low $vss_right $vss_high

    # ---- pins --------------------------------------------------------------
    pin_pad INP   [lindex $GATE_STRAP(INP) end]
    pin_pad INN   [lindex $GATE_STRAP(INN) end]
    pin_pad IBIAS [lindex $GATE_STRAP(IBIAS) end]
    set out_pad [list [expr {$rz_x - 4.0}] [expr {$out_y - 1.0}] [expr {$rz_x - 2.0}] [expr {$out_y + 1.0}]]
    rect via5 [expr {$rz_x - 3.35}] [expr {$out_y - 0.35}] [expr {$rz_x - 2.65}] [expr {$out_y + 0.35}]
    rect metal6 {*}$out_pad
    tag OUT metal6 $out_pad 1
    tag VDD metal6 [lindex $vdd_straps end] 1
    tag VSS metal6 $vss_left 1
    tag CC_A metal4 [list [expr {$spine - 0.3}] [expr {$channel - 0.3}] [expr {$spine + 0.3}] [expr {$channel + 0.3}]]
    pin_directions {
        INP   input  signal
        INN   input  signal
        IBIAS input  signal
        OUT   output signal
        VDD   inout  power
        VSS   inout  ground
    }

    # ---- write -------------------------------------------------------------
    select top cell
    puts "$CELL: bbox [box values] um"
    file mkdir $build/gds $build/lef
    gds write $build/gds/$CELL.gds
    lef write $build/lef/$CELL.lef -hide
} message]} {
    puts stderr "miller_ota.tcl: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
