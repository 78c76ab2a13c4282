# ==============================================================================
# gurna_core.tcl   layout of the current-reuse stack
# ==============================================================================

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# Widths are totals. The pair and the loads are interleaved in units of two
# fingers, so their finger counts are multiples of four (the schematic's nf=6
# is drawn as 8 fingers, which the comparison merges). MC1 and MC2 are folded
# into rows to fit under the capacitors and beside R2. The m4 that joins the
# top plates of Cc assumes its 2 x 2 array.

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
set mc1_w         400
set mc1_l         8
set mc1_nf        21
set mc1_rows      3
set mc2_w         90
set mc2_l         10
set mc2_nf        8
set mc2_rows      4
set gate_r_l      1195
set gate_r_nx     32
set sink_r_l      300
set sink_r_nx     8
set cc_w          30
set cc_l          30
set cc_nx         2
set cc_ny         2

# ------------------------------------------------------------------------------
# Drawing rules of this script
# ------------------------------------------------------------------------------

set line_w        0.46
set line_pitch    0.8
set strap_w       0.3
set strap_pitch   0.8
set ring_margin   0.6
set block_space   1.0
set channel       2.4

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
    set diff [extent ndiff,ndiffc,pdiff,pdiffc,nfet,pfet,nfetlvt]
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
    via1 $x $y_line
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

