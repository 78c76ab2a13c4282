# ==============================================================================
# gurna_core.tcl   layout of the current-reuse stack
# ==============================================================================

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# Widths are totals. The pair and the loads are interleaved in units of two
# fingers, so their finger counts are multiples of four (the schematic's nf=6
# is drawn as 8 fingers, which the comparison merges). MC1 and MC3 are folded
# into rows under Cc, MC3 taking two rows of the same height as MC1's one, and
# MC2 into three rows of three fingers. Each branch of the sink replica is three
# fingers in series on one diffusion, with its inner columns left open.

set load_w        60
set load_l        1
set load_fingers  8
set pair_w        84
set pair_l        1.45
set pair_fingers  8
set follower_w    200
set follower_l    1
set follower_nf   20
set sink_w        200
set sink_l        2
set sink_nf       20
set replica_w     4.85
set replica_l     2
set replica_nf    9
set mc1_w         80
set mc3_w         320
set mc3_rows      2
set mc_l          8
set mc_fingers    7
set mc2_w         90
set mc2_l         10
set mc2_nf        9
set mc2_rows      3
set gate_r_l      1195
set gate_r_nx     32
set sink_r_l      300
set sink_r_nx     10
set cc_w          30
set cc_l          30
set switch_w      0.84
set switch_l      0.35
set dummy_w       0.42
set mw_w          0.42
set mw_l          20
set mcw_w         10
set mcw_l         12
set short_l       0.15
set ms_w          4
set msd_w         2
set mk2_w         2
set mkd_w         1
set mk3_w         2
set nand_w        0.84
set mb2n_w        0.84
set mb2p_w        1.68

# ------------------------------------------------------------------------------
# Place in the tile
# ------------------------------------------------------------------------------
# The cell is drawn in the coordinates of the 150 um tile, so the tile places
# it at the origin. Cc's top plates lie under the in pad at the tile's centre.

set tx            13.3
set core_y1       4.0
set core_y2       149.0
set cc_x1         28.6
set cc_y1         45.0

# ------------------------------------------------------------------------------
# Drawing rules of this script
# ------------------------------------------------------------------------------

set line_w        0.46
set line_pitch    0.8
set strap_w       0.4
set ring_margin   0.6
set block_space   1.0

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc i {x} {
    return "[expr {round($x * 200)}]i"
}

