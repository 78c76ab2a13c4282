# ==============================================================================
# gurna_core.tcl   layout of the current-reuse stack
# ==============================================================================

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# Widths are totals. The pair and the loads are interleaved in units of two
# fingers, so their finger counts are multiples of four (the schematic's nf=6
# is drawn as 8 fingers, which the comparison merges). MC1, MC3 and MC2 are
# folded into rows to fit under the capacitors and beside R2, MC3 taking two
# rows of the same height as MC1's one. MCW is drawn as two parallel fingers.
# The m4 that joins the top plates of Cc assumes its 2 x 2 array.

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
set mc1_w         80
set mc3_w         320
set mc3_rows      2
set mc_l          8
set mc_fingers    7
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
set switch_w      0.84
set switch_l      0.35
set dummy_w       0.42
set mw_w          0.42
set mw_l          20
set mcw_w         10
set mcw_l         12
set mcw_nf        2
set short_l       0.15
set ms_w          4
set msd_w         2
set mk2_w         2
set mkd_w         1
set mb1n_w        0.42
set mb1p_w        0.84
set mb2n_w        0.84
set mb2p_w        1.68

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
# n-well ring is tied to well, the output of the supply filter.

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
# The well ties sit 3 um off mid height, on the right only, where the
# filter is.
set well_ties [list [expr {[dict get $follower upper_mid] + 3.0}] \
    [expr {[dict get $follower lower_mid] - 3.0}]]
set well_x [expr {[lindex $deep 2] + 0.03}]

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
        lassign $t net x y bare
        foreach xs [strap_xs $net] {
            if {($xs < $tx) != ($x < $tx)} continue
            if {!$bare} {mcon $x $y 0.17 0.6}
            via1 $x $y
            via1 $xs $y
            rect m2 $x [expr {$y - $line_w / 2}] $xs [expr {$y + $line_w / 2}]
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

# MC3 takes the two lower rows, MC1 the top one, whose vss plate meets the
# ring of R1 and R3
set mc3_fw [ongrid [expr {$mc3_w / double($mc3_rows * $mc_fingers)}]]
set mc1_fw [ongrid [expr {$mc1_w / double($mc_fingers)}]]
set rows [concat [lrepeat $mc3_rows [list $mc3_fw sinkcap]] [list [list $mc1_fw vss]]]
set mc1 [mos_cap mc1 nfet_01v8_lvt $mc_l $mc_fingers $rows $cc_cx [expr {$cc_y1 + 1.2}]]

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
set mc2 [mos_cap mc2 nfet_01v8 $mc2_l $nf [lrepeat $mc2_rows [list $fw vss]] \
    $mc2_cx [expr {$r_ring_y1 - 1.6}] top]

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
lassign [lindex [dict get $mc1 plates] end] net y1 y2
foreach y [list [expr {$y1 + 0.3 * ($y2 - $y1)}] [expr {$y1 + 0.7 * ($y2 - $y1)}]] {
    vss_stub $vss_left [expr {[lindex [dict get $mc1 plate] 1] - 0.5}] [ongrid $y]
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
# Blank rails
# ------------------------------------------------------------------------------
# blank_n and blank_b run up on m4 over the left vdd and vss straps, from the
# buffer beside MC3 to the switches beside the pair and the loads. Each feed
# drops to m2 or m3 at its rail and crosses the straps.

set rail_x [dict create \
    blank_n [lindex [lsort -real [strap_xs vdd]] 0] \
    blank_b [lindex [lsort -real [strap_xs vss]] 0]]
set rail_ys [dict create blank_n {} blank_b {}]

# A vss shield on m4 keeps the rails off the g1 riser in the channel, whose
# coupling to them would step g1 when blank falls.
set x [expr {$left_channel + 0.995}]
set xv [lindex [lsort -real [strap_xs vss]] 0]
set y [expr {[dict get $follower lower_mid] - 1.0}]
vbar m4 $x [expr {$cc_cy - 1.0}] [expr {$y_g1 + 1.5}] 0.3
via3 $x $y
hbar m3 $x $xv $y 0.3
via2 $xv $y
via1 $xv $y

# Feeds on m3 cross the outn strap further above it, which keeps the blank
# edges out of the output.
proc feed {net y x {layer m2}} {
    global rail_x rail_ys
    set xr [dict get $rail_x $net]
    dict lappend rail_ys $net $y
    if {$layer eq "m2"} {
        via23 $xr $y
    } else {
        via3 $xr $y
        via2 $x $y
    }
    hbar $layer [expr {min($xr, $x) - 0.13}] [expr {max($xr, $x) + 0.13}] $y 0.3
    via1 $x $y
}

# ------------------------------------------------------------------------------
# Gate switch, left of the pair
# ------------------------------------------------------------------------------
# MG above g1 and g2, its two dummies side by side below them. Each dummy's
# columns meet the riser of its own gate line, so g1 and g2 see the same
# wiring in mirror image.

set gx [expr {[lindex [dict get $pair ring] 0] - 1.665}]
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
line g2 $y_g2 [expr {$gx + 0.1}] $tx
via1 [expr {$gx - 0.3}] $y_g1
via1 [expr {$gx + 0.3}] $y_g2
hbar m1 [expr {$gx - 0.75}] [expr {$gx + 0.75}] $dummy_gate 0.23
feed blank_b $dummy_gate $gx m3
feed blank_n [dict get $mg gate] $gx m3
set y [expr {$dummy_gate - 0.91}]
rect nwell [expr {$gx - 1.245}] [expr {$y - 0.6}] [expr {$gx + 1.245}] \
    [expr {[dict get $mg top] + 0.3}]
ntap $gx $y
tie vdd $gx $y

# ------------------------------------------------------------------------------
# Bias switches, left of the loads
# ------------------------------------------------------------------------------
# Each switch stands over its half-size dummy, switch gates on blank_b above,
# dummy gates on blank_n below. MR1 and MR2 are side by side, alike, and MI
# is below them. The n-well of the loads is widened over all of them.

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
        top_gate [dict get $s gate] bottom_gate [dict get $d gate]]
}

