# ----------------------------------------------------------------------------
# place.tcl  Magic placement and routing procedures of the analog cells
# ----------------------------------------------------------------------------
package require json

# ---- sizing ----------------------------------------------------------------
# Sets SIZING, CELL, FINGER_WIDTH and DEV(name), one dict per device.
proc read_sizing {file} {
    global SIZING CELL FINGER_WIDTH DEV
    set handle [open $file r]
    set SIZING [json::json2dict [read $handle]]
    close $handle
    set CELL         [dict get $SIZING cell]
    set FINGER_WIDTH [dict get $SIZING finger_width_um]
    foreach device [dict get $SIZING devices] { set DEV([dict get $device name]) $device }
}

# ---- MOS cell geometry -----------------------------------------------------
# Offsets from a device's centre in the kit's generator (w 5, both gate
# contacts, guard ring, source/drain vias at 90 %); checked against its bbox.
set HALF_HEIGHT   3.55
set RING_OUTER    3.17
set STRIP_END     2.23
set GATE_PAD_Y0   2.575
set GATE_PAD_Y1   2.865
set GATE_PAD_HALF 0.14
set BAR_Y0       -4.40
set BAR_Y1       -3.60
set SOURCE_TOP   -0.35
set DRAIN_Y0      0.35
set DRAIN_Y1      2.20
set LEVEL_Y0      3.80
set LEVEL_HEIGHT  0.80
set LEVEL_PITCH   1.20

# ---- row spacing -----------------------------------------------------------
set ROW_GAP       1.00
set GUARD_GAP     2.20
set GUARD_INSET   2.00
set DEVICE_GAP    1.60