proc tie {net x y} {
    global ties
    lappend ties [list $net $x $y]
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
# Start
# ------------------------------------------------------------------------------

# Cells left on disk by an earlier run would be loaded and drawn over.
foreach f [glob -nocomplain gurna_core.mag gurna_core_*.mag] {
    file delete $f
}
load gurna_core -silent
snap internal

set first_line [expr {$ring_margin + 0.6}]
set tx 0.0

# ------------------------------------------------------------------------------
# Sink
# ------------------------------------------------------------------------------

set nf [expr {$sink_nf / 2}]
set row [dict create gates [lrepeat $nf vsink] columns [alternate $nf vss source]]
set sink [two_rows sink nfet_01v8 [expr {$sink_w / double($sink_nf)}] $sink_l \
    $tx 0 $row $row {vsink} {vss source} {vss source}]
pring [dict get $sink ring]
ring_ties vss $sink

# ------------------------------------------------------------------------------
# Follower in deep n-well
# ------------------------------------------------------------------------------
# The p-well ring inside ties the body to source. The deep n-well's own
# n-well ring is tied to vdd.

set nf [expr {$follower_nf / 2}]
set row [dict create gates [lrepeat $nf in] columns [alternate $nf source junction]]
set base [expr {[dict get $sink top] + $first_line + $line_pitch}]
set follower [two_rows follower nfet_01v8 [expr {$follower_w / double($follower_nf)}] \
    $follower_l $tx $base $row $row {in} {source junction} {junction source}]
pring [dict get $follower ring]
ring_ties source $follower
lassign [dict get $follower ring] x1 y1 x2 y2
set dnw_inset [expr {0.085 + 0.4 + 1.03}]
set deep [list [expr {$x1 - $dnw_inset}] [expr {$y1 - $dnw_inset}] \
    [expr {$x2 + $dnw_inset}] [expr {$y2 + $dnw_inset}]]
box values [i [lindex $deep 0]] [i [lindex $deep 1]] [i [lindex $deep 2]] [i [lindex $deep 3]]
sky130::deep_nwell_draw
dict set follower deep $deep
# The vdd ties sit 3 um off mid height, clear of the source ties, because
# both cross the source strap on m2.
foreach y [list [expr {[dict get $follower upper_mid] + 3.0}] \
        [expr {[dict get $follower lower_mid] - 3.0}]] {
    tie vdd [expr {[lindex $deep 0] - 0.03}] $y
    tie vdd [expr {[lindex $deep 2] + 0.03}] $y
}

# ------------------------------------------------------------------------------
# Input pair, ABBA over BAAB with a dummy at each end of both rows
# ------------------------------------------------------------------------------

lassign [interleave $pair_fingers g1 outn g2 outp junction] upper lower
set base [expr {[dict get $follower top] + $first_line + 2 * $line_pitch}]
set pair [two_rows pair nfet_01v8 [expr {$pair_w / double($pair_fingers)}] $pair_l $tx $base \
    $upper $lower {g1 g2} {junction outn outp} {outn outp junction} 1]
pring [dict get $pair ring]
ring_ties vss $pair

# ------------------------------------------------------------------------------
# Loads, ABBA over BAAB in their n-well
# ------------------------------------------------------------------------------

lassign [interleave $load_fingers vload outn vload outp vdd 1] upper lower
set base [expr {[dict get $pair top] + $block_space + $first_line + 2 * $line_pitch}]
set loads [two_rows loads pfet_01v8 [expr {$load_w / double($load_fingers)}] $load_l $tx $base \
    $upper $lower {vload} {vdd outn outp} {vdd outn outp}]
nring [dict get $loads ring]
ring_ties vdd $loads

# ------------------------------------------------------------------------------
# Straps beside the column, and the lines and ring ties onto them
# ------------------------------------------------------------------------------

set half 0
foreach r [list [dict get $sink ring] [dict get $pair ring] [dict get $loads ring] \
        [dict get $follower deep]] {
    set half [expr {max($half, $tx - [lindex $r 0], [lindex $r 2] - $tx)}]
}
set half [expr {$half + 0.4}]
set k 0
foreach net {outn junction source vss vdd} {
    strap $net [expr {$tx - $half - 0.6 - $k * $strap_pitch}]
    incr k
}
set k 0
foreach net {outp junction vss vdd} {
    strap $net [expr {$tx + $half + 0.6 + $k * $strap_pitch}]
    incr k
}
set column_x1 [expr {$tx - $half - 1.2 - 4 * $strap_pitch}]
set column_x2 [expr {$tx + $half + 1.2 + 3 * $strap_pitch}]
line vload [dict get $loads gatelines vload] $column_x1 $column_x2

proc draw_straps {} {
    global lines straps ties tx strap_w line_w
    foreach s $straps {
        lassign $s net x
        set ys {}
        foreach l $lines {
            if {[lindex $l 0] eq $net} {lappend ys [lindex $l 1]}
        }
        foreach t $ties {
            lassign $t tnet tx_ ty
            if {$tnet eq $net && ($tx_ < $tx) == ($x < $tx)} {lappend ys $ty}
        }
        if {$ys eq {}} continue
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
        rect m1 [expr {$x - $strap_w / 2}] $y1 [expr {$x + $strap_w / 2}] $y2
    }
    foreach l $lines {
        lassign $l net y x1 x2
        set xs [strap_xs $net]
        foreach x $xs {
            set x1 [expr {min($x1, $x - 0.2)}]
            set x2 [expr {max($x2, $x + 0.2)}]
            via1 $x $y
        }
        rect m2 $x1 [expr {$y - $line_w / 2}] $x2 [expr {$y + $line_w / 2}]
    }
    foreach t $ties {
        lassign $t net x y
        foreach xs [strap_xs $net] {
            if {($xs < $tx) != ($x < $tx)} continue
            mcon $x $y 0.17 0.6
            via1 $x $y
            via1 $xs $y
            rect m2 $x [expr {$y - $line_w / 2}] $xs [expr {$y + $line_w / 2}]
        }
    }
}

# ------------------------------------------------------------------------------
# MOS capacitors
# ------------------------------------------------------------------------------
# Rows of one cell with contacts at both ends of every finger. A substrate tap
# runs between rows to keep every diffusion within the latch-up distance of a
# tap. m1 bands on the contacts meet two end straps, which carry the gate, and
# an m2 plate ties every diffusion column to vss and shields the gates.

proc mos_cap {name device w l nf rows cx y {anchor bottom}} {
    global ring_margin
    set cell [draw_cell $name sky130_fd_pr__$device [mos $device $w $l $nf 1 1]]
    set d [dict get $cell diff]
    set p [dict get $cell pc]
    set band 0.17
    set height [expr {[lindex $p 3] - [lindex $p 1]}]
    set dy [ongrid [expr {$height + 1.0}]]
    if {$anchor eq "bottom"} {
        set y0 [ongrid [expr {$y - [lindex $p 1]}]]
    } else {
        set y0 [ongrid [expr {$y - ($rows - 1) * $dy - [lindex $p 3]}]]
    }
    for {set r 0} {$r < $rows} {incr r} {
        place $name $cx [expr {$y0 + $r * $dy}]
    }
    set x1 [expr {$cx + [lindex $d 0]}]
    set x2 [expr {$cx + [lindex $d 2]}]
    set pitch [expr {($x2 - $x1 - 0.29) / $nf}]

    # gate bands and end straps, with a substrate tap between rows
    set sx1 [expr {$x1 - 0.6}]
    set sx2 [expr {$x2 + 0.6}]
    for {set r 0} {$r < $rows} {incr r} {
        set yr [expr {$y0 + $r * $dy}]
        foreach yc [list [expr {$yr + [lindex $p 1] + $band / 2}] \
                [expr {$yr + [lindex $p 3] - $band / 2}]] {
            hbar m1 [expr {$sx1 - 0.15}] [expr {$sx2 + 0.15}] $yc 0.23
        }
        if {$r > 0} {
            set yt [expr {$yr + [lindex $p 1] - 0.5}]
            at [expr {($x1 + $x2) / 2.0}] $yt [expr {$x2 - $x1 - 0.6}] 0.17
            sky130::subconn_draw
            at [expr {($x1 + $x2) / 2.0}] $yt [expr {$x2 - $x1 - 0.8}] 0.17
            sky130::mcon_draw
            set n [expr {max(1, int(($x2 - $x1) / 3.0))}]
            for {set k 0} {$k <= $n} {incr k} {
                via1 [expr {$x1 + 1.0 + $k * ($x2 - $x1 - 2.0) / $n}] $yt
            }
        }
    }
    set gy1 [expr {$y0 + [lindex $p 1] - 0.03}]
    set gy2 [expr {$y0 + ($rows - 1) * $dy + [lindex $p 3] + 0.03}]
    vbar m1 $sx1 $gy1 $gy2 0.3
    vbar m1 $sx2 $gy1 $gy2 0.3

    # vss plate over the columns
    set ring [list [expr {$x1 - 1.2}] [expr {$gy1 - $ring_margin}] \
        [expr {$x2 + 1.2}] [expr {$gy2 + $ring_margin}]]
    rect m2 $x1 [expr {[lindex $ring 1] - 0.23}] $x2 [expr {[lindex $ring 3] + 0.23}]
    for {set r 0} {$r < $rows} {incr r} {
        set ry1 [expr {$y0 + $r * $dy + [lindex $d 1] + 0.4}]
        set ry2 [expr {$y0 + $r * $dy + [lindex $d 3] - 0.4}]
        set n [expr {max(1, int(($ry2 - $ry1) / 2.0))}]
        for {set c 0} {$c <= $nf} {incr c} {
            set xc [expr {$x1 + 0.145 + $c * $pitch}]
            for {set k 0} {$k <= $n} {incr k} {
                via1 $xc [expr {$ry1 + $k * ($ry2 - $ry1) / $n}]
            }
        }
    }
    pring $ring
    set n [expr {max(1, int(($x2 - $x1) / 3.0))}]
    for {set k 0} {$k <= $n} {incr k} {
        set xt [expr {$x1 + 2.0 + $k * ($x2 - $x1 - 4.0) / $n}]
        foreach yt [list [lindex $ring 1] [lindex $ring 3]] {
            mcon $xt $yt 0.6 0.17
            via1 $xt $yt
        }
    }
    return [dict create ring $ring strap_left $sx1 strap_right $sx2 \
        gate_y1 $gy1 gate_y2 $gy2 plate [list $x1 $x2]]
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
# Column of Cc over MC1, with R1, R3 and R4 above
# ------------------------------------------------------------------------------

set left_x2 [expr {$column_x1 - $channel}]
set cc_parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $cc_w l $cc_l nx $cc_nx ny $cc_ny bconnect 0 tconnect 0]]
load gurna_core_cc -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw $cc_parameters
select top cell
set cc_box [lmap v [box values] {expr {$v / 200.0}}]
# capacitor columns, for the m4 that joins the top plates
set cap_left [extent mimcap {-10000 -10000 -0.01 10000}]
set cap_right [extent mimcap {0.01 -10000 10000 10000}]
set plate_x1 [lindex [extent m3 {-10000 -10000 -0.01 10000}] 2]
set plate_x2 [lindex [extent m3 {0.01 -10000 10000 10000}] 0]
set plate_y1 [lindex [extent m3 {-10000 -10000 10000 -0.01}] 3]
set plate_y2 [lindex [extent m3 {-10000 0.01 10000 10000}] 1]
load gurna_core -silent
set cc_width [expr {[lindex $cc_box 2] - [lindex $cc_box 0]}]
set cc_height [expr {[lindex $cc_box 3] - [lindex $cc_box 1]}]
set cc_cx [ongrid [expr {$left_x2 - $cc_width / 2.0}]]
set cc_cy [ongrid [expr {[dict get $sink bottom] + $cc_height / 2.0}]]
set cc_x1 [expr {$cc_cx - $cc_width / 2.0}]
set cc_x2 [expr {$cc_cx + $cc_width / 2.0}]
set cc_y1 [expr {$cc_cy - $cc_height / 2.0}]
set cc_y2 [expr {$cc_cy + $cc_height / 2.0}]