set ux1 [expr {[lindex [dict get $loads ring] 0] - 4.205}]
set ux2 [expr {$ux1 + 1.6}]
set ux3 [expr {$ux1 + 0.8}]
set unit_y [expr {[dict get $loads upper_mid] - 1.48}]
set unit_y_mi [expr {$unit_y - 4.9}]
foreach name {mr1 mr2 mi} dummy {mrd1 mrd2 mid} x [list $ux1 $ux2 $ux3] \
        y [list $unit_y $unit_y $unit_y_mi] {
    set $name [switch_unit $name $dummy pfet_01v8_lvt $switch_l $switch_w $dummy_w $x $y]
    via2 $x [dict get [set $name] node_y]
}
foreach unit [list $mr1 $mi] last [list $ux2 $ux3] x [list $ux1 $ux3] {
    foreach gate {top_gate bottom_gate} net {blank_b blank_n} {
        hbar m1 [expr {$x - 0.75}] $last [dict get $unit $gate] 0.23
        feed $net [dict get $unit $gate] [expr {$x - 0.6}] m3
    }
}
set vgate_y [dict get $mr1 node_y]
# inbias runs midway between the feeds of MI and MID, which it passes on the
# way in, and still lands on the node of MI.
set inbias_y [expr {([dict get $mi top_gate] + [dict get $mi bottom_gate]) / 2.0}]
hbar m2 [expr {[dict get $mr1 source] - 0.13}] [expr {[dict get $mr2 source] + 0.13}] \
    $unit_y 0.3
rect nwell [expr {$ux1 - 1.0}] [expr {[lindex [dict get $loads ring] 1] - 0.265}] \
    [lindex [dict get $loads ring] 0] [expr {[lindex [dict get $loads ring] 3] + 0.265}]

# vgate1, vgate2 and inbias on m3 from their resistors
foreach x [list $r1a_x $r2b_x $r3a_x] y [list $vgate_y $vgate_y $inbias_y] \
        to [list $ux1 $ux2 $ux3] {
    terminal $x $ry
    vbar m1 $x $ry $y 0.36
    via1 $x $y
    via2 $x $y
    hbar m3 [expr {min($x, $to) - 0.2}] [expr {max($x, $to) + 0.2}] $y 0.4
}

# ------------------------------------------------------------------------------
# Sink holds and blank buffer, right of MC3
# ------------------------------------------------------------------------------
# MS over MSD1 and MK2 over MKD, built as the bias switches are, then the two
# inverters.
# blank_n runs up beside them on m1 and blank_b further out on m3. Neither
# runs along the gate strap of MC3, because every femtofarad from a blank
# line to vsink, vsinkb or sinkcap moves the output by 0.2 to 0.5 mV when
# blank falls.