# ---- drawing helpers -------------------------------------------------------
proc snap {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc tag {text layer area {port 0}} {
    lassign $area x0 y0 x1 y1
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $text c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# A closed tap ring on the centre line (x0 y0 x1 y1).
proc ring {diff contact x0 y0 x1 y1} {
    foreach {layer half} [list $diff 0.25 m1 0.18] {
        rect $layer [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y0 + $half}]
        rect $layer [expr {$x0 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x0 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
    }
    rect $contact [expr {$x0 + 0.4}] [expr {$y0 - 0.08}] [expr {$x1 - 0.4}] [expr {$y0 + 0.08}]
    rect $contact [expr {$x0 + 0.4}] [expr {$y1 - 0.08}] [expr {$x1 - 0.4}] [expr {$y1 + 0.08}]
    rect $contact [expr {$x0 - 0.08}] [expr {$y0 + 0.4}] [expr {$x0 + 0.08}] [expr {$y1 - 0.4}]
    rect $contact [expr {$x1 - 0.08}] [expr {$y0 + 0.4}] [expr {$x1 + 0.08}] [expr {$y1 - 0.4}]
}

# Place a cell with its origin at (x, y) and return its bbox in um.
proc place {cellname x y {keep 1}} {
    box values 0 0 0 0
    getcell $cellname child 0 0 parent [snap $x]um [snap $y]um
    set bbox [box values]
    if {$keep} { select clear } else { delete }
    return $bbox
}

# Place a cell with its bbox's lower left corner at (x, y).
proc place_corner {cellname x y} {
    lassign [place $cellname 0 0 0] x0 y0
    return [place $cellname [expr {$x - $x0}] [expr {$y - $y0}]]
}

# ---- devices ---------------------------------------------------------------
# A placed MOS is a dict: cell nf pitch cx cy, strip (net of each source/drain
# strip, left to right), gate (net of each finger), bulk (its ring's net).

proc mos {name model nf length strips gates bulk x cy conn} {
    global MOS FINGER_WIDTH HALF_HEIGHT
    set cell [magic::gencell_makecell sg13g2::$model w $FINGER_WIDTH l $length nf $nf \
        guard 1 conn_gates $conn topc 1 botc 1 viasrc 90 viadrn 90 viagate 100 \
        full_metal 1 doports 1]
    lassign [place_corner $cell $x [expr {$cy - $HALF_HEIGHT}]] x0 y0 x1 y1
    set pitch [expr {($x1 - $x0 - 1.94) / $nf}]
    if {abs($y1 - $cy - $HALF_HEIGHT) > 0.001 || abs($pitch - $length - 0.38) > 0.001} {
        error "$name: the generator drew an unexpected cell ($x0 $y0 $x1 $y1)"
    }
    set MOS($name) [dict create cell $cell nf $nf pitch $pitch cx [expr {($x0 + $x1) / 2.0}] \
                        cy $cy x0 $x0 x1 $x1 strip $strips gate $gates bulk $bulk conn $conn]
    return $x1
}

# A plain device of the sizing: drains on even strips, one gate.
proc plain {name x cy} {
    global DEV
    set device $DEV($name)
    set nf [dict get $device fingers]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [dict get $device [expr {$i % 2 ? "s" : "d"}]]
    }
    return [mos $name [dict get $device model] $nf [dict get $device l_um] $strips \
                [lrepeat $nf [dict get $device g]] [dict get $device b] $x $cy 1]
}

# A shared row of two devices: a dummy finger at each end, segments {owner
# fingers} of even finger counts, every boundary strip on the common source.
proc segment_row {name segments x cy} {
    global DEV
    set first [lindex $segments 0 0]
    set source [dict get $DEV($first) s]
    set gates [list $source]
    set strips [list $source $source]
    foreach segment $segments {
        lassign $segment owner size
        set device $DEV($owner)
        for {set i 0} {$i < $size} {incr i} {
            lappend gates [dict get $device g]
            lappend strips [expr {$i % 2 ? $source : [dict get $device d]}]
        }
    }
    lappend gates $source
    lappend strips $source
    set nf [llength $gates]
    return [mos $name [dict get $DEV($first) model] $nf [dict get $DEV($first) l_um] \
                $strips $gates [dict get $DEV($first) b] $x $cy 0]
}

proc strip_x {name i} {
    global MOS
    set m $MOS($name)
    return [expr {[dict get $m cx] + ($i - [dict get $m nf] / 2.0) * [dict get $m pitch]}]
}

proc gate_x {name i} {
    global MOS
    return [expr {[strip_x $name $i] + [dict get $MOS($name) pitch] / 2.0}]
}

# Runs of neighbouring fingers on one gate net: {net first last}.
proc gate_runs {name} {
    global MOS
    set runs {}
    set gates [dict get $MOS($name) gate]
    set start 0
    for {set i 1} {$i <= [llength $gates]} {incr i} {
        if {$i == [llength $gates] || [lindex $gates $i] ne [lindex $gates $start]} {
            lappend runs [list [lindex $gates $start] $start [expr {$i - 1}]]
            set start $i
        }
    }
    return $runs
}

# ---- matched devices -------------------------------------------------------
# True when a and b have one length and one finger count, a multiple of unit.
proc matched {a b unit} {
    global DEV
    set fingers [dict get $DEV($a) fingers]
    return [expr {$fingers == [dict get $DEV($b) fingers] && $fingers % $unit == 0 &&
                  [dict get $DEV($a) l_um] == [dict get $DEV($b) l_um]}]
}

# A device of limit fingers or more is split into the halves NAMEa and NAMEb,
# the first taking the odd finger. HALVES(name) lists the devices to place.
proc split_halves {name limit} {
    global DEV HALVES
    set fingers [dict get $DEV($name) fingers]
    set HALVES($name) $name
    if {$fingers >= $limit} {
        set DEV(${name}a) [dict replace $DEV($name) fingers [expr {($fingers + 1) / 2}]]
        set DEV(${name}b) [dict replace $DEV($name) fingers [expr {$fingers / 2}]]
        set HALVES($name) [list ${name}a ${name}b]
    }
    return $HALVES($name)
}

# Segments of a 2-D common centroid pair, ABBA over BAAB; returns both rows.
# Segments are kept even, so an odd quarter moves a finger to the inside.
proc centroid_segments {a b fingers} {
    set outer [expr {$fingers / 4}]
    set inner $outer
    if {$outer % 2} {
        incr outer -1
        incr inner
    }
    return [list [list [list $a $outer] [list $b $inner] [list $b $inner] [list $a $outer]] \
                 [list [list $b $outer] [list $a $inner] [list $a $inner] [list $b $outer]]]
}

# Segments of an interdigitated pair, ABBA in units of two fingers.
proc interdigitated_segments {a b fingers} {
    set segments {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend segments [list [lindex [list $a $b $b $a] [expr {$k % 4}]] 2]
    }
    return $segments
}

# ---- routing ---------------------------------------------------------------
# PIN(net) holds Metal3 areas where a Metal4 vertical may land; VERTICAL the
# verticals drawn so far, kept apart when their nets differ.
set VERTICAL {}

proc add_pin {net area} { global PIN; lappend PIN($net) $area }

proc centre_y {area} { return [expr {([lindex $area 1] + [lindex $area 3]) / 2.0}] }

proc vertical_free {net x y0 y1} {
    global VERTICAL
    foreach other $VERTICAL {
        lassign $other n vx0 vx1 vy0 vy1
        if {$n ne $net && $x - 0.3 < $vx1 + 0.4 && $x + 0.3 > $vx0 - 0.4 &&
            $y0 < $vy1 + 0.8 && $y1 > $vy0 - 0.8} {
            return 0
        }
    }
    return 1
}

proc draw_vertical {net x y0 y1 pins trunk} {
    global VERTICAL
    rect metal4 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
    lappend VERTICAL [list $net [expr {$x - 0.3}] [expr {$x + 0.3}] $y0 $y1]
    foreach pin $pins {
        set yc [centre_y $pin]
        set half [expr {min(0.8, [lindex $pin 3] - [lindex $pin 1] - 0.1) / 2.0}]
        rect via3 [expr {$x - 0.2}] [expr {$yc - $half}] [expr {$x + 0.2}] [expr {$yc + $half}]
    }
    if {$trunk ne ""} {
        rect via4 [expr {$x - 0.2}] [expr {$trunk - 0.3}] [expr {$x + 0.2}] [expr {$trunk + 0.3}]
    }
}

# First free x in [low, high], searched outwards from its middle.
proc free_x {net low high y0 y1} {
    set middle [expr {($low + $high) / 2.0}]
    for {set k 0} {$k < 1000} {incr k} {
        set x [snap [expr {$middle + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.3}]]
        if {$x < $low && $x > $high} break
        if {$x >= $low && $x <= $high && [vertical_free $net $x $y0 $y1]} { return $x }
    }
    return ""
}

# One vertical through every pin, where their x ranges overlap.
proc route_direct {net} {
    global PIN
    set low -1e9
    set high 1e9
    set ys {}
    foreach pin $PIN($net) {
        set low  [expr {max($low, [lindex $pin 0] + 0.4)}]
        set high [expr {min($high, [lindex $pin 2] - 0.4)}]
        lappend ys [centre_y $pin]
    }
    if {$low > $high} { return 0 }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.4}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
    set x [free_x $net $low $high $y0 $y1]
    if {$x eq ""} { return 0 }
    draw_vertical $net $x $y0 $y1 $PIN($net) ""
    return 1
}

# A vertical from each pin to a Metal5 trunk at y; returns the trunk's area.
proc route_trunk {net y {reach {}}} {
    global PIN
    set xs $reach
    foreach pin $PIN($net) {
        lassign $pin px0 py0 px1 py1
        set y0 [expr {min([centre_y $pin], $y) - 0.4}]
        set y1 [expr {max([centre_y $pin], $y) + 0.4}]
        set x [free_x $net [expr {$px0 + 0.4}] [expr {$px1 - 0.4}] $y0 $y1]
        if {$x eq ""} { error "no room for a vertical of $net at $pin" }
        draw_vertical $net $x $y0 $y1 [list $pin] $y
        lappend xs $x
    }
    set area [list [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {$y - 0.5}] \
                   [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] [expr {$y + 0.5}]]
    rect metal5 {*}$area
    return $area
}

# Nets of more than one pin are joined by one vertical where they can be,
# otherwise on a Metal5 trunk, the first at y and each next one step lower.
proc route_nets {nets y step} {
    global PIN
    set spare 0
    foreach net $nets {
        if {[info exists PIN($net)] && [llength $PIN($net)] > 1 && ![route_direct $net]} {
            route_trunk $net [expr {$y - $step * $spare}]
            incr spare
        }
    }
}

# Shield on net of a 0.6 um Metal3 run at x, from a pad at height pad up to
# top: Metal3 on both sides, Metal4 over and Metal2 under, the Metal2 kept
# 0.25 um off the pad. A Metal4 bridge 2 um high runs right to x = bridge.
# A run of 1.5 um or less is left bare.
proc shield_run {net x pad top bridge} {
    global VERTICAL
    set y0 [expr {$pad - 0.3}]
    if {$top - $y0 > 1.5} {
        set outer 1.4
        rect metal2 [expr {$x - $outer}] [expr {$pad + 0.55}] [expr {$x + $outer}] $top
        rect metal4 [expr {$x - $outer}] $y0 [expr {$x + $outer}] $top
        foreach side {-1 1} {
            set a [expr {$x + $side * 0.6}]
            set b [expr {$x + $side * $outer}]
            set x0 [expr {min($a, $b)}]
            set x1 [expr {max($a, $b)}]
            rect metal3 $x0 $y0 $x1 $top
            rect via2 [expr {$x0 + 0.2}] [expr {$pad + 0.75}] [expr {$x1 - 0.2}] [expr {$top - 0.2}]
            rect via3 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$top - 0.2}]
        }
        rect metal4 [expr {$x + $outer}] $y0 $bridge [expr {$y0 + 2.0}]
        lappend VERTICAL [list $net [expr {$x - $outer}] $bridge $y0 $top]
    }
}