set fw [expr {$mc1_w / double($mc1_nf)}]
set nf [expr {$mc1_nf / $mc1_rows}]
set mc1 [mos_cap mc1 nfet_01v8_lvt $fw $mc1_l $nf $mc1_rows $cc_cx [expr {$cc_y1 + 1.2}]]

place cc $cc_cx $cc_cy
# Bottom plates are joined across the gaps between them. The generator leaves
# an m4 strip on each bottom plate's via3 column, so the top plates are joined
# by a bar through the gap between the rows, where those strips stop.
rect m3 [expr {$cc_cx + $plate_x1 - 0.1}] $cc_y1 [expr {$cc_cx + $plate_x2 + 0.1}] $cc_y2
rect m3 $cc_x1 [expr {$cc_cy + $plate_y1 - 0.1}] $cc_x2 [expr {$cc_cy + $plate_y2 + 0.1}]
foreach cap [list $cap_left $cap_right] {
    set x [expr {$cc_cx + ([lindex $cap 0] + [lindex $cap 2]) / 2.0}]
    rect m4 [expr {$x - 1.0}] [expr {$cc_cy - 1.5}] [expr {$x + 1.0}] [expr {$cc_cy + 1.5}]
}
set x [expr {$cc_cx + ([lindex $cap_left 0] + [lindex $cap_left 2]) / 2.0}]
hbar m4 $x [expr {$column_x1 - $channel / 2.0 + 0.5}] $cc_cy 0.6