proc ongrid {x} {
    return [expr {round($x * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

# bars of a given width about a centre line
proc hbar {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vbar {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc at {x y w h} {
    box values [i [expr {$x - $w / 2.0}]] [i [expr {$y - $h / 2.0}]] \
        [i [expr {$x + $w / 2.0}]] [i [expr {$y + $h / 2.0}]]
}

proc mcon {x y {w 0.17} {h 0.17}} {
    at $x $y $w $h
    sky130::mcon_draw
}

proc via1 {x y} {
    at $x $y 0.26 0.26
    sky130::via1_draw
}

proc via2 {x y} {
    at $x $y 0.28 0.28
    sky130::via2_draw
}

proc via3 {x y} {
    at $x $y 0.32 0.32
    sky130::via3_draw
}

# m4 down to m2, with enough m3 between
proc via23 {x y} {
    via3 $x $y
    via2 $x $y
    at $x $y 0.5 0.5
    paint m3
}

# bounding box of some layers in the edit cell, in um
proc extent {types {area {-10000 -10000 10000 10000}}} {
    lassign $area x1 y1 x2 y2
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    select clear
    select area $types
    set b [select bbox]
    select clear
    return [lmap v $b {expr {$v / 200.0}}]
}

# One generator call into a cell of its own, drawn about that cell's origin.
# Returns the extents of diffusion and poly contacts, in the cell.
proc draw_cell {cell generator parameters} {
    set cell gurna_core_$cell
    load $cell -silent
    box values 0 0 0 0
    sky130::${generator}_draw $parameters
    set diff [extent ndiff,ndiffc,pdiff,pdiffc,nfet,pfet,nfetlvt,pfetlvt]
    set contacts [extent pc]
    load gurna_core -silent
    return [dict create diff $diff pc $contacts]
}

proc place {cell x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    getcell gurna_core_$cell child 0 0
}

proc mos {device w l nf topc botc} {
    return [dict merge [sky130::sky130_fd_pr__${device}_defaults] \
        [list w $w l $l nf $nf guard 0 topc $topc botc $botc]]
}

# m1 from a diffusion column out to a line, with a via onto the line
proc column_to_line {x y_edge y_line} {
    set dir [expr {$y_line > $y_edge ? 1 : -1}]
    rect m1 [expr {$x - 0.13}] [expr {$y_edge - 0.3 * $dir}] \
        [expr {$x + 0.13}] [expr {$y_line + 0.18 * $dir}]
    via1_narrow $x $y_line
}

# via1 whose m1 is no wider than a column, for fingers close together
proc via1_narrow {x y} {
    at $x $y 0.26 0.26
    paint via1
    at $x $y 0.26 0.36
    paint m1
    at $x $y 0.36 0.26
    paint m2
}

# m2 to m4 on one spot, with enough m3 between
proc via24 {x y} {
    via2 $x $y
    via3 $x $y
    at $x $y 0.5 0.5
    paint m3
}

# Lines are recorded first and drawn once the straps are known.
set lines {}
set straps {}
set ties {}

proc line {net y x1 x2} {
    global lines
    lappend lines [list $net $y $x1 $x2]
}

proc strap {net x} {
    global straps
    lappend straps [list $net $x]
}

# a tie onto a device column, which has its own contacts, is bare
proc tie {net x y {bare 0}} {
    global ties
    lappend ties [list $net $x $y $bare]
}

proc strap_xs {net} {
    global straps
    set xs {}
    foreach s $straps {
        if {[lindex $s 0] eq $net} {lappend xs [lindex $s 1]}
    }
    return $xs
}
# ------------------------------------------------------------------------------
# Two rows with their gates facing each other
# ------------------------------------------------------------------------------
# Each row is one generator call. The upper row has its poly contacts below,
# the lower row above, and the gate lines run between them. Every diffusion
# column leaves outwards to the line of its net on that side. Fingers whose
# gate is "tie" are dummies, tied by li to the ring beside them.

proc gate_groups {gates} {
    set groups {}
    set start 0
    for {set k 1} {$k <= [llength $gates]} {incr k} {
        if {$k == [llength $gates] || [lindex $gates $k] ne [lindex $gates $start]} {
            lappend groups [list [lindex $gates $start] $start [expr {$k - 1}]]
            set start $k
        }
    }
    return $groups
}

# Rows for two matched devices of n fingers each, in units of two fingers
# about a shared drain: ABBA above, BAAB below. With dummies, a tied finger
# closes each end of both rows.
proc interleave {fingers gate_a drain_a gate_b drain_b source {dummies 0}} {
    set rows {}
    foreach swap {0 1} {
        set gates {}
        set columns [list $source]
        for {set k 0} {$k < $fingers / 2} {incr k} {
            set a [expr {($k % 4 == 0 || $k % 4 == 3) != $swap}]
            lappend gates {*}[lrepeat 2 [expr {$a ? $gate_a : $gate_b}]]
            lappend columns [expr {$a ? $drain_a : $drain_b}] $source
        }
        if {$dummies} {
            set gates [list tie {*}$gates tie]
            set columns [list $source {*}$columns $source]
        }
        lappend rows [dict create gates $gates columns $columns]
    }
    return $rows
}

# columns of a single device, source and drain in turn
proc alternate {n even odd} {
    set nets {}
    for {set k 0} {$k <= $n} {incr k} {
        lappend nets [expr {$k % 2 ? $odd : $even}]
    }
    return $nets
}

proc two_rows {name device w l cx ybase upper lower gatelines toplines bottomlines {island 0}} {
    global line_pitch ring_margin
    set nf [llength [dict get $upper gates]]
    set gap [expr {$line_pitch * ([llength $gatelines] + 1)}]

    # rows, lower first
    set lo [draw_cell ${name}_lower sky130_fd_pr__$device [mos $device $w $l $nf 1 0]]
    set up [draw_cell ${name}_upper sky130_fd_pr__$device [mos $device $w $l $nf 0 1]]
    set ld [dict get $lo diff]
    set lp [dict get $lo pc]
    set ud [dict get $up diff]
    set upc [dict get $up pc]
    set y_lo [ongrid [expr {$ybase - [lindex $ld 1]}]]
    set strap_lo [expr {$y_lo + ([lindex $lp 1] + [lindex $lp 3]) / 2.0}]
    set strap_up [expr {$strap_lo + $gap}]
    set y_up [ongrid [expr {$strap_up - ([lindex $upc 1] + [lindex $upc 3]) / 2.0}]]
    set strap_up [expr {$y_up + ([lindex $upc 1] + [lindex $upc 3]) / 2.0}]
    place ${name}_lower $cx $y_lo
    place ${name}_upper $cx $y_up

    set pitch [expr {([lindex $ld 2] - [lindex $ld 0] - 0.29) / $nf}]
    set x_first [expr {$cx - ($nf - 1) * $pitch / 2.0}]
    set lo_y1 [expr {$y_lo + [lindex $ld 1]}]
    set lo_y2 [expr {$y_lo + [lindex $ld 3]}]
    set up_y1 [expr {$y_up + [lindex $ud 1]}]
    set up_y2 [expr {$y_up + [lindex $ud 3]}]
    set x1 [expr {$cx + [lindex $ld 0]}]
    set x2 [expr {$cx + [lindex $ld 2]}]

    # Dummies on diffusion of their own, every terminal on the ring's net, so
    # that they drop out of the comparison with the schematic.
    set rx1 $x1
    set rx2 $x2
    if {$island} {
        set dlo [draw_cell ${name}_dummy_lower sky130_fd_pr__$device [mos $device $w $l 1 1 0]]
        draw_cell ${name}_dummy_upper sky130_fd_pr__$device [mos $device $w $l 1 0 1]]
        set half [expr {[lindex [dict get $dlo diff] 2]}]
        set xd1 [ongrid [expr {$x1 - 0.3 - $half}]]
        set xd2 [ongrid [expr {$x2 + 0.3 + $half}]]
        set rx1 [expr {$xd1 - $half}]
        set rx2 [expr {$xd2 + $half}]
        set sides [list [expr {$rx1 - $ring_margin}] [expr {$rx2 + $ring_margin}]]
        foreach xd [list $xd1 $xd2] side $sides {
            set inner [expr {$xd + ($xd < $cx ? 1 : -1) * $pitch / 2.0}]
            set edge [expr {$inner + ($xd < $cx ? 0.115 : -0.115)}]
            place ${name}_dummy_lower $xd $y_lo
            place ${name}_dummy_upper $xd $y_up
            foreach ystrap [list $strap_lo $strap_up] {
                hbar li $xd $side $ystrap 0.17
            }
            foreach y [list [expr {($lo_y1 + $lo_y2) / 2.0}] [expr {($up_y1 + $up_y2) / 2.0}]] {
                hbar m1 $edge $side $y 0.26
            }
        }
    }

    # ring around both rows
    set ring [list [expr {$rx1 - $ring_margin}] [expr {$lo_y1 - $ring_margin}] \
        [expr {$rx2 + $ring_margin}] [expr {$up_y2 + $ring_margin}]]

    # gate lines and straps between the rows
    set ylines {}
    set k 1
    foreach net $gatelines {
        set y [expr {$strap_up - $k * $line_pitch}]
        dict set ylines $net $y
        line $net $y $x1 $x2
        incr k
    }
    set half_contact [expr {([lindex $lp 3] - [lindex $lp 1]) / 2.0 + 0.03}]
    foreach row [list upper lower] ystrap [list $strap_up $strap_lo] {
        set spec [expr {$row eq "upper" ? $upper : $lower}]
        foreach group [gate_groups [dict get $spec gates]] {
            lassign $group net first last
            set xa [expr {$x_first + $first * $pitch}]
            set xb [expr {$x_first + $last * $pitch}]
            if {$net eq "tie"} {
                # dummy gate to the ring side on li
                set side [expr {$first == 0 ? [lindex $ring 0] : [lindex $ring 2]}]
                hbar li $xa $side $ystrap 0.17
                continue
            }
            hbar m1 $xa $xb $ystrap [expr {2 * $half_contact}]
            set xs [expr {$row eq "upper" ? $xa : $xb}]
            set yl [dict get $ylines $net]
            vbar m1 $xs $ystrap $yl 0.26
            via1 $xs $yl
        }
    }

    # columns out to the lines above and below
    set first_line [expr {$ring_margin + 0.6}]
    set yt {}
    set k 0
    foreach net $toplines {
        set y [expr {$up_y2 + $first_line + $k * $line_pitch}]
        dict set yt $net $y
        line $net $y $x1 $x2
        incr k
    }
    set yb {}
    set k 0
    foreach net $bottomlines {
        set y [expr {$lo_y1 - $first_line - $k * $line_pitch}]
        dict set yb $net $y
        line $net $y $x1 $x2
        incr k
    }
    set x_column [expr {$x_first - $pitch / 2.0}]
    foreach net [dict get $upper columns] {
        if {[dict exists $yt $net]} {column_to_line $x_column $up_y2 [dict get $yt $net]}
        set x_column [expr {$x_column + $pitch}]
    }
    set x_column [expr {$x_first - $pitch / 2.0}]
    foreach net [dict get $lower columns] {
        if {[dict exists $yb $net]} {column_to_line $x_column $lo_y1 [dict get $yb $net]}
        set x_column [expr {$x_column + $pitch}]
    }

    set top [expr {$up_y2 + $first_line + ([llength $toplines] - 1) * $line_pitch}]
    set bottom [expr {$lo_y1 - $first_line - ([llength $bottomlines] - 1) * $line_pitch}]
    return [dict create ring $ring top $top bottom $bottom \
        upper_mid [expr {($up_y1 + $up_y2) / 2.0}] \
        lower_mid [expr {($lo_y1 + $lo_y2) / 2.0}] \
        gatelines $ylines toplines $yt bottomlines $yb]
}

proc pring {ring} {
    lassign $ring x1 y1 x2 y2
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    sky130::subconn_guard_draw
}

proc nring {ring} {
    lassign $ring x1 y1 x2 y2
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    sky130::nwell_draw
}

# ring ties at mid height of both rows, on both sides
proc ring_ties {net block} {
    lassign [dict get $block ring] x1 y1 x2 y2
    foreach y [list [dict get $block upper_mid] [dict get $block lower_mid]] {
        tie $net $x1 $y
        tie $net $x2 $y
    }
}
# ------------------------------------------------------------------------------
# Single devices
# ------------------------------------------------------------------------------
# One finger centred on its diffusion at x, y, with its poly contact on top or
# below. Returns the columns, the diffusion's edges and the gate contact.

proc small {name device w l x y {gate top}} {
    set cell [draw_cell $name sky130_fd_pr__$device \
        [mos $device $w $l 1 [expr {$gate eq "top"}] [expr {$gate eq "bottom"}]]]
    lassign [dict get $cell diff] dx1 dy1 dx2 dy2
    lassign [dict get $cell pc] px1 py1 px2 py2
    set ox [ongrid [expr {$x - ($dx1 + $dx2) / 2.0}]]
    set oy [ongrid [expr {$y - ($dy1 + $dy2) / 2.0}]]
    place $name $ox $oy
    return [dict create x [expr {$ox + ($dx1 + $dx2) / 2.0}] \
        left [expr {$ox + $dx1 + 0.145}] right [expr {$ox + $dx2 - 0.145}] \
        bottom [expr {$oy + $dy1}] top [expr {$oy + $dy2}] \
        gate [expr {$oy + ($py1 + $py2) / 2.0}]]
}

# n-well tap, tall enough for the mcon of a tie
proc ntap {x y {h 0.6}} {
    at $x $y 0.17 $h
    paint nsc
    at $x $y 0.17 [expr {$h + 0.16}]
    paint li
    at $x $y 0.17 [expr {$h + 0.24}]
    paint nsd
}
# ------------------------------------------------------------------------------
# Straps over the column
# ------------------------------------------------------------------------------
# The straps run on m3 over the devices, so the column is no wider than its
# widest block. Each line and each ring tie takes a via2 at every strap of its
# net on its side. A reach stretches a strap to a point of its own.

set reaches {}

proc strap {net x {w 0.4}} {
    global straps
    lappend straps [list $net $x $w]
}

proc reach {net x y} {
    global reaches
    lappend reaches [list $net $x $y]
}

proc draw_straps {} {
    global lines straps ties reaches tx line_w
    foreach s $straps {
        lassign $s net x w
        set ys {}
        foreach l $lines {
            if {[lindex $l 0] eq $net} {lappend ys [lindex $l 1]}
        }
        foreach t $ties {
            lassign $t tnet tx_ ty
            if {$tnet eq $net && ($tx_ < $tx) == ($x < $tx)} {lappend ys $ty}
        }
        foreach r $reaches {
            lassign $r rnet rx ry
            if {$rnet eq $net && abs($rx - $x) < 0.01} {lappend ys $ry}
        }
        if {$ys eq {}} continue
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
        rect m3 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
    }
    foreach l $lines {
        lassign $l net y x1 x2
        foreach x [strap_xs $net] {
            set x1 [expr {min($x1, $x - 0.25)}]
            set x2 [expr {max($x2, $x + 0.25)}]
            via2 $x $y
        }
        rect m2 $x1 [expr {$y - $line_w / 2}] $x2 [expr {$y + $line_w / 2}]
    }
    foreach t $ties {
        lassign $t net x y bare
        foreach xs [strap_xs $net] {
            if {($xs < $tx) != ($x < $tx)} continue
            if {!$bare} {mcon $x $y 0.17 0.6}
            via1 $x $y
            via2 $xs $y
            rect m2 [expr {min($x, $xs) - 0.2}] [expr {$y - $line_w / 2}] \
                [expr {max($x, $xs) + 0.2}] [expr {$y + $line_w / 2}]
        }
    }
}

# ------------------------------------------------------------------------------
# MOS capacitors
# ------------------------------------------------------------------------------
# Rows of cells with contacts at both ends of every finger, each row given as
# its finger width and the net of its diffusion, bottom first. A substrate tap
# runs between rows to keep every diffusion within the latch-up distance of a
# tap. m1 bands on the contacts meet two end straps, which carry the gate, and
# m2 plates tie the diffusion columns of each row to its net and shield the
# gates. Only vss plates reach the ring and the taps.

proc mos_cap {name device l nf rows cx y {anchor bottom}} {
    global ring_margin
    set band 0.17
    set cells {}
    foreach row $rows {
        set w [lindex $row 0]
        if {![dict exists $cells $w]} {
            set cell ${name}_[string map {. p} $w]
            dict set cells $w [dict merge [draw_cell $cell sky130_fd_pr__$device \
                [mos $device $w $l $nf 1 1]] [dict create cell $cell]]
        }
    }

    # row origins, packed 1 um apart at their poly contacts
    set origins {}
    set n [llength $rows]
    if {$anchor eq "bottom"} {
        set p [dict get $cells [lindex $rows 0 0] pc]
        set yr [ongrid [expr {$y - [lindex $p 1]}]]
        for {set r 0} {$r < $n} {incr r} {
            lappend origins $yr
            if {$r < $n - 1} {
                set p [dict get $cells [lindex $rows $r 0] pc]
                set q [dict get $cells [lindex $rows [expr {$r + 1}] 0] pc]
                set yr [ongrid [expr {$yr + [lindex $p 3] + 1.0 - [lindex $q 1]}]]
            }
        }
    } else {
        set p [dict get $cells [lindex $rows end 0] pc]
        set yr [ongrid [expr {$y - [lindex $p 3]}]]
        for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
            set origins [linsert $origins 0 $yr]
            if {$r > 0} {
                set p [dict get $cells [lindex $rows $r 0] pc]
                set q [dict get $cells [lindex $rows [expr {$r - 1}] 0] pc]
                set yr [ongrid [expr {$yr + [lindex $p 1] - 1.0 - [lindex $q 3]}]]
            }
        }
    }
    foreach row $rows yr $origins {
        place [dict get $cells [lindex $row 0] cell] $cx $yr
    }
    set d [dict get $cells [lindex $rows 0 0] diff]
    set x1 [expr {$cx + [lindex $d 0]}]
    set x2 [expr {$cx + [lindex $d 2]}]
    set pitch [expr {($x2 - $x1 - 0.29) / $nf}]

    # gate bands and end straps, with a substrate tap between rows
    set sx1 [expr {$x1 - 0.6}]
    set sx2 [expr {$x2 + 0.6}]
    set taps {}
    for {set r 0} {$r < $n} {incr r} {
        set yr [lindex $origins $r]
        set p [dict get $cells [lindex $rows $r 0] pc]
        foreach yc [list [expr {$yr + [lindex $p 1] + $band / 2}] \
                [expr {$yr + [lindex $p 3] - $band / 2}]] {
            hbar m1 [expr {$sx1 - 0.15}] [expr {$sx2 + 0.15}] $yc 0.23
        }
        if {$r > 0} {
            set yt [expr {$yr + [lindex $p 1] - 0.5}]
            lappend taps $yt
            at [expr {($x1 + $x2) / 2.0}] $yt [expr {$x2 - $x1 - 0.6}] 0.17
            sky130::subconn_draw
            at [expr {($x1 + $x2) / 2.0}] $yt [expr {$x2 - $x1 - 0.8}] 0.17
            sky130::mcon_draw
            set upper [lindex $rows $r 1]
            set lower [lindex $rows [expr {$r - 1}] 1]
            if {$upper eq "vss" || $lower eq "vss"} {
                set k_max [expr {max(1, int(($x2 - $x1) / 3.0))}]
                for {set k 0} {$k <= $k_max} {incr k} {
                    via1 [expr {$x1 + 1.0 + $k * ($x2 - $x1 - 2.0) / $k_max}] $yt
                }
            }
        }
    }
    set p [dict get $cells [lindex $rows 0 0] pc]
    set gy1 [expr {[lindex $origins 0] + [lindex $p 1] - 0.03}]
    set p [dict get $cells [lindex $rows end 0] pc]
    set gy2 [expr {[lindex $origins end] + [lindex $p 3] + 0.03}]
    vbar m1 $sx1 $gy1 $gy2 0.3
    vbar m1 $sx2 $gy1 $gy2 0.3
    set ring [list [expr {$x1 - 1.2}] [expr {$gy1 - $ring_margin}] \
        [expr {$x2 + 1.2}] [expr {$gy2 + $ring_margin}]]

    # plates over the columns, a vss plate taking the tap beside it
    set spans {}
    for {set r 0} {$r < $n} {incr r} {
        set d [dict get $cells [lindex $rows $r 0] diff]
        set net [lindex $rows $r 1]
        set lo [expr {[lindex $origins $r] + [lindex $d 1] - 0.2}]
        set hi [expr {[lindex $origins $r] + [lindex $d 3] + 0.2}]
        if {$net eq "vss"} {
            set lo [expr {$r == 0 ? [lindex $ring 1] - 0.23 : [lindex $taps $r-1] - 0.23}]
            if {$r == $n - 1} {set hi [expr {[lindex $ring 3] + 0.23}]}
        }
        if {$r > 0 && [lindex $rows $r-1 1] eq $net} {
            lset spans end 2 $lo
        } elseif {$r > 0 && [lindex $rows $r-1 1] eq "vss"} {
            lset spans end 2 [expr {[lindex $taps $r-1] + 0.23}]
        }
        lappend spans [list $net $lo $hi]
    }
    foreach span $spans {
        rect m2 $x1 [lindex $span 1] $x2 [lindex $span 2]
    }
    for {set r 0} {$r < $n} {incr r} {
        set d [dict get $cells [lindex $rows $r 0] diff]
        set ry1 [expr {[lindex $origins $r] + [lindex $d 1] + 0.4}]
        set ry2 [expr {[lindex $origins $r] + [lindex $d 3] - 0.4}]
        set k_max [expr {max(1, int(($ry2 - $ry1) / 2.0))}]
        for {set c 0} {$c <= $nf} {incr c} {
            set xc [expr {$x1 + 0.145 + $c * $pitch}]
            for {set k 0} {$k <= $k_max} {incr k} {
                via1 $xc [expr {$ry1 + $k * ($ry2 - $ry1) / $k_max}]
            }
        }
    }
    pring $ring
    set k_max [expr {max(1, int(($x2 - $x1) / 3.0))}]
    for {set k 0} {$k <= $k_max} {incr k} {
        set xt [expr {$x1 + 2.0 + $k * ($x2 - $x1 - 4.0) / $k_max}]
        foreach yt [list [lindex $ring 1] [lindex $ring 3]] \
                net [list [lindex $rows 0 1] [lindex $rows end 1]] {
            mcon $xt $yt 0.6 0.17
            if {$net eq "vss"} {via1 $xt $yt}
        }
    }
    return [dict create ring $ring strap_left $sx1 strap_right $sx2 \
        gate_y1 $gy1 gate_y2 $gy2 plate [list $x1 $x2] plates $spans]
}

# ------------------------------------------------------------------------------
# Snake resistors
# ------------------------------------------------------------------------------
# The generator's l is per finger. Its end contacts take 2.16 um from each end
# finger, every turn adds 0.13 um, and extraction adds 0.16 um, so l is set
# for the extracted length to equal the schematic's.

proc snake {name total nx} {
    set l [ongrid [expr {($total + 4.16 - 0.13 * ($nx - 1)) / $nx}]]
    set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list l $l nx $nx snake 1 guard 0]]
    load gurna_core_$name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw $parameters
    load gurna_core -silent
    return [dict create l $l nx $nx width [expr {($nx - 1) * 0.83 + 0.35}]]
}

# place a snake by its lower left corner; returns its two end contacts
proc place_snake {name snake x y} {
    set l [dict get $snake l]
    set width [dict get $snake width]
    set cx [expr {$x + $width / 2.0}]
    set cy [expr {$y + $l / 2.0}]
    place $name $cx $cy
    set xa [expr {$x + 0.175}]
    set xb [expr {$x + $width - 0.175}]
    set yc [expr {$y + 1.08}]
    return [list $xa $yc $xb $yc]
}

# m1 pad on an end contact, with a via to m2 at height y
proc terminal {x y_contact {y_via {}}} {
    mcon $x $y_contact 0.17 1.6
    vbar m1 $x [expr {$y_contact - 0.9}] [expr {$y_contact + 0.9}] 0.36
    if {$y_via ne {}} {
        vbar m1 $x $y_contact $y_via 0.36
        via1 $x $y_via
    }
}

# ------------------------------------------------------------------------------
# Start
# ------------------------------------------------------------------------------

# Cells left on disk by an earlier run would be loaded and drawn over.
foreach f [glob -nocomplain gurna_core.mag gurna_core_*.mag] {
    file delete $f
}
load gurna_core -silent
snap internal

set first_line [expr {$ring_margin + 0.6}]

proc report {name args} {
    puts "layout: $name [join $args { }]"
}

# ------------------------------------------------------------------------------
# Loads, ABBA over BAAB in their n-well, at the bottom of the column
# ------------------------------------------------------------------------------

lassign [interleave $load_fingers vload outn vload outp vdd 1] upper lower
set loads [two_rows loads pfet_01v8 [expr {$load_w / double($load_fingers)}] $load_l $tx 7.4 \
    $upper $lower {vload} {vdd outn outp} {vdd outn outp}]
nring [dict get $loads ring]
ring_ties vdd $loads

# ------------------------------------------------------------------------------
# Input pair, ABBA over BAAB with a dummy at each end of both rows
# ------------------------------------------------------------------------------

lassign [interleave $pair_fingers g1 outn g2 outp junction] upper lower
set base [expr {[dict get $loads top] + $block_space + $first_line + 2 * $line_pitch}]
set pair [two_rows pair nfet_01v8 [expr {$pair_w / double($pair_fingers)}] $pair_l $tx $base \
    $upper $lower {g1 g2} {outn outp junction} {junction outn outp} 1]
pring [dict get $pair ring]
ring_ties vss $pair

# ------------------------------------------------------------------------------
# Follower in deep n-well
# ------------------------------------------------------------------------------
# The p-well ring inside ties the body to source. The deep n-well's own
# n-well ring is tied to well, the output of the supply filter.

set nf [expr {$follower_nf / 2}]
set row [dict create gates [lrepeat $nf in] columns [alternate $nf source junction]]
set base [expr {[dict get $pair top] + $first_line + $line_pitch}]
set follower [two_rows follower nfet_01v8 [expr {$follower_w / double($follower_nf)}] \
    $follower_l $tx $base $row $row {in} {junction source} {source junction}]
pring [dict get $follower ring]
ring_ties source $follower
lassign [dict get $follower ring] x1 y1 x2 y2
set dnw_inset [expr {0.085 + 0.4 + 1.03}]
set deep [list [expr {$x1 - $dnw_inset}] [expr {$y1 - $dnw_inset}] \
    [expr {$x2 + $dnw_inset}] [expr {$y2 + $dnw_inset}]]
box values [i [lindex $deep 0]] [i [lindex $deep 1]] [i [lindex $deep 2]] [i [lindex $deep 3]]
sky130::deep_nwell_draw
dict set follower deep $deep
# The well ties sit 3 um off mid height, on the right only, where the
# well's route leaves for the filter.
set well_ties [list [expr {[dict get $follower upper_mid] + 3.0}] \
    [expr {[dict get $follower lower_mid] - 3.0}]]
set well_x [expr {[lindex $deep 2] + 0.03}]

# ------------------------------------------------------------------------------
# Sink
# ------------------------------------------------------------------------------

set nf [expr {$sink_nf / 2}]
set row [dict create gates [lrepeat $nf vsink] columns [alternate $nf vss source]]
set base [expr {[dict get $follower top] + $first_line + $line_pitch}]
set sink [two_rows sink nfet_01v8 [expr {$sink_w / double($sink_nf)}] $sink_l \
    $tx $base $row $row {vsink} {source vss} {vss source}]
pring [dict get $sink ring]
ring_ties vss $sink

# ------------------------------------------------------------------------------
# Sink replica above the sink, on the sink's own vss line
# ------------------------------------------------------------------------------
# Columns 0 and 6 are vsinkb and rise into the gate strap, columns 3 and 9 drop
# to the sink's vss line, and the others join fingers in series.

set cell [draw_cell replica sky130_fd_pr__nfet_01v8 [mos nfet_01v8 $replica_w $replica_l $replica_nf 1 0]]
lassign [dict get $cell diff] dx1 dy1 dx2 dy2
lassign [dict get $cell pc] px1 py1 px2 py2
set y_sink_vss [dict get $sink toplines vss]
set oy [ongrid [expr {$y_sink_vss + 1.45 - $dy1}]]
place replica $tx $oy
set pitch [expr {($dx2 - $dx1 - 0.29) / $replica_nf}]
set x_column [expr {$tx + $dx1 + 0.145}]
set replica_bottom [expr {$oy + $dy1}]
set replica_gate [expr {$oy + ($py1 + $py2) / 2.0}]
hbar m1 [expr {$x_column - 0.13}] [expr {$tx + $px2}] $replica_gate [expr {$py2 - $py1 + 0.06}]
foreach net {vsinkb {} {} vss {} {} vsinkb {} {} vss} {
    if {$net eq "vsinkb"} {
        vbar m1 $x_column [expr {$oy + $dy2 - 0.3}] $replica_gate 0.26
    } elseif {$net eq "vss"} {
        column_to_line $x_column $replica_bottom $y_sink_vss
    }
    set x_column [expr {$x_column + $pitch}]
}
set replica_ring [list [expr {$tx + $dx1 - $ring_margin}] [expr {$replica_bottom - $ring_margin}] \
    [expr {$tx + $dx2 + $ring_margin}] [expr {$oy + $py2 + $ring_margin}]]
pring $replica_ring
set y [expr {($replica_bottom + $oy + $dy2) / 2.0}]
tie vss [lindex $replica_ring 0] $y
tie vss [lindex $replica_ring 2] $y
report replica [lmap v $replica_ring {format %.2f $v}] gate $replica_gate

# ------------------------------------------------------------------------------
# Straps over the column
# ------------------------------------------------------------------------------
# vdd runs on the left only, wide enough to shield three of the blank rails
# that pass over it on m4, and leaves the channel beside Cc to the routes of the
# gate networks and the pin.

strap vdd      [expr {$tx - 10.9}] 1.6
strap vss      [expr {$tx - 8.9}] 1.0
strap junction [expr {$tx - 7.7}]
strap outn     [expr {$tx - 6.9}]
strap outp     [expr {$tx + 6.9}]
strap junction [expr {$tx + 7.7}]
strap vss      [expr {$tx + 8.9}] 1.0
strap source   [expr {$tx + 10.1}]
set rail_x [dict create blank_n [expr {$tx - 6.1}] blank_b [expr {$tx - 5.4}] \
    join_n [expr {$tx - 4.7}] sink_hold [expr {$tx - 4.0}]]

foreach block {loads pair follower sink} {
    report $block ring [lmap v [dict get [set $block] ring] {format %.2f $v}] \
        bottom [format %.2f [dict get [set $block] bottom]] top [format %.2f [dict get [set $block] top]]
}
report deep [lmap v $deep {format %.2f $v}]

# ------------------------------------------------------------------------------
# Cc, two columns with their bottom-plate strips outside
# ------------------------------------------------------------------------------
# The generator leaves an m4 strip on each column's bottom plates. The left
# column is mirrored so that both strips lie on the outer edges and only top
# plates and the central gap lie under the in pad.

set cc_parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $cc_w l $cc_l nx 1 ny 2 bconnect 0 tconnect 0]]
load gurna_core_cc -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw $cc_parameters
set column [extent m3]
set capm [extent mimcap]
load gurna_core -silent
set column_w [expr {[lindex $column 2] - [lindex $column 0]}]
set cc_height [expr {[lindex $column 3] - [lindex $column 1]}]
set cc_gap 1.2
set cc_x2 [expr {$cc_x1 + 2 * $column_w + $cc_gap}]
set cc_y2 [expr {$cc_y1 + $cc_height}]
set cc_cx [expr {($cc_x1 + $cc_x2) / 2.0}]
set cc_cy [expr {($cc_y1 + $cc_y2) / 2.0}]
set left_cx [expr {$cc_x1 - [lindex $column 0]}]
set right_cx [expr {$cc_x2 - [lindex $column 2]}]
box values [i $left_cx] [i $cc_cy] [i $left_cx] [i $cc_cy]
getcell gurna_core_cc h child 0 0
box values [i $right_cx] [i $cc_cy] [i $right_cx] [i $cc_cy]
getcell gurna_core_cc child 0 0
set cap_right [expr {$right_cx + ([lindex $capm 0] + [lindex $capm 2]) / 2.0}]
set cap_left [expr {$left_cx - ([lindex $capm 0] + [lindex $capm 2]) / 2.0}]
report cc $cc_x1 $cc_y1 $cc_x2 $cc_y2 caps $cap_left $cap_right