# ---- straps of one device --------------------------------------------------
# Source strap (lower half, down to the row bar), one drain strap per drain
# net (upper half), gate Metal2 up to the gate strap of its level.
proc straps {name levels} {
    global MOS STRIP_END BAR_Y0 BAR_Y1 SOURCE_TOP DRAIN_Y0 DRAIN_Y1 GATE_PAD_Y0 GATE_PAD_Y1 \
           GATE_PAD_HALF LEVEL_Y0 LEVEL_HEIGHT LEVEL_PITCH
    set m $MOS($name)
    set cy [dict get $m cy]
    set nf [dict get $m nf]
    set bulk [dict get $m bulk]
    set strips [dict get $m strip]
    set left  [expr {min([strip_x $name 0] - 0.2, [dict get $m x0] + 0.3)}]
    set right [expr {max([strip_x $name $nf] + 0.2, [dict get $m x1] - 0.3)}]

    # source strap
    rect metal3 $left [expr {$cy + $BAR_Y0}] $right [expr {$cy + $SOURCE_TOP}]
    rect via2 [strip_x $name 0] [expr {$cy + $BAR_Y0 + 0.1}] [strip_x $name $nf] [expr {$cy + $BAR_Y1 - 0.1}]

    # drain straps
    set drains {}
    foreach net $strips {
        if {$net ne $bulk && [lsearch -exact $drains $net] < 0} { lappend drains $net }
    }
    set count [llength $drains]
    set height [expr {($DRAIN_Y1 - $DRAIN_Y0 - 0.35 * ($count - 1)) / $count}]
    set slot 0
    foreach net $drains {
        set y0 [expr {$cy + $DRAIN_Y1 - $slot * ($height + 0.35) - $height}]
        set y1 [expr {$y0 + $height}]
        rect metal3 $left $y0 $right $y1
        add_pin $net [list $left $y0 $right $y1]
        set DRAIN($net) [list $y0 $y1]
        incr slot
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set x [strip_x $name $i]
        set net [lindex $strips $i]
        if {$net eq $bulk} {
            rect via2 [expr {$x - 0.1}] [expr {$cy - $STRIP_END + 0.08}] [expr {$x + 0.1}] [expr {$cy + $SOURCE_TOP - 0.1}]
        } else {
            lassign $DRAIN($net) y0 y1
            rect via2 [expr {$x - 0.1}] [expr {$y0 + 0.1}] [expr {$x + 0.1}] [expr {min($y1 - 0.1, $cy + $STRIP_END - 0.08)}]
        }
    }

    # gates
    foreach run [gate_runs $name] {
        lassign $run net first last
        set x0 [expr {[gate_x $name $first] - $GATE_PAD_HALF}]
        set x1 [expr {[gate_x $name $last] + $GATE_PAD_HALF}]
        if {![dict get $m conn]} {
            rect metal2 $x0 [expr {$cy + $GATE_PAD_Y0}] $x1 [expr {$cy + $GATE_PAD_Y1}]
            rect metal2 $x0 [expr {$cy - $GATE_PAD_Y1}] $x1 [expr {$cy - $GATE_PAD_Y0}]
        }
        if {$net eq $bulk} {
            # dummies: gate to the source strap from below, top pad grown to area
            rect via2 $x0 [expr {$cy - $GATE_PAD_Y1 + 0.045}] $x1 [expr {$cy - $GATE_PAD_Y0 - 0.045}]
            rect metal2 $x0 [expr {$cy + $GATE_PAD_Y0}] $x1 [expr {$cy + 3.3}]
            rect metal2 $x0 [expr {$cy - 3.3}] $x1 [expr {$cy - $GATE_PAD_Y0}]
            continue
        }
        set level [dict get $levels $net]
        set y0 [expr {$cy + $LEVEL_Y0 + $level * $LEVEL_PITCH}]
        set y1 [expr {$y0 + $LEVEL_HEIGHT}]
        rect metal2 $x0 [expr {$cy + $GATE_PAD_Y0 + 0.125}] $x1 $y1
        rect via2 $x0 [expr {$y0 + 0.1}] $x1 [expr {$y1 - 0.1}]
    }
}