set hx [expr {[lindex [dict get $mc1 ring] 2] + 0.895}]
set east_x [expr {$hx + 0.75}]
set blank_b_x [expr {$hx + 2.8}]
set y_vsink [dict get $sink gatelines vsink]

set y [expr {$y_vsink + 0.39 + $mk2_w / 2.0}]
set mk [switch_unit mk2 mkd nfet_01v8 $short_l $mk2_w $mkd_w $hx $y]
set y [expr {[dict get $mk bottom_gate] - 0.9 - 0.275 - $ms_w / 2.0}]
set ms [switch_unit ms msd1 nfet_01v8 $short_l $ms_w $msd_w $hx $y]
tie vss [dict get $ms source] $y 1
hbar m2 [expr {[lindex [dict get $mc1 plate] 1] - 0.2}] [expr {$hx + 0.13}] \
    [dict get $ms node_y] 0.3

foreach unit [list $ms $mk] gate {top_gate bottom_gate} {
    hbar m1 [expr {$hx - 0.15}] [expr {$east_x + 0.115}] [dict get $unit $gate] 0.23
}
set blank_b_ys {}
foreach unit [list $ms $mk] gate {bottom_gate top_gate} {
    set y [dict get $unit $gate]
    lappend blank_b_ys $y
    via1 $hx $y
    hbar m2 [expr {$hx - 0.13}] $blank_b_x $y 0.3
    via2 $blank_b_x $y
}

# vsinkb comes from R4 on m3 under the rails, then down on m4 over the
# junction strap, well clear of them
set y_sink_b [expr {$ry + 7.15}]
set sink_b_x [lindex [lsort -real [strap_xs junction]] 0]
set y [expr {$y_vsink + 0.39 + $mk2_w / 2.0}]
vbar m1 $r4b_x $ry $y_sink_b 0.36
via1 $r4b_x $y_sink_b
via2 $r4b_x $y_sink_b
hbar m3 [expr {$r4b_x - 0.2}] [expr {$sink_b_x + 0.25}] $y_sink_b 0.5
via3 $sink_b_x $y_sink_b
vbar m4 $sink_b_x $y [expr {$y_sink_b + 0.2}] 0.3
via23 $sink_b_x $y
hbar m2 [expr {[dict get $mk source] - 0.13}] [expr {$sink_b_x + 0.13}] $y 0.3

# inverters, nfet below and pfet above, drains joined on the left
proc inverter {name w_n w_p x y} {
    global short_l
    set n [small ${name}n nfet_01v8 $w_n $short_l $x [expr {$y - 0.35 - $w_n / 2.0}] bottom]
    set p [small ${name}p pfet_01v8 $w_p $short_l $x [expr {$y + 0.35 + $w_p / 2.0}] top]
    vbar m1 [dict get $n left] [expr {[dict get $n top] - 0.05}] \
        [expr {[dict get $p bottom] + 0.05}] 0.23
    set xg [expr {$x + 0.75}]
    foreach d [list $n $p] {
        hbar m1 [expr {$x - 0.15}] [expr {$xg + 0.115}] [dict get $d gate] 0.23
    }
    vbar m1 $xg [dict get $n gate] [dict get $p gate] 0.23
    foreach d [list $n $p] net {vss vdd} yc [list [expr {$y - 0.56}] [expr {$y + 0.77}]] {
        via1 [dict get $d right] $yc
        tie $net [dict get $d right] $yc 1
    }
    return [dict create drain [dict get $n left] gate_x $xg \
        n_gate [dict get $n gate] p_gate [dict get $p gate] p_top [dict get $p top]]
}

set y_out [expr {[dict get $mk top_gate] + 2.26}]
set inv2 [inverter mb2 $mb2n_w $mb2p_w $hx $y_out]
set inv1 [inverter mb1 $mb1n_w $mb1p_w [expr {$hx + 2.0}] $y_out]
hbar m1 $east_x [dict get $inv1 drain] $y_out 0.23
via1 [dict get $inv2 drain] $y_out
hbar m2 [expr {[dict get $inv2 drain] - 0.13}] $blank_b_x $y_out 0.3
via2 $blank_b_x $y_out
lappend blank_b_ys $y_out
vbar m1 $east_x [expr {[dict get $ms top_gate] - 0.115}] [dict get $inv2 p_gate] 0.23
set x [expr {[dict get $inv1 gate_x] + 0.55}]
ntap $x [expr {$y_out + 0.77}]
tie vdd $x [expr {$y_out + 0.77}]
rect nwell [expr {$hx - 0.6}] [expr {$y_out + 0.04}] [expr {$x + 0.3}] \
    [expr {[dict get $inv2 p_top] + 0.6}]
