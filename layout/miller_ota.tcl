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

    # Rows from the bottom: NMOS (VSS), the input pair (TAIL), PMOS sources (VDD).
    # The pair is a 2-D common centroid (ABBA over BAAB) when its finger count
    # splits into four even segments; otherwise it is drawn as two devices.
    # M7 and M6 of 16 fingers or more are split in halves, the second halves
    # beside the pair.
    set pair_fingers [dict get $DEV(M1) fingers]
    set centroid [expr {[matched M1 M2 4] && $pair_fingers >= 8}]
    split_halves M6 16
    split_halves M7 16
    set M6b [lrange $HALVES(M6) 1 end]
    set M7b [lrange $HALVES(M7) 1 end]

    # The load mirror is interdigitated (ABBA in units of two fingers) when
    # both halves have the same even finger count and length.
    if {[matched M3 M4 2]} {
        set segments [interdigitated_segments M3 M4 [dict get $DEV(M3) fingers]]
        set bottom_row [list [list shared MIRROR VSS $segments] [list plain [lindex $HALVES(M6) 0] VSS]]
    } else {
        set bottom_row [list [list plain [list M3 M4 [lindex $HALVES(M6) 0]] VSS]]
    }
    set top_row_groups [list [list plain [list M8 M5 [lindex $HALVES(M7) 0]] VDD]]
    if {$centroid} {
        lassign [centroid_segments M1 M2 $pair_fingers] pa pb
        set first  [list [list shared PA TAIL $pa]]
        set second [list [list shared PB TAIL $pb]]
        if {$M7b ne ""} { lappend first  [list plain $M7b VDD] }
        if {$M6b ne ""} { lappend second [list plain $M6b VSS] }
        set rows [list $bottom_row $first $second $top_row_groups]
    } else {
        set middle [list {plain {M1 M2} TAIL}]
        if {$M7b ne ""} { lappend middle [list plain $M7b VDD] }
        if {$M6b ne ""} { lappend middle [list plain $M6b VSS] }
        set rows [list $bottom_row $middle $top_row_groups]
    }

    set xmax [place_rows $rows TAIL]
    draw_rows
    bar_pins {TAIL VDD VSS} TAIL

    # ---- guard ring --------------------------------------------------------
    # The input pair sits in one n-well with an n+ ring inside its edge (tied
    # to TAIL through the bottom bar) and a p+ ring outside (tied to the VSS
    # rings of the NMOS row below by Metal1 stubs).
    guard_ring TAIL

    # ---- RZ and CC ---------------------------------------------------------
    # RZ stands in a column between the rows and CC, its lower end (CC_A) at
    # the height of the CC_A trunk. CC_B runs up the column on Metal3 inside
    # a VSS shield to a via stack beside CC, then on TopMetal1 onto the plate.
    set rz [dict get $SIZING rz]
    set cc [dict get $SIZING cc]
    set rz_cell [rppd_cell [dict get $rz w_um] [dict get $rz l_um]]
    set cc_cell [mim_cell [dict get $cc w_um] [dict get $cc l_um]]

    set top_row [lindex $ROW end]
    set rows_top [expr {[dict get $top_row cy] + [dict get $top_row top]}]
    set trunk(CC_A) [expr {-$BAR_Y0 + 1.3}]
    lassign [place $rz_cell 0 0 0] rx0 ry0 rx1 ry1
    set rz_x [snap [expr {$xmax + 3.0 - $rx0}]]
    set rz_y [snap [expr {$trunk(CC_A) + 1.0 - $ry0}]]
    lassign [place $rz_cell $rz_x $rz_y] rx0 ry0 rx1 ry1

    # CC_A: Metal2 down from the lower pad, via2, Metal3 pad
    set half [expr {[dict get $rz w_um] / 2.0 - 0.07}]
    set yb [expr {$ry0 + 0.01}]
    rect metal2 [expr {$rz_x - $half}] [expr {$yb - 1.6}] [expr {$rz_x + $half}] [expr {$yb + 0.3}]
    rect via2 [expr {$rz_x - $half + 0.05}] [expr {$yb - 1.5}] [expr {$rz_x + $half - 0.05}] [expr {$yb - 0.5}]
    set area [list [expr {$rz_x - $half - 0.2}] [expr {$yb - 1.6}] [expr {$rz_x + $half + 0.2}] [expr {$yb - 0.4}]]
    rect metal3 {*}$area
    add_pin CC_A $area

    # CC right of the column, level with the rows' bottom
    set wide 1.0
    set cc_x0 [snap [expr {max($rx1, $rz_x + $wide + 0.4) + 3.0}]]
    lassign [place_corner $cc_cell $cc_x0 0.0] cx0 cy0 cx1 cy1
    set cc_x [expr {($cx0 + $cx1) / 2.0}]
    set cc_y [expr {($cy0 + $cy1) / 2.0}]

    # CC_B: via2 on the upper pad, Metal3 up to the via stack
    set yt [expr {$ry1 - 0.01}]
    set sy1 [expr {max($yt + 2.6, $rows_top - 0.4)}]
    set sy0 [expr {$sy1 - 2.0}]
    set sx0 [expr {$rz_x - $wide}]
    set sx1 [expr {$rz_x + $wide}]
    rect metal2 [expr {$rz_x - $half}] [expr {$yt - 0.3}] [expr {$rz_x + $half}] [expr {$yt + 0.3}]
    rect via2 [expr {$rz_x - 0.3}] [expr {$yt - 0.2}] [expr {$rz_x + 0.3}] [expr {$yt + 0.2}]
    rect metal3 [expr {$rz_x - 0.3}] [expr {$yt - 0.3}] [expr {$rz_x + 0.3}] $sy1
    foreach {metal via} {metal3 via3 metal4 via4} {
        rect $metal $sx0 $sy0 $sx1 $sy1
        rect $via [expr {$sx0 + 0.1}] [expr {$sy0 + 0.1}] [expr {$sx1 - 0.1}] [expr {$sy1 - 0.1}]
    }
    rect metal5 [expr {$sx0 - 0.2}] [expr {$sy0 - 0.2}] [expr {$sx1 + 0.2}] [expr {$sy1 + 0.2}]
    rect via5 [expr {$rz_x - 0.5}] [expr {($sy0 + $sy1) / 2.0 - 0.5}] [expr {$rz_x + 0.5}] [expr {($sy0 + $sy1) / 2.0 + 0.5}]
    set stack [list [expr {$sx0 - 0.4}] [expr {$sy0 - 0.4}] [expr {$sx1 + 0.4}] [expr {$sy1 + 0.4}]]
    rect metal6 {*}$stack
    rect metal6 [lindex $stack 0] [lindex $stack 1] [expr {$cc_x + 1.4}] [lindex $stack 3]
    rect metal6 [expr {$cc_x - 1.4}] [expr {min($cc_y, [lindex $stack 1])}] [expr {$cc_x + 1.4}] [lindex $stack 3]
    tag CC_B metal6 $stack

    # Shield of the Metal3 run: VSS Metal3 on both sides, Metal4 over and
    # Metal2 under (kept 0.25 um off the RZ pad), ending 2 um short of the via
    # stack. It joins the VSS plate under CC through a Metal4 bridge.
    shield_run VSS $rz_x $yt [expr {$sy0 - 2.0}] [expr {$cx0 + 2.5}]
    lappend VERTICAL [list CC_B $sx0 $sx1 $sy0 $sy1]

    # VSS plate under CC
    mim_plate [lindex $BAR(VSS) 0] $cx0 $cy0 $cx1 $cy1

    # ---- nets --------------------------------------------------------------
    # Metal5 trunks run over the rows; OUT's also reaches CC's bottom plate.
    set pair_row [lindex $ROW 1]
    set trunk(OUT)  [expr {[dict get $pair_row cy] + $BAR_Y0 - $ROW_GAP / 2.0 - 0.6}]
    route_nets {IBIAS TAIL N1 INN INP VDD VSS} [expr {[dict get $top_row cy] + 1.3}] 1.6
    set cc_a_trunk [route_trunk CC_A $trunk(CC_A)]
    set out_trunk [route_trunk OUT $trunk(OUT)]
    rect metal5 [lindex $out_trunk 2] [lindex $out_trunk 1] [expr {$cx0 + 0.3}] [lindex $out_trunk 3]

    # ---- labels ------------------------------------------------------------
    tag INP   metal3 $GATE_STRAP(INP) 1
    tag INN   metal3 $GATE_STRAP(INN) 1
    tag OUT   metal5 $out_trunk 1
    tag IBIAS metal3 $GATE_STRAP(IBIAS) 1
    tag VDD   metal2 [lindex $BAR(VDD) 0] 1
    tag VSS   metal2 [lindex $BAR(VSS) 0] 1
    tag CC_A  metal5 $cc_a_trunk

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