# Gate strap levels of a row: nets whose spans overlap get different levels.
proc gate_levels {names} {
    global MOS
    set spans {}
    foreach name $names {
        set bulk [dict get $MOS($name) bulk]
        foreach run [gate_runs $name] {
            lassign $run net first last
            if {$net eq $bulk} continue
            set x0 [expr {[gate_x $name $first] - 1.4}]
            set x1 [expr {[gate_x $name $last] + 1.4}]
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] a b
                set x0 [expr {min($a, $x0)}]
                set x1 [expr {max($b, $x1)}]
            }
            dict set spans $net [list $x0 $x1]
        }
    }
    set levels {}
    foreach net [dict keys $spans] {
        lassign [dict get $spans $net] x0 x1
        for {set level 0} {1} {incr level} {
            set clash 0
            foreach {other lv} $levels {
                lassign [dict get $spans $other] a b
                if {$lv == $level && $x0 < $b + 0.6 && $x1 > $a - 0.6} { set clash 1 }
            }
            if {!$clash} break
        }
        dict set levels $net $level
    }
    # the gate straps of a pair row each run the pair's whole width
    foreach name $names {
        if {[dict get $MOS($name) conn]} continue
        set nets [lsearch -all -inline -not -exact [lsort -unique [dict get $MOS($name) gate]] [dict get $MOS($name) bulk]]
        set x0 [tcl::mathfunc::min {*}[lmap net $nets {lindex [dict get $spans $net] 0}]]
        set x1 [tcl::mathfunc::max {*}[lmap net $nets {lindex [dict get $spans $net] 1}]]
        foreach net $nets { dict set spans $net [list $x0 $x1] }
    }
    return [list $levels $spans]
}