set blank_x [dict get $inv1 gate_x]

# blank_b up on m3 and across to its rail, blank_n across on m2
set y [dict get $mk top_gate]
vbar m3 $blank_b_x [expr {[tcl::mathfunc::min {*}$blank_b_ys] - 0.2}] \
    [expr {[tcl::mathfunc::max {*}$blank_b_ys] + 0.2}] 0.3
dict lappend rail_ys blank_b $y
via3 [dict get $rail_x blank_b] $y
hbar m3 $blank_b_x [dict get $rail_x blank_b] $y 0.3
feed blank_n [expr {[dict get $mk top_gate] + 0.86}] $east_x
foreach net {blank_n blank_b} {
    set ys [dict get $rail_ys $net]
    vbar m4 [dict get $rail_x $net] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] 0.4
}

# ------------------------------------------------------------------------------
# Deep n-well filter, right of the follower
# ------------------------------------------------------------------------------
# MW stands on end in the channel beside MC2, its gate on the side away from
# the straps. MCW is folded into two fingers under MC2. One m1 riser joins
# MCW's gate, MW's drain and the ties of the follower's n-well ring.

draw_cell mw sky130_fd_pr__pfet_01v8 [mos pfet_01v8 $mw_w $mw_l 1 1 0]
set riser_x [expr {$right_channel - 0.395}]
set mw_x [expr {$right_channel + 1.805}]
set mw_y [expr {[lindex $well_ties 0] - 10.145}]
box values [i $mw_x] [i $mw_y] [i $mw_x] [i $mw_y]
getcell gurna_core_mw 90 child 0 0
# Taps at the source end and halfway up keep the whole 20 um channel within
# the latch-up distance of a tap.
set mw_source [expr {$mw_y - 10.145}]
set tap_y [expr {$mw_source - 0.86}]
ntap [expr {$mw_x - 0.18}] $tap_y
rect li [expr {$mw_x - 0.265}] $tap_y [expr {$mw_x - 0.095}] $mw_source
tie vdd [expr {$mw_x - 0.18}] $tap_y
ntap [expr {$mw_x - 0.8}] $mw_y
tie vdd [expr {$mw_x - 0.8}] $mw_y
rect nwell [expr {$mw_x - 1.1}] [expr {$tap_y - 0.6}] [expr {$mw_x + 0.53}] [expr {$mw_y + 1.0}]
set y [expr {$mw_y + 3.0}]
via1 [expr {$mw_x + 0.35}] $y
via1 [lindex [lsort -real [strap_xs vss]] end] $y
hbar m2 [lindex [lsort -real [strap_xs vss]] end] [expr {$mw_x + 0.48}] $y $line_w

set fw [expr {$mcw_w / double($mcw_nf)}]
set mcw [mos_cap mcw nfet_01v8 $mcw_l $mcw_nf [list [list $fw vss]] [expr {$riser_x + 14.6}] \
    [expr {[dict get $sink bottom] + 0.8}]]
vss_stub $vss_right [expr {[lindex [dict get $mcw plate] 0] + 0.5}] \
    [expr {([dict get $mcw gate_y1] + [dict get $mcw gate_y2]) / 2.0}]

set band_y [expr {[dict get $mcw gate_y2] - 0.115}]
hbar m1 [expr {$riser_x - 0.15}] [expr {[dict get $mcw strap_left] + 0.15}] $band_y 0.23
vbar m1 $riser_x [expr {$band_y - 0.115}] [expr {[lindex $well_ties 0] + 0.2}] 0.3
foreach y $well_ties {
    mcon $well_x $y 0.17 0.6
    via1 $well_x $y
    via1 $riser_x $y
    hbar m2 $well_x [expr {$y == [lindex $well_ties 0] ? $mw_x - 0.05 : $riser_x}] $y $line_w
}
via1 [expr {$mw_x - 0.18}] [lindex $well_ties 0]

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
pin blank metal1 $blank_x [expr {$y_out + 0.3}]
pin inb metal2 [dict get $mi source] $unit_y_mi
pin vgate metal2 [expr {[dict get $mr1 source] + 0.6}] $unit_y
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