# bottom plates across the gaps, top plates through the gap between rows
rect m3 [expr {$cc_cx - $cc_gap / 2.0 - 0.1}] $cc_y1 [expr {$cc_cx + $cc_gap / 2.0 + 0.1}] $cc_y2
rect m3 $cc_x1 [expr {$cc_cy - 0.7}] $cc_x2 [expr {$cc_cy + 0.7}]
foreach x [list $cap_left $cap_right] {
    rect m4 [expr {$x - 1.0}] [expr {$cc_cy - 1.5}] [expr {$x + 1.0}] [expr {$cc_cy + 1.5}]
}
hbar m4 $cap_left $cap_right $cc_cy 0.6

# MC1 at the bottom, MC3 in the two rows above it, under Cc
set mc3_fw [ongrid [expr {$mc3_w / double($mc3_rows * $mc_fingers)}]]
set mc1_fw [ongrid [expr {$mc1_w / double($mc_fingers)}]]
set rows [concat [list [list $mc1_fw vss]] [lrepeat $mc3_rows [list $mc3_fw sinkcap]]]
set mc1 [mos_cap mc1 nfet_01v8_lvt $mc_l $mc_fingers $rows $cc_cx [expr {$cc_y1 + 1.2}]]
report mc1 [lmap v [dict get $mc1 ring] {format %.2f $v}]