# ---- rows ------------------------------------------------------------------
# A row is a list of groups {kind members bulk segments}: kind plain places
# each member as a device of the sizing, kind shared places one segment_row.
# Rows on the guarded bulk sit inside a guard ring, so they start further
# in, leave room after it and have wider gaps above and below. Sets ROW, one
# dict per row, and returns the right edge of the widest row.
proc place_rows {rows guarded} {
    global ROW BAR_Y0 ROW_GAP GUARD_GAP GUARD_INSET DEVICE_GAP LEVEL_Y0 LEVEL_HEIGHT LEVEL_PITCH
    set cy [expr {-$BAR_Y0}]
    set xmax 0.0
    set ROW {}
    set previous 0
    foreach row $rows {
        set ringed [expr {[lsearch -index 2 $row $guarded] >= 0}]
        if {$ringed != $previous && $ROW ne {}} {
            set cy [expr {$cy + $GUARD_GAP}]
        }
        set previous $ringed
        set x 0.0
        set groups {}
        set names {}
        foreach group $row {
            lassign $group kind members bulk spec
            if {$bulk eq $guarded} { set x [expr {$x + $GUARD_INSET + 0.8}] }
            set start $x
            foreach name $members {
                if {$kind eq "plain"} {
                    set x [expr {[plain $name $x $cy] + $DEVICE_GAP}]
                } else {
                    set x [expr {[segment_row $name $spec $x $cy] + $DEVICE_GAP}]
                }
                lappend names $name
            }
            lappend groups [dict create names $members bulk $bulk x0 $start x1 [expr {$x - $DEVICE_GAP}]]
            if {$bulk eq $guarded} { set x [expr {$x + $GUARD_INSET + 0.8}] }
        }
        set xmax [expr {max($xmax, $x - $DEVICE_GAP)}]
        lassign [gate_levels $names] levels spans
        set top [expr {$LEVEL_Y0 + $LEVEL_HEIGHT + $LEVEL_PITCH * max(0, [tcl::mathfunc::max -1 {*}[dict values $levels]])}]
        lappend ROW [dict create names $names groups $groups cy $cy levels $levels spans $spans top $top ringed $ringed]
        set cy [expr {$cy + $top + $ROW_GAP - $BAR_Y0}]
    }
    return $xmax
}