# R1, R3 and R4 in one ring, with their end contacts at the bottom, level
# with the gate lines of the pair
set r_gate [snake r_gate $gate_r_l $gate_r_nx]
set r_sink [snake r_sink $sink_r_l $sink_r_nx]
set r_space 0.8
set low_top [expr {max($cc_y2, [lindex [dict get $mc1 ring] 3] + 0.23)}]
set y_in_route [expr {$low_top + 0.6}]
set r_ring_y1 [expr {$y_in_route + 0.8}]
set r_y [expr {$r_ring_y1 + 1.0}]
set r_ring_x2 [expr {$left_x2 - 0.1}]
set x [expr {$r_ring_x2 - 1.0 - [dict get $r_gate width]}]
lassign [place_snake r_gate $r_gate $x $r_y] r1a_x ry r1b_x
set x [expr {$x - $r_space - [dict get $r_gate width]}]
lassign [place_snake r_gate $r_gate $x $r_y] r3a_x ry r3b_x
set x [expr {$x - $r_space - [dict get $r_sink width]}]
lassign [place_snake r_sink $r_sink $x $r_y] r4a_x ry r4b_x
set r_top [expr {$r_y + max([dict get $r_gate l], [dict get $r_sink l])}]
set r_ring [list [expr {$x - 1.0}] $r_ring_y1 $r_ring_x2 [expr {$r_top + 1.0}]]
pring $r_ring

