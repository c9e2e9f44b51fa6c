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
set ROW_GAP        1.00
set GUARD_GAP      2.20
set GUARD_INSET    2.00
set DEVICE_GAP     1.60
set RING_X         0.80
set SPINE_OFFSET   1.90
set OUTSIDE_OFFSET 2.60

# ---- drawing helpers -------------------------------------------------------
proc snap {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }

# Shapes of Metal4, Metal5 and TopMetal1 are kept in USED(layer), so later
# via stacks can find room.
proc rect {layer x0 y0 x1 y1} {
    global USED
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
    if {$layer in {metal4 metal5 metal6}} { lappend USED($layer) [list $x0 $y0 $x1 $y1] }
}

proc used {layer area} {
    global USED
    lappend USED($layer) $area
}

# True when no kept shape of layer comes within gap of the area.
proc room {layer x0 y0 x1 y1 gap} {
    global USED
    if {![info exists USED($layer)]} { return 1 }
    foreach shape $USED($layer) {
        lassign $shape a b c d
        if {$x0 - $gap < $c && $x1 + $gap > $a && $y0 - $gap < $d && $y1 + $gap > $b} { return 0 }
    }
    return 1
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

# Direction and use of every port, for the LEF: a list of name class use.
proc pin_directions {pins} {
    foreach {name class use} $pins {
        port $name class $class
        port $name use $use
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
proc place {cellname x y {keep 1} {id ""}} {
    box values 0 0 0 0
    getcell $cellname child 0 0 parent [snap $x]um [snap $y]um
    if {$id ne ""} { identify $id }
    set bbox [box values]
    if {$keep} { select clear } else { delete }
    return $bbox
}

# Place a cell with its bbox's lower left corner at (x, y).
proc place_corner {cellname x y {id ""}} {
    lassign [place $cellname 0 0 0] x0 y0
    return [place $cellname [expr {$x - $x0}] [expr {$y - $y0}] 1 $id]
}

# ---- devices ---------------------------------------------------------------
# A placed MOS is a dict: cell nf pitch cx cy, strip (net of each source/drain
# strip, left to right), gate (net of each finger), bulk (its ring's net).

proc mos {name model nf length strips gates bulk x cy conn} {
    global MOS FINGER_WIDTH HALF_HEIGHT
    set cell [magic::gencell_makecell sg13g2::$model w $FINGER_WIDTH l $length nf $nf \
        guard 1 conn_gates $conn topc 1 botc 1 viasrc 90 viadrn 90 viagate 100 \
        full_metal 1 doports 1]
    lassign [place_corner $cell $x [expr {$cy - $HALF_HEIGHT}] $name] x0 y0 x1 y1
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

# A device of limit fingers or more is split into count parts NAMEa, NAMEb
# and so on, the first parts taking the spare fingers. PARTS(name) lists the
# devices to place.
proc split_parts {name count limit} {
    global DEV PARTS
    set fingers [dict get $DEV($name) fingers]
    set PARTS($name) $name
    if {$fingers >= $limit && $count > 1} {
        set PARTS($name) {}
        for {set i 0} {$i < $count} {incr i} {
            set part $name[lindex {a b c d e f g h} $i]
            set share [expr {$fingers / $count + ($i < $fingers % $count)}]
            set DEV($part) [dict replace $DEV($name) fingers $share]
            lappend PARTS($name) $part
        }
    }
    return $PARTS($name)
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

# One vertical through every pin (or the pins given), where their x ranges
# overlap.
proc route_direct {net {pins {}}} {
    global PIN
    if {$pins eq ""} { set pins $PIN($net) }
    set low -1e9
    set high 1e9
    set ys {}
    foreach pin $pins {
        set low  [expr {max($low, [lindex $pin 0] + 0.4)}]
        set high [expr {min($high, [lindex $pin 2] - 0.4)}]
        lappend ys [centre_y $pin]
    }
    if {$low > $high} { return 0 }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.4}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
    set x [free_x $net $low $high $y0 $y1]
    if {$x eq ""} { return 0 }
    draw_vertical $net $x $y0 $y1 $pins ""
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
# Width of a kit MOS cell of nf fingers; mos checks the pitch it assumes.
proc mos_width {nf length} { return [expr {$nf * ($length + 0.38) + 1.94}] }

proc groups_width {groups} {
    global DEV DEVICE_GAP
    set width [expr {-$DEVICE_GAP}]
    foreach group $groups {
        lassign $group kind members bulk spec
        if {$kind eq "plain"} {
            foreach name $members {
                set device $DEV($name)
                set width [expr {$width + [mos_width [dict get $device fingers] [dict get $device l_um]] + $DEVICE_GAP}]
            }
        } else {
            set nf 2
            foreach segment $spec { incr nf [lindex $segment 1] }
            set width [expr {$width + [mos_width $nf [dict get $DEV([lindex $spec 0 0]) l_um]] + $DEVICE_GAP}]
        }
    }
    return [expr {max(0.0, $width)}]
}

# A row is {inside outside}, two lists of groups {kind members bulk segments}:
# kind plain places each member as a device of the sizing, kind shared places
# one segment_row. Inside groups stand in the first-stage ring, flush with
# its right side; outside groups start past the corridor that carries the
# shielded spine. Rows on the guarded bulk have wider gaps above and below
# for their own n-well. Sets ROW, one dict per row, and FRAME, the x of the
# ring's sides, the spine and the outside groups.
proc place_rows {rows guarded} {
    global ROW FRAME BAR_Y0 ROW_GAP GUARD_GAP GUARD_INSET DEVICE_GAP RING_X SPINE_OFFSET OUTSIDE_OFFSET \
           LEVEL_Y0 LEVEL_HEIGHT LEVEL_PITCH
    set widest 0.0
    foreach row $rows { set widest [expr {max($widest, [groups_width [lindex $row 0]])}] }
    set inside_x1 [expr {$RING_X + $GUARD_INSET + $widest}]
    set ring_x1 [expr {$inside_x1 + $GUARD_INSET}]
    set spine [expr {$ring_x1 + $SPINE_OFFSET}]
    set outside_x0 [expr {$spine + $OUTSIDE_OFFSET}]
    set FRAME [dict create ring_x0 $RING_X ring_x1 $ring_x1 inside_x1 $inside_x1 spine $spine \
                   outside_x0 $outside_x0 outside_x1 $outside_x0]

    set cy [expr {-$BAR_Y0}]
    set ROW {}
    set previous 0
    foreach row $rows {
        lassign $row inside outside
        set ringed [expr {[lsearch -index 2 [concat $inside $outside] $guarded] >= 0}]
        if {$ringed != $previous && $ROW ne {}} { set cy [expr {$cy + $GUARD_GAP}] }
        set previous $ringed
        set groups {}
        set names {}
        foreach side {inside outside} start [list [expr {$inside_x1 - [groups_width $inside]}] $outside_x0] {
            set x $start
            foreach group [set $side] {
                lassign $group kind members bulk spec
                set x0 $x
                foreach name $members {
                    if {$kind eq "plain"} {
                        set x [expr {[plain $name $x $cy] + $DEVICE_GAP}]
                    } else {
                        set x [expr {[segment_row $name $spec $x $cy] + $DEVICE_GAP}]
                    }
                    lappend names $name
                }
                lappend groups [dict create names $members bulk $bulk x0 $x0 x1 [expr {$x - $DEVICE_GAP}] side $side]
                set x [expr {$x + $DEVICE_GAP}]
            }
            if {$side eq "outside"} {
                dict set FRAME outside_x1 [expr {max([dict get $FRAME outside_x1], $x - 2 * $DEVICE_GAP)}]
            }
        }
        lassign [gate_levels $names] levels spans
        set top [expr {$LEVEL_Y0 + $LEVEL_HEIGHT + $LEVEL_PITCH * max(0, [tcl::mathfunc::max -1 {*}[dict values $levels]])}]
        lappend ROW [dict create names $names groups $groups cy $cy levels $levels spans $spans top $top ringed $ringed]
        set cy [expr {$cy + $top + $ROW_GAP - $BAR_Y0}]
    }
    set last [lindex $ROW end]
    dict set FRAME ring_y0 [expr {[dict get [lindex $ROW 0] cy] + $BAR_Y0 - $GUARD_INSET}]
    dict set FRAME ring_y1 [expr {[dict get $last cy] + [dict get $last top] + $GUARD_INSET}]
}

# Bars, straps and gate straps of the placed rows. Sets BAR(bulk), the bars
# of each bulk net, and GATE_STRAP(net), the gate straps of each net.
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
            lappend GATE_STRAP($net) $area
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

# ---- guard rings -----------------------------------------------------------
# The groups on the guarded bulk (the input pair) share one n-well with an n+
# ring inside its edge, tied to the bulk through the bottom bar.
proc pair_well {guarded} {
    global ROW BAR_Y0
    set x0 1e9
    set x1 -1e9
    set y0 1e9
    set y1 -1e9
    foreach row $ROW {
        foreach group [dict get $row groups] {
            if {[dict get $group bulk] ne $guarded} continue
            set x0 [expr {min($x0, [dict get $group x0])}]
            set x1 [expr {max($x1, [dict get $group x1])}]
            set y0 [expr {min($y0, [dict get $row cy] + $BAR_Y0)}]
            set y1 [expr {max($y1, [dict get $row cy] + [dict get $row top])}]
        }
    }
    if {$x0 > $x1} return
    rect nwell [expr {$x0 - 0.9}] [expr {$y0 - 1.0}] [expr {$x1 + 0.9}] [expr {$y1 + 1.0}]
    ring nsd nsc [expr {$x0 - 0.4}] [expr {$y0 - 0.5}] [expr {$x1 + 0.4}] [expr {$y1 + 0.5}]
    for {set sx [expr {$x0 + 0.5}]} {$sx <= $x1 - 0.5} {set sx [expr {$sx + 5.0}]} {
        rect m1 [expr {$sx - 0.125}] [expr {$y0 - 0.5}] [expr {$sx + 0.125}] [expr {$y0 + 0.05}]
    }
}

# One p+ ring round every inside group, tied to net: Metal1 stubs to the
# bars of the bottom row, a full via stack up to a TopMetal1 strap along the
# left side, and the corridor's Metal2 plate on the right side.
proc first_stage_ring {net} {
    global ROW FRAME BAR_Y1
    set x0 [dict get $FRAME ring_x0]
    set x1 [dict get $FRAME ring_x1]
    set y0 [dict get $FRAME ring_y0]
    set y1 [dict get $FRAME ring_y1]
    ring psd psc $x0 $y0 $x1 $y1
    rect m1 [expr {$x1 - 0.4}] [expr {$y0 - 0.18}] [expr {$x1 + 0.4}] [expr {$y1 + 0.18}]

    # stubs to the bottom row's bars
    set bottom [lindex $ROW 0]
    foreach group [dict get $bottom groups] {
        if {[dict get $group side] ne "inside" || [dict get $group bulk] ne $net} continue
        set bar_y0 [expr {[dict get $bottom cy] - 4.40}]
        for {set sx [expr {[dict get $group x0] + 0.5}]} {$sx <= [dict get $group x1] - 0.5} {set sx [expr {$sx + 5.0}]} {
            rect m1 [expr {$sx - 0.125}] $y0 [expr {$sx + 0.125}] [expr {$bar_y0 + 0.05}]
        }
    }

    # left side: Metal1 to TopMetal1
    set a [expr {$x0 - 0.5}]
    set b [expr {$x0 + 0.5}]
    set c [expr {$y0 + 0.3}]
    set d [expr {$y1 - 0.3}]
    rect m1 $a [expr {$y0 - 0.18}] $b [expr {$y1 + 0.18}]
    foreach layer {metal2 metal3 metal4 metal5} { rect $layer $a $y0 $b $y1 }
    foreach via {via1 via2 via3 via4} { rect $via [expr {$a + 0.1}] $c [expr {$b - 0.1}] $d }
    rect via5 [expr {$x0 - 0.35}] $c [expr {$x0 + 0.35}] $d
    set strap [list [expr {$x0 - 1.0}] [expr {$y0 - 0.3}] [expr {$x0 + 1.0}] [expr {$y1 + 0.3}]]
    rect metal6 {*}$strap
    return $strap
}

# ---- shielded spine --------------------------------------------------------
# A net's straps reach a Metal4 spine in the corridor through Metal3 leads,
# and the spine runs down into a Metal4 channel under the bottom row that
# ends at x = end. Spine, channel and leads lie between shield metal: Metal3
# under the spine and channel, Metal2 under the leads, Metal4 walls beside
# the spine and channel and over the leads, Metal5 over the spine and
# channel. The shield meets the ring's right side through a Metal2 plate.
# Where a lead lands, the Metal3 under the spine is cut. Returns the spine's
# top and the channel's y.
proc shielded_spine {net shield end} {
    global PIN FRAME MOS ROW BAR_Y0
    set x [dict get $FRAME spine]
    set ring_x1 [dict get $FRAME ring_x1]
    set channel [expr {[dict get [lindex $ROW 0] cy] + $BAR_Y0 - 1.4}]
    set top $channel
    set cuts {}
    foreach pin $PIN($net) {
        lassign $pin px0 py0 px1 py1
        set top [expr {max($top, $py1)}]
        lappend cuts [list [expr {$py0 - 0.25}] [expr {$py1 + 0.25}]]
        set edge [pin_device_edge $pin]
        if {$px1 < $x} {
            rect metal3 $px1 $py0 [expr {$x + 0.4}] $py1
            rect metal2 $edge [expr {$py0 - 0.3}] [expr {$ring_x1 - 0.3}] [expr {$py1 + 0.3}]
            rect metal4 $edge [expr {$py0 - 0.3}] [expr {$x - 0.55}] [expr {$py1 + 0.3}]
        } else {
            rect metal3 [expr {$x - 0.4}] $py0 $px0 $py1
            rect metal2 [expr {$x - 1.0}] [expr {$py0 - 0.3}] $edge [expr {$py1 + 0.3}]
            rect metal4 [expr {$x + 0.55}] [expr {$py0 - 0.3}] $edge [expr {$py1 + 0.3}]
        }
        rect via3 [expr {$x - 0.2}] [expr {$py0 + 0.05}] [expr {$x + 0.2}] [expr {$py1 - 0.05}]
    }
    set top [expr {$top + 0.1}]
    set roof [expr {$top + 1.0}]

    # spine and channel
    rect metal4 [expr {$x - 0.3}] [expr {$channel - 0.3}] [expr {$x + 0.3}] $top
    rect metal4 [expr {$x - 0.3}] [expr {$channel - 0.3}] [expr {$end + 0.4}] [expr {$channel + 0.3}]
    rect via3 [expr {$end - 0.25}] [expr {$channel - 0.25}] [expr {$end + 0.25}] [expr {$channel + 0.25}]
    lappend ::VERTICAL [list $net [expr {$x - 1.0}] [expr {$x + 1.0}] [expr {$channel - 1.0}] $roof]

    # Metal2 plate over the ring's right side
    set low [expr {[dict get $FRAME ring_y0] - 0.4}]
    rect metal2 [expr {$ring_x1 - 0.4}] $low [expr {$x + 1.0}] $roof
    rect via1 [expr {$ring_x1 - 0.25}] [expr {$low + 0.3}] [expr {$ring_x1 + 0.25}] [expr {$roof - 0.3}]

    # Metal3 under the spine, cut at the leads
    set pieces [list [expr {$channel - 1.0}]]
    foreach cut [lsort -real -index 0 $cuts] {
        lassign $cut c0 c1
        lappend pieces $c0 $c1
    }
    lappend pieces $roof
    foreach {p0 p1} $pieces {
        if {$p1 - $p0 < 0.6} continue
        rect metal3 [expr {$x - 1.0}] $p0 [expr {$x + 1.0}] $p1
        rect via2 [expr {$x - 0.8}] [expr {$p0 + 0.1}] [expr {$x + 0.8}] [expr {$p1 - 0.1}]
        rect via3 [expr {$x - 0.95}] [expr {$p0 + 0.1}] [expr {$x - 0.65}] [expr {$p1 - 0.1}]
        if {$p1 > $channel + 1.0} {
            rect via3 [expr {$x + 0.65}] [expr {max($p0, $channel + 0.55) + 0.1}] [expr {$x + 0.95}] [expr {$p1 - 0.1}]
        }
    }
    set stop [expr {$end - 0.9}]
    rect metal3 [expr {$x - 1.0}] [expr {$channel - 1.0}] $stop [expr {$channel + 1.0}]
    rect via3 [expr {$x + 1.2}] [expr {$channel - 0.95}] [expr {$stop - 0.2}] [expr {$channel - 0.65}]
    rect via3 [expr {$x + 1.2}] [expr {$channel + 0.65}] [expr {$stop - 0.2}] [expr {$channel + 0.95}]

    # Metal4 walls and Metal5 roof
    rect metal4 [expr {$x - 1.0}] [expr {$channel - 1.0}] [expr {$x - 0.55}] $roof
    rect metal4 [expr {$x + 0.55}] [expr {$channel + 0.55}] [expr {$x + 1.0}] $roof
    rect metal4 [expr {$x - 1.0}] [expr {$channel - 1.0}] [expr {$end + 1.0}] [expr {$channel - 0.55}]
    rect metal4 [expr {$x + 0.55}] [expr {$channel + 0.55}] [expr {$end + 1.0}] [expr {$channel + 1.0}]
    rect metal5 [expr {$x - 1.0}] [expr {$channel - 1.0}] [expr {$x + 1.0}] $roof
    rect metal5 [expr {$x - 1.0}] [expr {$channel - 1.0}] [expr {$end + 1.0}] [expr {$channel + 1.0}]
    rect via4 [expr {$x - 0.95}] [expr {$channel - 0.9}] [expr {$x - 0.65}] [expr {$roof - 0.1}]
    rect via4 [expr {$x + 0.65}] [expr {$channel + 0.65}] [expr {$x + 0.95}] [expr {$roof - 0.1}]
    rect via4 [expr {$x + 1.2}] [expr {$channel - 0.95}] [expr {$end + 0.9}] [expr {$channel - 0.65}]
    rect via4 [expr {$x + 1.2}] [expr {$channel + 0.65}] [expr {$end + 0.9}] [expr {$channel + 0.95}]
    return [list $top $channel]
}

# Outline edge of the device a strap belongs to, on the corridor's side.
proc pin_device_edge {pin} {
    global MOS FRAME
    lassign $pin px0 py0 px1 py1
    set spine [dict get $FRAME spine]
    foreach name [array names MOS] {
        set m $MOS($name)
        set cy [dict get $m cy]
        if {$py0 > $cy + 6.0 || $py1 < $cy - 4.5} continue
        if {$px1 < $spine && [dict get $m x1] >= $px1 - 1.0 && [dict get $m x0] < $px1} { return [dict get $m x1] }
        if {$px0 > $spine && [dict get $m x0] <= $px0 + 1.0 && [dict get $m x1] > $px0} { return [dict get $m x0] }
    }
    error "no device under the strap at $pin"
}

# ---- supply and output -----------------------------------------------------
# A TopMetal1 strap over the source straps of each row whose groups sit on
# net, from x0 (or the first group) to the last group, with via stacks down
# to the source straps wherever Metal4 and Metal5 have room. Returns the
# straps.
proc supply_straps {net {x0 ""}} {
    global ROW MOS
    set straps {}
    foreach row $ROW {
        set cy [dict get $row cy]
        set a 1e9
        set b -1e9
        foreach group [dict get $row groups] {
            if {[dict get $group bulk] ne $net} continue
            set a [expr {min($a, [dict get $group x0])}]
            set b [expr {max($b, [dict get $group x1])}]
            foreach name [dict get $group names] {
                set m $MOS($name)
                for {set sx [expr {[dict get $m x0] + 1.0}]} {$sx <= [dict get $m x1] - 1.0} {set sx [expr {$sx + 2.0}]} {
                    via_stack $sx [expr {$cy - 4.3}] [expr {$cy - 2.0}]
                }
            }
        }
        if {$a > $b} continue
        if {$x0 ne ""} { set a $x0 }
        set strap [list $a [expr {$cy - 4.6}] $b [expr {$cy - 1.9}]]
        rect metal6 {*}$strap
        lappend straps $strap
    }
    return $straps
}

# Via3 to TopVia1 on a Metal3 area at x, if Metal4 and Metal5 have room.
proc via_stack {x y0 y1} {
    set a [expr {$x - 0.5}]
    set b [expr {$x + 0.5}]
    if {![room metal4 $a $y0 $b $y1 0.25] || ![room metal5 $a $y0 $b $y1 0.25]} { return 0 }
    rect metal4 $a $y0 $b $y1
    rect metal5 $a $y0 $b $y1
    rect via3 [expr {$a + 0.15}] [expr {$y0 + 0.1}] [expr {$b - 0.15}] [expr {$y1 - 0.1}]
    rect via4 [expr {$a + 0.15}] [expr {$y0 + 0.1}] [expr {$b - 0.15}] [expr {$y1 - 0.1}]
    rect via5 [expr {$a + 0.15}] [expr {$y0 + 0.3}] [expr {$b - 0.15}] [expr {$y1 - 0.3}]
    return 1
}

# Wide Metal4 verticals through every pin of net, count of them spread over
# the pins' common x range, with via3 arrays on each pin.
proc strap_verticals {net count} {
    global PIN VERTICAL
    set low -1e9
    set high 1e9
    set ys {}
    foreach pin $PIN($net) {
        set low  [expr {max($low, [lindex $pin 0] + 0.6)}]
        set high [expr {min($high, [lindex $pin 2] - 0.6)}]
        lappend ys [lindex $pin 1] [lindex $pin 3]
    }
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    set xs {}
    set step [expr {($high - $low) / $count}]
    for {set k 0} {$k < $count} {incr k} {
        set x [free_x $net [expr {$low + $k * $step + 0.3}] [expr {$low + ($k + 1) * $step - 0.3}] $y0 $y1]
        if {$x eq ""} continue
        rect metal4 [expr {$x - 0.6}] $y0 [expr {$x + 0.6}] $y1
        lappend VERTICAL [list $net [expr {$x - 0.6}] [expr {$x + 0.6}] $y0 $y1]
        foreach pin $PIN($net) {
            rect via3 [expr {$x - 0.5}] [expr {[lindex $pin 1] + 0.05}] [expr {$x + 0.5}] [expr {[lindex $pin 3] - 0.05}]
        }
        lappend xs $x
    }
    if {$xs eq ""} { error "no room for the verticals of $net" }
    return $xs
}

# A TopMetal1 pin pad of net over a Metal3 strap, at the first x from the
# strap's left end where Metal4, Metal5 and TopMetal1 have room.
proc pin_pad {net strap} {
    lassign $strap x0 y0 x1 y1
    set yc [expr {($y0 + $y1) / 2.0}]
    for {set x [expr {$x0 + 1.2}]} {$x <= $x1 - 1.2} {set x [expr {$x + 0.5}]} {
        set pad [list [expr {$x - 1.0}] [expr {$yc - 1.0}] [expr {$x + 1.0}] [expr {$yc + 1.0}]]
        if {![room metal6 {*}$pad 1.7] || ![room metal4 [expr {$x - 0.5}] [expr {$yc - 0.5}] [expr {$x + 0.5}] [expr {$yc + 0.5}] 0.25] ||
            ![room metal5 [expr {$x - 0.5}] [expr {$yc - 0.5}] [expr {$x + 0.5}] [expr {$yc + 0.5}] 0.25]} continue
        rect via3 [expr {$x - 0.3}] [expr {$y0 + 0.05}] [expr {$x + 0.3}] [expr {$y1 - 0.05}]
        rect metal4 [expr {$x - 0.5}] [expr {$yc - 0.5}] [expr {$x + 0.5}] [expr {$yc + 0.5}]
        rect via4 [expr {$x - 0.3}] [expr {$yc - 0.3}] [expr {$x + 0.3}] [expr {$yc + 0.3}]
        rect metal5 [expr {$x - 0.5}] [expr {$yc - 0.5}] [expr {$x + 0.5}] [expr {$yc + 0.5}]
        rect via5 [expr {$x - 0.35}] [expr {$yc - 0.35}] [expr {$x + 0.35}] [expr {$yc + 0.35}]
        rect metal6 {*}$pad
        tag $net metal6 $pad 1
        return $pad
    }
    error "no room for the pin pad of $net on $strap"
}

# ---- passives --------------------------------------------------------------
proc rppd_cell {w l} {
    return [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0 doports 1]
}

proc mim_cell {w l} {
    return [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
}

# Plate under a MIM capacitor of bbox x0 y0 x1 y1: Metal4 bands (Slt.c
# allows no 30 um square of metal) joined at both ends. It is fed by shield
# metal that reaches its lower left corner.
proc mim_plate {x0 y0 x1 y1} {
    set plate_x0 [expr {$x0 + 0.3}]
    set plate_x1 [expr {$x1 - 0.3}]
    set plate_y0 [expr {$y0 + 0.2}]
    set plate_y1 [expr {$y1 - 0.3}]
    set bands [expr {int(ceil(($plate_y1 - $plate_y0 + 1.0) / 13.0))}]
    set band [expr {($plate_y1 - $plate_y0 + 1.0) / $bands - 1.0}]
    for {set i 0} {$i < $bands} {incr i} {
        set y0 [expr {$plate_y0 + $i * ($band + 1.0)}]
        rect metal4 $plate_x0 $y0 $plate_x1 [expr {$y0 + $band}]
    }
    rect metal4 $plate_x0 $plate_y0 [expr {$plate_x0 + 2.0}] $plate_y1
    rect metal4 [expr {$plate_x1 - 2.0}] $plate_y0 $plate_x1 $plate_y1
}