# Bars, straps and gate straps of the placed rows. Sets BAR(bulk), the bars
# of each bulk net, and GATE_STRAP(net), the first gate strap of each net.
proc draw_rows {} {
    global ROW MOS BAR GATE_STRAP BAR_Y0 BAR_Y1 RING_OUTER LEVEL_Y0 LEVEL_HEIGHT LEVEL_PITCH
    foreach row $ROW {
        set cy [dict get $row cy]
        set levels [dict get $row levels]
        foreach group [dict get $row groups] {
            dict with group {}
            # bar: Metal1 apron and Metal2, joined to each device's ring by narrow stubs
            set bar [list $x0 [expr {$cy + $BAR_Y0}] $x1 [expr {$cy + $BAR_Y1}]]
            rect metal1 {*}$bar
            rect metal2 {*}$bar
            rect via1 [expr {$x0 + 0.2}] [expr {$cy + $BAR_Y0 + 0.1}] [expr {$x1 - 0.2}] [expr {$cy + $BAR_Y1 - 0.1}]
            lappend BAR($bulk) $bar
            foreach name $names {
                set m $MOS($name)
                set sx0 [expr {[dict get $m x0] + 0.7}]
                set sx1 [expr {[dict get $m x1] - 0.7}]
                set count [expr {max(1, int(($sx1 - $sx0) / 3.0))}]
                for {set i 0} {$i <= $count} {incr i} {
                    set sx [expr {$sx0 + ($sx1 - $sx0) * $i / double($count)}]
                    rect metal1 [expr {$sx - 0.125}] [expr {$cy + $BAR_Y1 - 0.05}] [expr {$sx + 0.125}] [expr {$cy - $RING_OUTER + 0.08}]
                }
                straps $name $levels
            }
        }

        # gate straps
        foreach {net level} $levels {
            lassign [dict get [dict get $row spans] $net] x0 x1
            set y0 [expr {$cy + $LEVEL_Y0 + $level * $LEVEL_PITCH}]
            set area [list $x0 $y0 $x1 [expr {$y0 + $LEVEL_HEIGHT}]]
            rect metal3 {*}$area
            add_pin $net $area
            if {![info exists GATE_STRAP($net)]} { set GATE_STRAP($net) $area }
        }
    }
}

# Bars of a net in more than one row, or of a net in always, become pins
# with Metal3 over the whole bar.
proc bar_pins {nets always} {
    global BAR
    foreach net $nets {
        if {$net in $always || [llength $BAR($net)] > 1} {
            foreach bar $BAR($net) {
                rect metal3 {*}$bar
                add_pin $net $bar
            }
        }
    }
}