# ------------------------------------------------------------------------------
# Column of R2 over MC2
# ------------------------------------------------------------------------------

set right_x1 [expr {$column_x2 + $channel}]
set x [expr {$right_x1 + 0.1 + 1.0}]
lassign [place_snake r_gate $r_gate $x $r_y] r2a_x ry r2b_x
set r2_ring [list [expr {$right_x1 + 0.1}] $r_ring_y1 \
    [expr {$x + [dict get $r_gate width] + 1.0}] [expr {$r_top + 1.0}]]
pring $r2_ring

set fw [expr {$mc2_w / double($mc2_nf)}]
set nf [expr {$mc2_nf / $mc2_rows}]
set mc2_cx [ongrid [expr {($right_x1 + [lindex $r2_ring 2]) / 2.0}]]
set mc2 [mos_cap mc2 nfet_01v8 $fw $mc2_l $nf $mc2_rows $mc2_cx [expr {$r_ring_y1 - 1.6}] top]

# ------------------------------------------------------------------------------
# Gate networks
# ------------------------------------------------------------------------------
# g1 and g2 leave the pair on m2 in opposite directions to R1 and R2, which
# are mirror images. Cc joins g1 from the left channel on m4, MC2 joins g2
# from the right channel on m1.

set left_channel [expr {$column_x1 - $channel / 2.0}]
set right_channel [expr {$column_x2 + $channel / 2.0}]
set y_g1 [dict get $pair gatelines g1]
set y_g2 [dict get $pair gatelines g2]
line g1 $y_g1 [expr {$r1b_x - 0.2}] $tx
line g2 $y_g2 $tx [expr {$r2a_x + 0.2}]
terminal $r1b_x $ry $y_g1
terminal $r2a_x $ry $y_g2

rect m4 [expr {$left_channel - 0.5}] $cc_cy [expr {$left_channel + 0.5}] [expr {$y_g1 + 0.4}]
via3 $left_channel $y_g1
via2 $left_channel $y_g1
at $left_channel $y_g1 0.7 0.7
paint m3

set band_y [expr {[dict get $mc2 gate_y2] - 0.115}]
rect m1 [expr {$right_channel - 0.15}] [expr {$band_y - 0.115}] \
    [dict get $mc2 strap_left] [expr {$band_y + 0.115}]
rect m1 [expr {$right_channel - 0.15}] [expr {$band_y - 0.115}] \
    [expr {$right_channel + 0.15}] $y_g2
via1 $right_channel $y_g2

# vgate on m3 over the column, from R1 to R2
set y_vgate [expr {$ry + 5.0}]
foreach x [list $r1a_x $r2b_x] {
    terminal $x $ry
    vbar m1 $x $ry $y_vgate 0.36
    via1 $x $y_vgate
    via2 $x $y_vgate
}
hbar m3 [expr {$r1a_x - 0.2}] [expr {$r2b_x + 0.2}] $y_vgate 0.6

# in: from the follower's gate line up the left channel and under R1 to R3
set y_in [dict get $follower gatelines in]
line in $y_in [expr {$left_channel - 0.2}] $tx
via1 $left_channel $y_in
vbar m1 $left_channel $y_in $y_in_route 0.3
via1 $left_channel $y_in_route
hbar m2 [expr {$r3b_x - 0.2}] [expr {$left_channel + 0.2}] $y_in_route 0.46
terminal $r3b_x $ry $y_in_route
terminal $r3a_x $ry
terminal $r4b_x $ry

# vsink: from the sink's gate line to MC1, and from MC1's top band to R4
set y_vsink [dict get $sink gatelines vsink]
line vsink $y_vsink [expr {[dict get $mc1 strap_right] - 0.2}] $tx
via1 [dict get $mc1 strap_right] $y_vsink
terminal $r4a_x $ry
set band_y [expr {[dict get $mc1 gate_y2] - 0.115}]
rect m1 [expr {$r4a_x - 0.18}] [expr {$band_y - 0.115}] [expr {$r4a_x + 0.18}] $ry
if {$r4a_x < [dict get $mc1 strap_left]} {
    rect m1 $r4a_x [expr {$band_y - 0.115}] [dict get $mc1 strap_left] [expr {$band_y + 0.115}]
}