# ------------------------------------------------------------------------------
# R1, R3 and R4 above Cc, terminals at the bottom
# ------------------------------------------------------------------------------

set r_gate [snake r_gate $gate_r_l $gate_r_nx]
set r_sink [snake r_sink $sink_r_l $sink_r_nx]
set r_ring_y1 [expr {$cc_y2 + 2.6}]
set r_y [expr {$r_ring_y1 + 1.0}]
set x [expr {$cc_x1 + 1.0}]
lassign [place_snake r_gate $r_gate $x $r_y] r1a_x ry r1b_x
set x [expr {$x + [dict get $r_gate width] + 0.8}]
lassign [place_snake r_gate $r_gate $x $r_y] r3a_x ry r3b_x
set x [expr {$x + [dict get $r_gate width] + 0.8}]
lassign [place_snake r_sink $r_sink $x $r_y] r4a_x ry r4b_x
set r_top [expr {$r_y + max([dict get $r_gate l], [dict get $r_sink l])}]
set r_ring [list $cc_x1 $r_ring_y1 [expr {$x + [dict get $r_sink width] + 1.0}] [expr {$r_top + 1.0}]]
pring $r_ring
report r_ring [lmap v $r_ring {format %.2f $v}] ry $ry

# ------------------------------------------------------------------------------
# R2 and MC2 below Cc
# ------------------------------------------------------------------------------

set r2_ring_y2 [expr {$cc_y1 - 0.3}]
set r2_y [expr {$r2_ring_y2 - 1.0 - [dict get $r_gate l]}]
set x [expr {$cc_x1 + 1.0}]
lassign [place_snake r_gate $r_gate $x $r2_y] r2a_x ry2 r2b_x
set r2_ring [list $cc_x1 [expr {$r2_y - 1.0}] [expr {$x + [dict get $r_gate width] + 1.0}] $r2_ring_y2]
pring $r2_ring
report r2_ring [lmap v $r2_ring {format %.2f $v}] ry2 $ry2