# ---- guard ring ------------------------------------------------------------
# The ringed rows sit in one n-well with an n+ ring inside its edge (tied to
# the guarded bulk through the bottom bar) and a p+ ring outside (tied to the
# rings of the row below by Metal1 stubs).
proc guard_ring {guarded} {
    global ROW MOS BAR_Y0 RING_OUTER GUARD_INSET
    set inside {}
    foreach row $ROW {
        if {[dict get $row ringed]} { lappend inside $row }
    }
    set first [lindex $inside 0]
    set last [lindex $inside end]
    set below [lindex $ROW [expr {[lsearch -exact $ROW $first] - 1}]]
    set pair_x0 1e9
    set pair_x1 -1e9
    foreach row $inside {
        foreach group [dict get $row groups] {
            if {[dict get $group bulk] ne $guarded} continue
            set pair_x0 [expr {min($pair_x0, [dict get $group x0])}]
            set pair_x1 [expr {max($pair_x1, [dict get $group x1])}]
        }
    }
    set pair_y0 [expr {[dict get $first cy] + $BAR_Y0}]
    set pair_y1 [expr {[dict get $last cy] + [dict get $last top]}]
    rect nwell [expr {$pair_x0 - 0.9}] [expr {$pair_y0 - 1.0}] [expr {$pair_x1 + 0.9}] [expr {$pair_y1 + 1.0}]
    ring nsd nsc [expr {$pair_x0 - 0.4}] [expr {$pair_y0 - 0.5}] [expr {$pair_x1 + 0.4}] [expr {$pair_y1 + 0.5}]
    for {set sx [expr {$pair_x0 + 0.5}]} {$sx <= $pair_x1 - 0.5} {set sx [expr {$sx + 5.0}]} {
        rect m1 [expr {$sx - 0.125}] [expr {$pair_y0 - 0.5}] [expr {$sx + 0.125}] [expr {$pair_y0 + 0.05}]
    }

    # p+ ring and its stubs
    set ring_x0 [expr {$pair_x0 - $GUARD_INSET}]
    set ring_x1 [expr {$pair_x1 + $GUARD_INSET}]
    set ring_y0 [expr {$pair_y0 - $GUARD_INSET}]
    set ring_y1 [expr {$pair_y1 + $GUARD_INSET}]
    ring psd psc $ring_x0 $ring_y0 $ring_x1 $ring_y1
    set stub_y0 [expr {[dict get $below cy] + $RING_OUTER - 0.08}]
    foreach name [dict get $below names] {
        set sx0 [expr {max([dict get $MOS($name) x0] + 0.7, $ring_x0 + 0.5)}]
        set sx1 [expr {min([dict get $MOS($name) x1] - 0.7, $ring_x1 - 0.5)}]
        for {set sx $sx0} {$sx <= $sx1} {set sx [expr {$sx + 5.0}]} {
            rect m1 [expr {$sx - 0.125}] $stub_y0 [expr {$sx + 0.125}] $ring_y0
        }
    }
}

# ---- passives --------------------------------------------------------------
proc rppd_cell {w l} {
    return [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0 doports 1]
}

proc mim_cell {w l} {
    return [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
}

# Plate under a MIM capacitor of bbox x0 y0 x1 y1: Metal4 bands (Slt.c
# allows no 30 um square of metal) joined at both ends, fed from a bar
# carried on in Metal2 to the plate's right edge.
proc mim_plate {bar x0 y0 x1 y1} {
    set plate_x0 [expr {$x0 + 0.3}]
    set plate_x1 [expr {$x1 - 0.3}]
    set plate_y0 [expr {$y0 + 0.2}]
    set plate_y1 [expr {$y1 - 0.3}]
    rect metal2 [lindex $bar 2] [lindex $bar 1] $plate_x1 [lindex $bar 3]
    rect via2 [expr {$plate_x0 + 0.5}] [expr {[lindex $bar 1] + 0.1}] [expr {$plate_x1 - 0.5}] [expr {[lindex $bar 3] - 0.1}]
    rect metal3 $plate_x0 [lindex $bar 1] $plate_x1 [lindex $bar 3]
    rect via3 [expr {$plate_x0 + 0.5}] [expr {[lindex $bar 1] + 0.1}] [expr {$plate_x1 - 0.5}] [expr {[lindex $bar 3] - 0.1}]
    set bands [expr {int(ceil(($plate_y1 - $plate_y0 + 1.0) / 13.0))}]
    set band [expr {($plate_y1 - $plate_y0 + 1.0) / $bands - 1.0}]
    for {set i 0} {$i < $bands} {incr i} {
        set y0 [expr {$plate_y0 + $i * ($band + 1.0)}]
        rect metal4 $plate_x0 $y0 $plate_x1 [expr {$y0 + $band}]
    }
    rect metal4 $plate_x0 $plate_y0 [expr {$plate_x0 + 2.0}] $plate_y1
    rect metal4 [expr {$plate_x1 - 2.0}] $plate_y0 $plate_x1 $plate_y1
}