# ------------------------------------------------------------------------------
# Source to the bottom plate of Cc
# ------------------------------------------------------------------------------

set x_source [lindex [strap_xs source] 0]
set y_source [expr {[dict get $follower upper_mid] + 2.0}]
hbar m3 [expr {$cc_x2 - 0.1}] [expr {$x_source + 0.2}] $y_source 1.0
via2 $x_source $y_source
via1 $x_source $y_source

# ------------------------------------------------------------------------------
# vss plates and rings onto the column's vss straps
# ------------------------------------------------------------------------------

proc vss_stub {x_strap x_plate y} {
    via1 $x_strap $y
    hbar m2 $x_strap $x_plate $y 0.46
}
set vss_left [lindex [lsort -real [strap_xs vss]] 0]
set vss_right [lindex [lsort -real [strap_xs vss]] end]
foreach y [list [dict get $sink upper_mid] [dict get $sink lower_mid]] {
    vss_stub $vss_left [expr {[lindex [dict get $mc1 plate] 1] - 0.5}] $y
}
foreach y [list [dict get $sink upper_mid] [dict get $pair lower_mid]] {
    vss_stub $vss_right [expr {[lindex [dict get $mc2 plate] 0] + 0.5}] $y
}

proc ring_to_plate {ring_x y_tie plate_x plate_top} {
    mcon $ring_x $y_tie 0.17 0.6
    via1 $ring_x $y_tie
    rect m2 [expr {min($ring_x, $plate_x) - 0.2}] [expr {$plate_top - 0.6}] \
        [expr {max($ring_x, $plate_x) + 0.2}] [expr {$plate_top}]
    vbar m2 $ring_x [expr {$plate_top - 0.6}] [expr {$y_tie + 0.2}] 0.4
}
set y_tie [expr {$r_ring_y1 + 1.0}]
ring_to_plate [lindex $r_ring 0] $y_tie [expr {[lindex [dict get $mc1 plate] 0] + 0.5}] \
    [expr {[lindex [dict get $mc1 ring] 3] + 0.23}]
ring_to_plate [lindex $r2_ring 2] $y_tie [expr {[lindex [dict get $mc2 plate] 1] - 0.5}] \
    [expr {[lindex [dict get $mc2 ring] 3] + 0.23}]

# ------------------------------------------------------------------------------
# Straps, lines and ties
# ------------------------------------------------------------------------------

draw_straps

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

proc pin {name layer x y} {
    at $x $y 0.2 0.2
    label $name c $layer
    port make
}

proc strap_pin {net side y} {
    set xs [lsort -real [strap_xs $net]]
    set x [expr {$side eq "left" ? [lindex $xs 0] : [lindex $xs end]}]
    pin $net metal1 $x [expr {$y - 0.4}]
}

strap_pin vdd left [dict get $loads toplines vdd]
strap_pin vss left [dict get $sink toplines vss]
strap_pin junction left [dict get $follower toplines junction]
strap_pin outn left [dict get $loads toplines outn]
strap_pin outp right [dict get $loads toplines outp]
strap_pin source left [dict get $follower toplines source]
pin in metal2 [expr {$left_channel + 0.6}] $y_in
pin vload metal2 [expr {$column_x1 + 0.3}] [dict get $loads gatelines vload]
pin inb metal1 $r3a_x $ry
pin vgate metal3 [expr {$r1a_x + 1.0}] $y_vgate
pin vsinkb metal1 $r4b_x $ry
pin g1 metal2 [expr {$left_channel + 0.6}] $y_g1
pin g2 metal2 [expr {$right_channel - 0.6}] $y_g2
pin vsink metal2 [lindex [dict get $sink ring] 0] $y_vsink

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

select top cell
writeall force gurna_core {*}[cellname list children gurna_core]
gds write gurna_core
quit -noprompt