set fw [expr {$mc2_w / double($mc2_nf)}]
set nf [expr {$mc2_nf / $mc2_rows}]
set mc2 [mos_cap mc2 nfet_01v8 $mc2_l $nf [lrepeat $mc2_rows [list $fw vss]] \
    [expr {$cc_x2 - 17.0}] [expr {$r2_ring_y2 - 0.63}] top]
report mc2 [lmap v [dict get $mc2 ring] {format %.2f $v}]
# MC2's vss plate up onto MC1's
foreach x {64.0 72.0 80.0 88.0} {
    vbar m2 $x [expr {$r2_ring_y2 - 0.1}] [expr {$cc_y1 + 0.9}] 0.5
}
# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------
# blank_n, blank_b, join_n and sink_hold come down from the logic at the top on
# m4 over the left vdd and vss straps, which shield the devices below. A feed
# leaves its rail on m4 in a gap between blocks, where only lines lie, crosses
# to the channel beside Cc, and drops onto its gate there. No blank line runs
# over a gate of the stack.

set rail4_x [dict create join_n 1.8 blank_b 2.4 blank_n 3.0 sink_hold [expr {$tx - 8.9}]]
set rail4_ys [dict create join_n {} blank_b {} blank_n {} sink_hold {}]

proc feed {net y_gap x_drop y_gate x_gate} {
    global rail4_x rail4_ys
    set xr [dict get $rail4_x $net]
    dict lappend rail4_ys $net $y_gap
    hbar m4 [expr {$xr - 0.15}] [expr {$x_drop + 0.15}] $y_gap 0.3
    vbar m4 $x_drop [expr {min($y_gap, $y_gate) - 0.15}] [expr {max($y_gap, $y_gate) + 0.15}] 0.3
    via24 $x_drop $y_gate
    via1 $x_drop $y_gate
    hbar m1 [expr {min($x_drop, $x_gate) - 0.13}] [expr {max($x_drop, $x_gate) + 0.13}] $y_gate 0.23
}

# gaps between blocks, where a feed crosses the column
set gap_pair [expr {([lindex [dict get $pair ring] 3] + [lindex [dict get $follower ring] 1]) / 2.0}]
set gap_sink [expr {([lindex [dict get $follower ring] 3] + [lindex [dict get $sink ring] 1]) / 2.0}]

# ------------------------------------------------------------------------------
# Gate switch, right of the pair
# ------------------------------------------------------------------------------
# MG above g1 and g2, its two dummies side by side below them. Each dummy's
# columns meet the riser of its own gate line, so g1 and g2 see the same
# wiring in mirror image.

set y_g1 [dict get $pair gatelines g1]
set y_g2 [dict get $pair gatelines g2]
set gx [expr {[lindex [dict get $pair ring] 2] + 1.665}]
set dummy_y [expr {$y_g2 - 1.54}]
set mg [small mg pfet_01v8_lvt $switch_w $switch_l $gx [expr {$y_g1 + 0.945}] top]
foreach name {mgd1 mgd2} side {-1 1} {
    set x [expr {$gx + 0.6 * $side}]
    set d [small $name pfet_01v8_lvt $dummy_w $switch_l $x $dummy_y bottom]
    set bar_y [expr {[dict get $d top] + 0.35}]
    foreach x [list [dict get $d left] [dict get $d right]] {
        vbar m1 $x [expr {[dict get $d top] - 0.05}] $bar_y 0.23
    }
    hbar m1 [expr {[dict get $d left] - 0.115}] [expr {[dict get $d right] + 0.115}] $bar_y 0.23
    vbar m1 [expr {$gx + 0.3 * $side}] [expr {$bar_y - 0.115}] \
        [expr {[dict get $mg bottom] + 0.1}] 0.23
    set dummy_gate [dict get $d gate]
}
line g1 $y_g1 $tx [expr {$gx + 3.1}]
line g2 $y_g2 $tx [expr {$gx + 2.45}]
via1 [expr {$gx - 0.3}] $y_g1
via1 [expr {$gx + 0.3}] $y_g2
hbar m1 [expr {$gx - 0.75}] [expr {$gx + 0.75}] $dummy_gate 0.23
feed join_n [expr {$gap_pair - 0.3}] [expr {$gx + 0.85}] [dict get $mg gate] $gx
feed blank_b [expr {$gap_pair + 0.3}] [expr {$gx + 1.5}] $dummy_gate [expr {$gx + 0.75}]
set y [expr {$dummy_gate - 0.91}]
rect nwell [expr {$gx - 1.245}] [expr {$y - 0.6}] [expr {$gx + 1.245}] \
    [expr {[dict get $mg top] + 0.3}]
ntap $gx $y
mcon $gx $y 0.17 0.6
via1 $gx $y
set x [expr {$tx - 10.9}]
hbar m2 $x $gx $y 0.3
via2 $x $y
report mg gx $gx g1 $y_g1 g2 $y_g2

# ------------------------------------------------------------------------------
# Sink holds in the channel beside the sink
# ------------------------------------------------------------------------------
# MK2 over MKD sits on the vsink line and MS over MSD1 below it on MC3's ground
# side. Each switch stands over its half-size dummy and shares its node with it.

proc switch_unit {name dummy device l w_switch w_dummy x y} {
    set s [small $name $device $w_switch $l $x $y top]
    set node_y [expr {[dict get $s bottom] - 0.39}]
    set yd [expr {$node_y - 0.3 - $w_dummy / 2.0}]
    set d [small $dummy $device $w_dummy $l $x $yd bottom]
    vbar m1 [dict get $s left] $node_y [expr {[dict get $s bottom] + 0.05}] 0.23
    foreach xc [list [dict get $d left] [dict get $d right]] {
        vbar m1 $xc [expr {[dict get $d top] - 0.05}] $node_y 0.23
    }
    hbar m1 [expr {$x - 0.435}] [expr {$x + 0.435}] $node_y 0.3
    via1 $x $node_y
    via1 [dict get $s right] $y
    return [dict create node_y $node_y source [dict get $s right] \
        top_gate [dict get $s gate] bottom_gate [dict get $d gate] top [dict get $s top]]
}

set hx [expr {[lindex [dict get $sink ring] 2] + 2.8}]
set y_vsink [dict get $sink gatelines vsink]
set y_mk2 [expr {$y_vsink + 0.39 + $mk2_w / 2.0}]
set mk [switch_unit mk2 mkd nfet_01v8 $short_l $mk2_w $mkd_w $hx $y_mk2]
set y [expr {[dict get $mk bottom_gate] - 0.9 - 0.275 - $ms_w / 2.0}]
set ms [switch_unit ms msd1 nfet_01v8 $short_l $ms_w $msd_w $hx $y]
tie vss [dict get $ms source] $y 1
hbar m2 [expr {$hx - 0.13}] [expr {[lindex [dict get $mc1 plate] 0] + 0.2}] [dict get $ms node_y] 0.3
report holds ms [dict get $ms node_y] mk [dict get $mk node_y]

# gates, each from its rail; the drops stand in the order that keeps the
# feeds from crossing
foreach unit [list $mk $mk $ms $ms] gate {top_gate bottom_gate top_gate bottom_gate} \
        net {sink_hold blank_n blank_n blank_b} dy {0.6 0.0 0.0 -0.6} dx {-2.4 -1.75 -1.75 -1.1} {
    feed $net [expr {$gap_sink + $dy}] [expr {$hx + $dx}] [dict get $unit $gate] $hx
}

# vsink across the channel to MC1's strap, which MK2's node sits on
line vsink $y_vsink $tx [expr {[dict get $mc1 strap_left] + 0.2}]
via1 [dict get $mc1 strap_left] $y_vsink

# ------------------------------------------------------------------------------
# Source, g1 and the pin between the column and the blocks beside it
# ------------------------------------------------------------------------------

# source: from its strap on m4 to the bottom-plate strip of the left column
set x_source [expr {$tx + 10.1}]
set y_source [expr {$cc_cy + 27.0}]
via3 $x_source $y_source
reach source $x_source $y_source
hbar m4 [expr {$x_source - 0.2}] [expr {$cc_x1 + 0.45}] $y_source 1.0

# g1: from the pair's g1 line under the bottom-plate strip into the lower
# top plate. A riser up the channel would run beside the blank feeds.
set x_g1 [expr {$gx + 2.9}]
set y_tab [expr {$cc_y1 - 0.6}]
set x_tab [expr {$left_cx - [lindex $capm 2] + 1.0}]
via24 $x_g1 $y_g1
vbar m4 $x_g1 [expr {$y_g1 - 0.2}] [expr {$y_tab + 0.2}] 0.4
hbar m4 [expr {$x_g1 - 0.2}] [expr {$x_tab + 0.2}] $y_tab 0.4
vbar m4 $x_tab [expr {$y_tab - 0.2}] [expr {$cc_y1 + 1.5}] 0.4

# g1: R1's far end down onto the top plate
terminal $r1b_x $ry
via1 $r1b_x [expr {$ry + 0.6}]
via24 $r1b_x [expr {$ry + 0.6}]
vbar m4 $r1b_x [expr {$cc_y2 - 1.5}] [expr {$ry + 0.8}] 0.4

# vsink: R4's far end down onto MC1's right strap
terminal $r4b_x $ry
via1 $r4b_x [expr {$ry - 0.6}]
set x [dict get $mc1 strap_right]
set y [expr {[dict get $mc1 gate_y2] - 0.2}]
hbar m2 [expr {min($x, $r4b_x) - 0.15}] [expr {max($x, $r4b_x) + 0.15}] [expr {$ry - 0.6}] 0.3
vbar m2 $x $y [expr {$ry - 0.6}] 0.3
via1 $x $y

# g2: the pair's g2 line down the channel to R2's far end and MC2's strap
set x_g2 [expr {$gx + 2.3}]
set y_g2_bottom [expr {$core_y1 + 1.2}]
vbar m2 $x_g2 $y_g2_bottom $y_g2 0.3
terminal $r2b_x $ry2 $y_g2_bottom
set x [dict get $mc2 strap_left]
vbar m1 $x $y_g2_bottom [dict get $mc2 gate_y1] 0.3
via1 $x $y_g2_bottom
hbar m2 [expr {$x_g2 - 0.15}] [expr {$x + 0.15}] $y_g2_bottom 0.3

# ------------------------------------------------------------------------------
# Blank logic and the receive latch, at the top of the column's strip
# ------------------------------------------------------------------------------
# One column a gate: the nfet below, its columns down to tracks under the row,
# the pfet above, its columns up to tracks over the row, and the two gates
# joined through the middle, where the gate tracks run. A net on more than one
# set of tracks is joined by an m3 riser of its own; a rail net by its rail.

set logic [list \
    {mb1q  nfet_01v8 0.84 0.15 received   vss          blank_stack mb1pq pfet_01v8 0.84 0.15 vdd         blank_n} \
    {mb1n  nfet_01v8 0.84 0.15 blank      blank_stack  blank_n     mb1p  pfet_01v8 0.84 0.15 blank_n     vdd} \
    {mb2n  nfet_01v8 0.84 0.15 blank_n    blank_b      vss         mb2p  pfet_01v8 1.68 0.15 blank_b     vdd} \
    {mj1n  nfet_01v8 0.42 0.15 blank      join_n       vss         mj1p  pfet_01v8 0.84 0.15 vdd         join_stack} \
    {mj2n  nfet_01v8 0.42 0.15 received_n vss          join_n      mj2p  pfet_01v8 0.84 0.15 join_stack  join_n} \
    {mb3n  nfet_01v8 0.84 0.15 join_n     sink_hold    vss         mb3p  pfet_01v8 1.68 0.15 sink_hold   vdd} \
    {ml1n  nfet_01v8 0.42 0.15 received   received_n   vss         ml1p  pfet_01v8 1.0  0.15 received_n  vdd} \
    {ml2n  nfet_01v8 0.42 0.5  received_n received     vss         ml2p  pfet_01v8 0.42 1.0  received    vdd} \
    {{}    {}        0    0    blank      {}           {}          mls   pfet_01v8 0.84 0.15 received    vdd}]

set logic_x1    10.0
set logic_gap   0.6
set n_top       120.6
set track_pitch 0.56

proc pin_add {channel net x edge} {
    global pins
    lappend pins [list $channel $net $x $edge]
}
set pins {}

# devices, placed left to right
set x $logic_x1
set gate_columns {}
foreach column $logic {
    lassign $column nname ndev nw nl gnet nleft nright pname pdev pw pl pleft pright
    set width 0
    foreach dev [list $ndev $pdev] w [list $nw $pw] l [list $nl $pl] {
        if {$dev eq {}} continue
        set probe [draw_cell probe_[string map {. p} ${dev}_${w}_$l] sky130_fd_pr__$dev [mos $dev $w $l 1 1 0]]
        set width [expr {max($width, [lindex [dict get $probe diff] 2] - [lindex [dict get $probe diff] 0])}]
    }
    set cx [expr {$x + $width / 2.0}]
    lappend gate_columns [list $cx $gnet $nname $pname]
    set x [expr {$x + $width + $logic_gap}]
}
set logic_x2 $x

# rows
set gate_ys [dict create]
set device [dict create]
foreach column $logic gc $gate_columns {
    lassign $column nname ndev nw nl gnet nleft nright pname pdev pw pl pleft pright
    set cx [lindex $gc 0]
    if {$ndev ne {}} {
        set d [small $nname $ndev $nw $nl $cx [expr {$n_top - $nw / 2.0}] top]
        dict set gate_ys $nname [dict get $d gate]
        dict set device $nname $d
        foreach net [list $nleft $nright] xc [list [dict get $d left] [dict get $d right]] {
            pin_add bottom $net $xc [dict get $d bottom]
        }
    }
}
set n_gate [tcl::mathfunc::max {*}[dict values $gate_ys]]
set mid_nets {received received_n blank blank_n join_n blank_b sink_hold}
set mid_ys {}
foreach net $mid_nets {
    lappend mid_ys [expr {$n_gate + 0.75 + [llength $mid_ys] * $track_pitch}]
}
set p_bottom [expr {[lindex $mid_ys end] + 1.05}]
set p_top 0
foreach column $logic gc $gate_columns {
    lassign $column nname ndev nw nl gnet nleft nright pname pdev pw pl pleft pright
    set cx [lindex $gc 0]
    set d [small $pname $pdev $pw $pl $cx [expr {$p_bottom + 0.3 + $pw / 2.0}] bottom]
    dict set gate_ys $pname [dict get $d gate]
    dict set device $pname $d
    set p_top [expr {max($p_top, [dict get $d top])}]
    foreach net [list $pleft $pright] xc [list [dict get $d left] [dict get $d right]] {
        pin_add top $net $xc [dict get $d top]
    }
}

# one n-well over the pfet row, tapped at both ends onto the vdd track
set y1 [expr {$p_bottom - 0.95}]
set y2 [expr {$p_top + 0.35}]
rect nwell [expr {$logic_x1 - 1.3}] $y1 [expr {$logic_x2 + 0.7}] $y2
foreach x [list [expr {$logic_x1 - 0.75}] [expr {$logic_x2 + 0.15}]] {
    ntap $x [expr {$p_top - 0.5}]
    mcon $x [expr {$p_top - 0.5}] 0.17 0.6
    dict set device tap$x [dict create left $x right $x top [expr {$p_top - 0.2}]]
    lappend pins [list top vdd $x [expr {$p_top - 0.2}]]
}

# gate tracks in the middle, one a net
set mid_y [dict create]
foreach net $mid_nets y $mid_ys {
    dict set mid_y $net $y
}
foreach gc $gate_columns {
    lassign $gc cx gnet nname pname
    set ys {}
    foreach name [list $nname $pname] {
        if {$name eq {}} continue
        set y [dict get $gate_ys $name]
        hbar m1 [expr {$cx - 0.17}] [expr {$cx + 0.17}] $y 0.23
        lappend ys $y
    }
    lappend ys [dict get $mid_y $gnet]
    vbar m1 $cx [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.23
    via1 $cx [dict get $mid_y $gnet]
    pin_add middle $gnet $cx {}
}

# ------------------------------------------------------------------------------
# Tracks of the logic
# ------------------------------------------------------------------------------
# vss and vdd take the outer tracks. Every other net shares the track next to
# its row, where no two nets meet at one x, but for the one net on each side
# whose column sits beside another signal's in one device. Risers stand on a
# column of their own net.

set n_bottom 1000
foreach column $logic {
    set nname [lindex $column 0]
    if {$nname ne {}} {set n_bottom [expr {min($n_bottom, [dict get $device $nname bottom])}]}
}
set track [dict create \
    bottom [dict create near [expr {$n_bottom - 0.55}] mid [expr {$n_bottom - 1.05}] far [expr {$n_bottom - 1.55}]] \
    top    [dict create near [expr {$p_top + 0.55}] mid [expr {$p_top + 1.05}] far [expr {$p_top + 1.55}]]]
# a device whose two columns are both signals puts one of them on the middle track
set middle_track [dict create bottom blank_n top join_n]

proc column_x {name side} {
    global device
    return [dict get $device $name $side]
}
set risers [dict create \
    blank_n    [column_x mb1n right] \
    blank_b    [column_x mb2n left] \
    join_n     [column_x mj2n right] \
    sink_hold  [column_x mb3n left] \
    received_n [column_x ml1n left] \
    received   [column_x ml2n left]]
set outside [dict create blank {10.0} received {26.0} blank_n {26.8} blank_b {28.4}]

# spans of every net on every set of tracks
set spans [dict create]
foreach p $pins {
    lassign $p channel net x edge
    dict lappend spans $channel,$net $x
}
dict for {net x} $risers {
    foreach channel {bottom middle top} {dict lappend spans $channel,$net $x}
}
dict for {net x} $rail_x {dict lappend spans middle,$net $x}
dict for {net xs} $outside {foreach x $xs {dict lappend spans middle,$net $x}}
dict lappend spans bottom,vss [expr {$tx - 8.9}]
dict lappend spans top,vdd [expr {$tx - 10.9}]

proc track_y {channel net} {
    global track mid_y middle_track
    if {$channel eq "middle"} {return [dict get $mid_y $net]}
    if {$net in {vss vdd}} {return [dict get $track $channel far]}
    if {[dict get $middle_track $channel] eq $net} {return [dict get $track $channel mid]}
    return [dict get $track $channel near]
}

dict for {key xs} $spans {
    lassign [split $key ,] channel net
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$x2 - $x1 > 0.01} {
        hbar m2 [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] [track_y $channel $net] 0.3
    }
}
foreach p $pins {
    lassign $p channel net x edge
    if {$channel ne "middle"} {column_to_line $x $edge [track_y $channel $net]}
}
dict for {net x} $risers {
    set y1 [track_y bottom $net]
    set y2 [track_y top $net]
    vbar m3 $x $y1 $y2 0.3
    foreach channel {bottom middle top} {via2 $x [track_y $channel $net]}
}
dict for {net x} $rail_x {via2 $x [dict get $mid_y $net]}
via2 [expr {$tx - 8.9}] [track_y bottom vss]
via2 [expr {$tx - 10.9}] [track_y top vdd]
reach vss [expr {$tx - 8.9}] [track_y bottom vss]
reach vdd [expr {$tx - 10.9}] [track_y top vdd]
dict for {net xs} $outside {
    foreach x $xs {via2 $x [dict get $mid_y $net]}
}
set logic_top [expr {[dict get $track top far] + 0.15}]
report logic x $logic_x1 $logic_x2 n_bottom $n_bottom p_top $p_top mid $mid_ys
report risers $risers
dict for {key xs} $spans {report span $key [format %.3f [tcl::mathfunc::min {*}$xs]] [format %.3f [tcl::mathfunc::max {*}$xs]]}
# ------------------------------------------------------------------------------
# Rails, from the logic down to their feeds
# ------------------------------------------------------------------------------

# Each rail leaves the logic on m3 and turns onto m4 above the sink replica.
# The leftmost turns highest, so that no turn crosses another rail.
set y_turn [dict create sink_hold [expr {[dict get $track bottom far] + 0.2}]]
dict set y_turn blank_n [expr {[dict get $y_turn sink_hold] + 0.7}]
dict set y_turn blank_b [expr {[dict get $y_turn blank_n] + 0.7}]
dict set y_turn join_n [expr {[dict get $y_turn blank_b] + 0.7}]
dict for {net x} $rail_x {
    set y [dict get $y_turn $net]
    vbar m3 $x [expr {$y - 0.2}] [expr {[dict get $mid_y $net] + 0.2}] 0.3
    via3 $x $y
    set xr [dict get $rail4_x $net]
    hbar m4 [expr {$xr - 0.15}] [expr {$x + 0.2}] $y 0.3
    set ys [dict get $rail4_ys $net]
    vbar m4 $xr [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$y + 0.15}] 0.3
}

# ------------------------------------------------------------------------------
# Channel between the column and Cc
# ------------------------------------------------------------------------------
# The pin rises on m3 from the follower's gate line to the corridor over R1,
# R3 and R4, and vgate2 from R2's near end to MR2. vsinkb comes down on m2
# from the corridor to the replica's gate and to MK2.

set y_corridor [dict create in 131.1 inbias 131.8 vsinkb 132.5 vgate 133.2 inb 133.9 vgate1 134.6]
proc corridor {net} {
    global y_corridor
    return [dict get $y_corridor $net]
}

# pin
set y_in [dict get $follower gatelines in]
set x_in [expr {$tx + 11.0}]
line in $y_in $tx [expr {$x_in + 0.2}]
via2 $x_in $y_in
vbar m3 $x_in $y_in [corridor in] 0.3

# vgate2, which steps onto m2 under the corridor
set x_vgate2 [expr {$tx + 11.8}]
set y_vgate2_top 130.4
terminal $r2a_x $ry2
set y [expr {$ry2 + 0.5}]
via1 $r2a_x $y
via2 $r2a_x $y
hbar m3 [expr {$x_vgate2 - 0.15}] $r2a_x $y 0.3
vbar m3 $x_vgate2 [expr {$y - 0.15}] $y_vgate2_top 0.3
via2 $x_vgate2 $y_vgate2_top

# vsinkb
set x_sinkb 29.2
set y_mk2 [expr {$y_vsink + 0.39 + $mk2_w / 2.0}]
hbar m2 [expr {[dict get $mk source] - 0.13}] [expr {$x_sinkb + 0.15}] $y_mk2 0.3
vbar m2 $x_sinkb $y_mk2 [corridor vsinkb] 0.3
via2 $x_sinkb [corridor vsinkb]
set x [expr {$tx + $px2 - 0.4}]
via1 $x $replica_gate
hbar m2 [expr {$x - 0.13}] [expr {$x_sinkb + 0.15}] $replica_gate 0.3

# ------------------------------------------------------------------------------
# MH1 beside R1's near end
# ------------------------------------------------------------------------------
# MH1 ties g1 to vgate1 until received is set. g1 comes off the top plate on
# m4, vgate1 on m3 from R1's near end, and received down an m3 riser.

set mh1 [small mh1 pfet_01v8_lvt $switch_w $switch_l 26.6 110.3 top]
set x [dict get $mh1 left]
via1 $x 110.3
via24 $x 110.3
hbar m4 [expr {$x - 0.2}] [expr {$cc_x1 + 2.5}] 110.3 0.4
vbar m4 [expr {$cc_x1 + 2.5}] [expr {$cc_y2 - 1.2}] 110.5 0.4
set x [dict get $mh1 right]
via1 $x 110.3
vbar m2 $x 110.3 112.0 0.3
via2 $x 112.0
terminal $r1a_x $ry
via1 $r1a_x 112.0
via2 $r1a_x 112.0
hbar m3 [expr {$x - 0.15}] [expr {$r1a_x + 0.15}] 112.0 0.3
vbar m2 $r1a_x 112.0 [corridor vgate1] 0.3
via2 $r1a_x [corridor vgate1]
# n-well on vgate1, its tap beside the right column
rect nwell [expr {[dict get $mh1 left] - 0.9}] [expr {[dict get $mh1 bottom] - 0.6}] \
    [expr {[dict get $mh1 right] + 1.0}] [expr {[dict get $mh1 gate] + 0.5}]
ntap [expr {[dict get $mh1 right] + 0.7}] 110.3
hbar li [dict get $mh1 right] [expr {[dict get $mh1 right] + 0.7}] 110.3 0.17
set y [dict get $mh1 gate]
hbar m1 [expr {[dict get $mh1 x] - 0.15}] 26.15 $y 0.23
via1 26.0 $y
via2 26.0 $y
vbar m3 26.0 $y [dict get $mid_y received] 0.3

# ------------------------------------------------------------------------------
# Corridor over R1, R3 and R4
# ------------------------------------------------------------------------------

proc stub {x y_from net} {
    via1 $x $y_from
    vbar m2 $x $y_from [corridor $net] 0.3
    via2 $x [corridor $net]
}
terminal $r3a_x $ry
stub $r3a_x [expr {$ry + 0.6}] inbias
terminal $r3b_x $ry
stub $r3b_x [expr {$ry + 0.6}] in
terminal $r4a_x $ry
stub $r4a_x [expr {$ry + 0.6}] vsinkb

# the pin's pad for the tile, under the corridor
via24 $r3b_x [expr {[corridor in] - 1.1}]
rect m4 [expr {$r3b_x - 0.65}] [expr {[corridor in] - 1.75}] [expr {$r3b_x + 0.65}] \
    [expr {[corridor in] - 0.45}]

set core_x2 [expr {$cc_x2 - 0.15}]
set corridor_ends [dict create in [list 18.75 $r3b_x] inbias [list 21.2 $r3a_x] \
    vsinkb [list $x_sinkb $core_x2] vgate [list 25.2 $core_x2] inb [list 18.15 $core_x2] \
    vgate1 [list 23.6 $r1a_x]]
dict for {net ends} $corridor_ends {
    lassign $ends x1 x2
    hbar m3 [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] [corridor $net] 0.3
}

# ------------------------------------------------------------------------------
# Bias switches and MHI, above the corridor
# ------------------------------------------------------------------------------
# MI, MR1 and MR2 side by side, each over its half-size dummy, gates on
# blank_b above and blank_n below. MHI holds the pin on inb until received is
# set, in an n-well of its own on inb.

set unit_y 138.6
foreach name {mi mr1 mr2} dummy {mid mrd1 mrd2} x {22.0 24.4 26.8} {
    set $name [switch_unit $name $dummy pfet_01v8_lvt $switch_l $switch_w $dummy_w $x $unit_y]
}
foreach unit [list $mi $mr1 $mr2] x {22.0 24.4 26.8} node {inbias vgate1 {}} source {inb vgate vgate} {
    set y [dict get $unit node_y]
    hbar m2 [expr {$x - 0.93}] [expr {$x + 0.13}] $y 0.3
    if {$node ne {}} {
        vbar m2 [expr {$x - 0.8}] [corridor $node] $y 0.3
    }
    set xs [dict get $unit source]
    hbar m2 [expr {$xs - 0.13}] [expr {$x + 0.93}] $unit_y 0.3
    vbar m2 [expr {$x + 0.8}] [corridor $source] $unit_y 0.3
}
# MR2's node drops to vgate2 under the corridor
hbar m2 $x_vgate2 26.15 $y_vgate2_top 0.3
vbar m2 26.0 $y_vgate2_top [dict get $mr2 node_y] 0.3
foreach x {21.2 22.8 23.6 25.2 27.6} net {inbias inb vgate1 vgate vgate} {
    via2 $x [corridor $net]
}

# gates along the row, fed from the logic's risers on the right
foreach gate {top_gate bottom_gate} net {blank_b blank_n} x_riser {28.4 26.8} {
    set y [dict get $mr1 $gate]
    hbar m1 21.25 [expr {$x_riser + 0.13}] $y 0.23
    via1 $x_riser $y
    vbar m2 $x_riser $y_vgate2_top $y 0.3
    via2 $x_riser $y_vgate2_top
    vbar m3 $x_riser [dict get $mid_y $net] $y_vgate2_top 0.3
}
rect nwell 20.6 [expr {[dict get $mi bottom_gate] - 0.3}] 27.75 [expr {[dict get $mi top_gate] + 0.45}]
set y [expr {[dict get $mi bottom_gate] + 0.9}]
ntap 20.95 $y
mcon 20.95 $y 0.17 0.6
rect m1 20.37 [expr {$y - 0.36}] 21.065 [expr {$y + 0.36}]
via1 20.55 $y
vbar m2 20.55 [dict get $track top far] $y 0.3
via1 20.55 [dict get $track top far]

# MHI
set mhi [small mhi pfet_01v8_lvt $switch_w $switch_l 18.45 $unit_y top]
via1 [dict get $mhi left] $unit_y
vbar m2 [dict get $mhi left] [corridor inb] $unit_y 0.3
via2 [dict get $mhi left] [corridor inb]
via1 [dict get $mhi right] [expr {$unit_y - 0.2}]
vbar m2 [dict get $mhi right] [corridor in] [expr {$unit_y - 0.2}] 0.3
via2 [dict get $mhi right] [corridor in]
set y [dict get $mhi gate]
set x [dict get $risers received]
hbar m1 [expr {[dict get $mhi x] - 0.15}] [expr {$x + 0.13}] $y 0.23
via1 $x $y
vbar m2 $x $y_vgate2_top $y 0.3
via2 $x $y_vgate2_top
vbar m3 $x [track_y top received] $y_vgate2_top 0.3
rect nwell 17.35 [expr {[dict get $mhi bottom] - 1.2}] 19.3 [expr {$y + 0.45}]
ntap 18.45 [expr {[dict get $mhi bottom] - 0.6}] 0.3
mcon 18.45 [expr {[dict get $mhi bottom] - 0.6}] 0.17 0.17
hbar m1 [dict get $mhi left] 18.45 [expr {[dict get $mhi bottom] - 0.6}] 0.23
vbar m1 [dict get $mhi left] [expr {[dict get $mhi bottom] - 0.6}] [expr {[dict get $mhi bottom] + 0.1}] 0.23

# ------------------------------------------------------------------------------
# Deep n-well supply filter, top left
# ------------------------------------------------------------------------------
# MCW under the vss shield, MW along the top. well rises on m3 from the
# follower's n-well ring over the middle of the column.

set x_well 17.46
foreach y $well_ties {
    mcon $well_x $y 0.17 0.6
    via1 $well_x $y
    hbar m2 [expr {$x_well - 0.2}] [expr {$well_x + 0.13}] $y 0.3
    via2 $x_well $y
}
set y_well_up [expr {[lindex $well_ties 1] - 0.15}]

set mcw [mos_cap mcw nfet_01v8 $mcw_l 1 [list [list $mcw_w vss]] 8.85 [expr {$logic_top + 1.6}]]
report mcw [lmap v [dict get $mcw ring] {format %.2f $v}]
set y [expr {([dict get $mcw gate_y1] + [dict get $mcw gate_y2]) / 2.0}]
via1 [dict get $mcw strap_right] $y
hbar m2 [expr {[dict get $mcw strap_right] - 0.13}] [expr {$x_well + 0.15}] $y 0.3
via2 $x_well $y
set x [expr {$tx - 8.9}]
foreach span [dict get $mcw plates] {
    via2 $x [expr {([lindex $span 1] + [lindex $span 2]) / 2.0}]
}

draw_cell mw sky130_fd_pr__pfet_01v8 [mos pfet_01v8 $mw_w $mw_l 1 0 1]
set mw [small mw pfet_01v8 $mw_w $mw_l 12.2 146.9 bottom]
set y_mw 146.9
vbar m3 $x_well $y_well_up [expr {$y_mw + 0.15}] 0.3
set x [dict get $mw right]
via1 $x $y_mw
via2 $x $y_mw
hbar m3 [expr {$x_well - 0.15}] [expr {$x + 0.2}] $y_mw 0.3
set x [dict get $mw left]
via1 $x [expr {$y_mw + 0.35}]
via24 $x [expr {$y_mw + 0.35}]
set y [dict get $mw gate]
hbar m1 [expr {$tx - 9.3}] [expr {$tx - 8.5}] $y 0.23
via1 [expr {$tx - 8.9}] $y
via2 [expr {$tx - 8.9}] $y
reach vss [expr {$tx - 8.9}] $y
rect nwell [expr {[dict get $mw left] - 1.3}] [expr {$y - 0.3}] [expr {[dict get $mw right] + 1.3}] 148.6
foreach x [list [expr {[dict get $mw left] - 0.8}] [expr {[dict get $mw right] + 0.8}]] \
        xc [list [dict get $mw left] [dict get $mw right]] net {vdd well} {
    ntap $x $y_mw
    mcon $x $y_mw 0.17 0.6
    if {$net eq "vdd"} {
        rect m1 [expr {$x - 0.115}] [expr {$y_mw - 0.12}] [expr {$xc + 0.18}] [expr {$y_mw + 0.5}]
    } else {
        via1 $x [expr {$y_mw + 0.35}]
        via24 $x [expr {$y_mw + 0.35}]
    }
}
report mw [dict get $mw left] [dict get $mw right] gate $y

# ------------------------------------------------------------------------------
# Ties of the rings and plates to vss
# ------------------------------------------------------------------------------

# MC1's vss plate onto the right vss strap
set y [expr {$cc_y1 + 5.0}]
set x [expr {$tx + 8.9}]
via2 $x $y
reach vss $x $y
hbar m2 $x [expr {[lindex [dict get $mc1 plate] 0] + 0.5}] $y 0.46

# R2's ring up onto MC1's plate
foreach x {40.0 50.0} {
    mcon $x [lindex $r2_ring 3] 0.6 0.17
    via1 $x [lindex $r2_ring 3]
    vbar m2 $x [lindex $r2_ring 3] [expr {$cc_y1 + 0.9}] 0.3
}

# R1, R3 and R4's ring onto the vss shield
foreach y {138.0 142.0} {
    mcon [lindex $r_ring 2] $y 0.17 0.6
    via1 [lindex $r_ring 2] $y
    via24 [lindex $r_ring 2] $y
}

# ------------------------------------------------------------------------------
# Supply pads and the shield under the rails
# ------------------------------------------------------------------------------
# vdd and vss lie under the tile's metal5 rails of the same nets, and the vss
# shield covers the top of the cell, where the ibias, low_range and blank
# rails pass. blank lands on a pad in a hole of the shield.

set x_blank 10.0
set y_blank 133.6
box values [i 1.0] [i 131.6] [i $core_x2] [i 146.6]
paint m4
box values [i [expr {$x_blank - 1.1}]] [i [expr {$y_blank - 1.1}]] [i [expr {$x_blank + 1.1}]] [i [expr {$y_blank + 1.1}]]
erase m4
vbar m3 $x_blank [dict get $mid_y blank] $y_blank 0.3
via3 $x_blank $y_blank
rect m4 [expr {$x_blank - 0.65}] [expr {$y_blank - 0.65}] [expr {$x_blank + 0.65}] [expr {$y_blank + 0.65}]
rect m4 1.0 147.0 $core_x2 148.9
set x [expr {$tx - 10.9}]
via3 $x 148.0
reach vdd $x 148.0
set x [expr {$tx - 8.9}]
via3 $x 144.0
reach vss $x 144.0

# vload down to the bottom edge on m3, across the output lines
set x_vload 7.1
via2 $x_vload [dict get $loads gatelines vload]
vbar m3 $x_vload [expr {$core_y1 + 0.35}] [dict get $loads gatelines vload] 0.3
reach junction [expr {$tx - 7.7}] [expr {$core_y1 + 0.5}]
# ------------------------------------------------------------------------------
# Straps, lines and ties
# ------------------------------------------------------------------------------

draw_straps

# vss plate over the follower and the sink
# The blank feeds cross the column in the gaps beside the follower, whose gate
# is the pin, and beside the sink. The plate lies between them and the gates,
# joins the vss straps over the sink, and leaves a slot for the well riser.
set plate_low [list [expr {$tx - 7.1}] [expr {$gap_pair + 0.3}] [expr {$tx + 7.1}] [expr {$gap_sink + 0.25}]]
set plate_high [list [expr {$tx - 9.4}] [expr {$gap_sink - 0.15}] [expr {$tx + 9.4}] \
    [expr {[lindex [dict get $sink ring] 3] + 0.3}]]
foreach plate [list $plate_low $plate_high] {
    lassign $plate x1 y1 x2 y2
    rect m3 $x1 $y1 [expr {$x_well - 0.59}] $y2
    rect m3 [expr {$x_well + 0.59}] $y1 $x2 $y2
}

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

proc pin {name layer x y} {
    at $x $y 0.2 0.2
    label $name c $layer
    port make
}

pin vdd metal4 40.0 148.0
pin vss metal4 40.0 140.0
pin in metal4 $r3b_x [expr {[corridor in] - 1.1}]
pin outn metal2 [expr {$tx - 2.0}] [dict get $loads bottomlines outn]
pin outp metal2 [expr {$tx + 2.0}] [dict get $loads bottomlines outp]
pin vload metal3 $x_vload [expr {$core_y1 + 0.5}]
pin inb metal3 [expr {$core_x2 - 0.2}] [corridor inb]
pin vgate metal3 [expr {$core_x2 - 0.2}] [corridor vgate]
pin vsinkb metal3 [expr {$core_x2 - 0.2}] [corridor vsinkb]
pin junction metal3 [expr {$tx - 7.7}] [expr {$core_y1 + 0.6}]
pin blank metal4 $x_blank $y_blank
pin g1 metal4 $x_g1 [expr {$y_g1 + 0.4}]
pin g2 metal2 $x_g2 [expr {$y_g2 - 2.0}]
pin vsink metal2 [expr {$hx - 1.6}] $y_vsink
pin source metal3 $x_source [expr {$y_source - 2.0}]

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

select top cell
writeall force gurna_core {*}[cellname list children gurna_core]
gds write gurna_core
quit -noprompt
