# ==============================================================================
# gurna_bias.tcl   layout of the bias mirror and level replicas
# ==============================================================================

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# Mirror fingers are single devices on diffusion of their own, so that any
# finger can sit beside any other. The nfet row is one finger a unit of 8 um
# (MB0 and MB1 two each, MB2 one), the pfet rail one finger a unit of 4 um
# (MP0 four, MP1 to MP4 two each). Each row ends in a 1 um dummy on each side.

set mirror_l      8.0
set n_finger_w    8.0
set p_finger_w    4.0
set dummy_l       1.0
set n_row         {A B C B A}
set p_rows        {{E D C B} {A A A A} {B C D E}}
set n_nets        {A ibias B vbp C itail}
set p_nets        {A vbp B inb C vgate D vsinkb E vcm}

set mfr_w         4.0
set mfr_l         1.0
set mar_w         3.36
set mar_l         1.45
set mcl_w         1.0
set mcl_l         8.0
set msw_w         1.0
set msw_l         0.5

# Resistors: length and runs. R1, R4 and R2 are stacked in one column of six
# runs, bottom up, and R3 and R5 follow it to the right, 63 runs across the
# cell. R1 to R4 are drawn 0.35 um wide at the resistance of the earlier
# 0.69 um devices.
set resistors     {R1 {45 6} R4 {75.3 6} R2 {77.2 6} R3 {148.7 5} R5 {1850 52}}
set stack         {R1 R4 R2}
set stack_gap     0.50

# ------------------------------------------------------------------------------
# Drawing rules of this script
# ------------------------------------------------------------------------------

set island_gap    0.30
set line_pitch    0.80
set line_w        0.30
set trunk_w       0.40
set ring_inset    0.30
set res_pitch     0.83

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Via and wire centres go on the 10 nm grid. A minimum via centred on 5 nm
# shrinks by one step when its edges are rounded and loses its cut in the GDS.
proc on_cut_grid {value} {
    return [format %.2f [expr {round($value * 100.0) / 100.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left   [on_grid [expr {min($x1, $x2)}]]
    set right  [on_grid [expr {max($x1, $x2)}]]
    set bottom [on_grid [expr {min($y1, $y2)}]]
    set top    [on_grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.3}} {
    set y [on_cut_grid $y]
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set x [on_cut_grid $x]
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# via with landing pads
array set via_size {mcon 0.17 via1 0.26 via2 0.28}
array set via_pads {mcon {li m1} via1 {m1 m2} via2 {m2 m3}}

proc via {kind x y} {
    global via_size via_pads
    set x [on_cut_grid $x]
    set y [on_cut_grid $y]
    set half [expr {$via_size($kind) / 2.0}]
    set pad  [expr {$half + 0.06}]
    foreach layer $via_pads($kind) {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# wire through a list of points, each segment long enough to close its corners
proc path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc stack {x y kinds} {
    foreach kind $kinds {via $kind $x $y}
}

# bounding box of some layers in the edit cell, in um
proc extent {types} {
    box values -40000 -40000 40000 40000
    select clear
    select area $types
    set b [select bbox]
    select clear
    return [lmap v $b {expr {$v / 200.0}}]
}

# One generator call into a cell of its own, drawn about that cell's origin.
# Returns the diffusion and the poly contact, in the cell.
proc device {name generator parameters} {
    load gurna_bias_$name -silent
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
    set shape [dict create diff [extent ndiff,ndiffc,pdiff,pdiffc,nfet,pfet] pc [extent pc]]
    load gurna_bias_draft -silent
    return $shape
}

proc place {name x y {orientation 0}} {
    box values 0 0 0 0
    getcell gurna_bias_$name $orientation child 0 0 parent [on_grid $x]um [on_grid $y]um
}

# Place a device by the centre of its diffusion; returns its placed diffusion,
# left and right contact columns and the centre of its gate contact.
proc put {name shape x y} {
    lassign [dict get $shape diff] dx1 dy1 dx2 dy2
    set ox [on_grid [expr {$x - ($dx1 + $dx2) / 2.0}]]
    set oy [on_grid [expr {$y - ($dy1 + $dy2) / 2.0}]]
    place $name $ox $oy
    lassign [dict get $shape pc] px1 py1 px2 py2
    return [dict create x1 [expr {$ox + $dx1}] y1 [expr {$oy + $dy1}] \
        x2 [expr {$ox + $dx2}] y2 [expr {$oy + $dy2}] \
        left [expr {$ox + $dx1 + 0.145}] right [expr {$ox + $dx2 - 0.145}] \
        gate_y [expr {$oy + ($py1 + $py2) / 2.0}] \
        gate_x1 [expr {$ox + $px1}] gate_x2 [expr {$ox + $px2}]]
}

proc pin {name layer x y {index 0}} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    if {$index > 0} {port make $index}
}

# Gate bars and the columns joined to them follow the generator's metal1
# exactly, off the 10 nm grid, so that no sliver is left beside it.
proc bar {first last} {
    set y [dict get $first gate_y]
    rect m1 [expr {[dict get $first gate_x1] - 0.06}] [expr {$y - 0.115}] \
        [expr {[dict get $last gate_x2] + 0.06}] [expr {$y + 0.115}]
}

proc bridge {cell side gate_y} {
    set x [dict get $cell $side]
    rect m1 [expr {$x - 0.115}] [expr {[dict get $cell y2] - 0.3}] [expr {$x + 0.115}] [expr {$gate_y + 0.115}]
}

# drain column joined to the gate contact beside its end
proc diode {cell side} {
    set x [dict get $cell $side]
    set gate_y [dict get $cell gate_y]
    set edge [expr {$side eq "left" ? [dict get $cell gate_x1] + 0.2 : [dict get $cell gate_x2] - 0.2}]
    if {$gate_y > [dict get $cell y2]} {
        set y1 [expr {[dict get $cell y2] - 0.3}]
        set y2 [expr {$gate_y + 0.115}]
    } else {
        set y1 [expr {$gate_y - 0.115}]
        set y2 [expr {[dict get $cell y1] + 0.3}]
    }
    rect m1 [expr {$x - 0.115 * ($side eq "left" ? 1 : -1)}] $y1 $edge $y2
}

# mcon strip and metal1 pad on a resistor's contact head
proc head {x y1 y2} {
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
    rect m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
}

proc pring {x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    sky130::subconn_guard_draw
}

# Cells left on disk by an earlier run would be loaded and drawn over.
foreach f [glob -nocomplain gurna_bias.mag gurna_bias_*.mag] {
    file delete $f
}
drc off
snap internal

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

proc mos {w l topc botc} {
    return [dict create w $w l $l nf 1 guard 0 topc $topc botc $botc]
}

set n_unit    [device n_unit    sky130_fd_pr__nfet_01v8 [mos $n_finger_w $mirror_l 1 0]]
set n_dummy   [device n_dummy   sky130_fd_pr__nfet_01v8 [mos $n_finger_w $dummy_l 1 0]]
set p_top     [device p_top     sky130_fd_pr__pfet_01v8 [mos $p_finger_w $mirror_l 1 0]]
set p_bottom  [device p_bottom  sky130_fd_pr__pfet_01v8 [mos $p_finger_w $mirror_l 0 1]]
set pd_top    [device pd_top    sky130_fd_pr__pfet_01v8 [mos $p_finger_w $dummy_l 1 0]]
set pd_bottom [device pd_bottom sky130_fd_pr__pfet_01v8 [mos $p_finger_w $dummy_l 0 1]]
set mfr       [device mfr       sky130_fd_pr__nfet_01v8 [mos $mfr_w $mfr_l 1 0]]
set mar       [device mar       sky130_fd_pr__nfet_01v8 [mos $mar_w $mar_l 0 1]]
set mcl       [device mcl       sky130_fd_pr__nfet_01v8 [mos $mcl_w $mcl_l 1 0]]
set msw       [device msw       sky130_fd_pr__nfet_01v8 [mos $msw_w $msw_l 0 1]]

# The generator's l is per run. Its end contacts take 2.08 um from each end
# run and every turn adds 0.13 um, so l is set for the extracted length to
# equal the schematic's. An even run count puts both ends of a resistor at
# its bottom. R3 has five runs, so its vss end lies at its top.
set snakes {}
foreach {name spec} $resistors {
    lassign $spec total runs
    set run [format %.2f [expr {($total + 4.16 - 0.13 * ($runs - 1)) / $runs}]]
    dict set snakes $name [dict merge [device [string tolower $name] \
        sky130_fd_pr__res_high_po_0p35 [dict create l $run nx $runs snake 1 guard 0]] \
        [dict create run $run runs $runs]]
}

load gurna_bias_draft -silent

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# From the bottom: the nfet row, the pfet rail in deep n-well with the
# follower replica's isolated p-well at its left end, and the resistors on
# top across the full width. MAR and MCL stand in a column left of the deep
# n-well, and MSW right of it, under the far end of R5.

# The deep n-well starts 4.8 um above the nfet row's centre, the least that
# keeps its tap ring clear of the row's gate contacts.
set n_y           4.70
set dnw_y1        [expr {$n_y + 4.8}]
set res_x0        1.10
set column_x1     0.80

proc width_of {shape} {
    lassign [dict get $shape diff] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

set n_pitch  [expr {[width_of $n_unit] + $island_gap}]
set n_step   [expr {([width_of $n_unit] + [width_of $n_dummy]) / 2.0 + $island_gap}]
set p_pitch  [expr {[width_of $p_top] + $island_gap}]
set p_step   [expr {([width_of $p_top] + [width_of $pd_top]) / 2.0 + $island_gap}]
set p_span   [expr {2 * [width_of $pd_top] + 4 * [width_of $p_top] + 5 * $island_gap}]

# isolated p-well of MFR, ring centre lines 0.6 um off its diffusion
set window_w  [expr {[width_of $mfr] + 1.2 + 0.17 + 0.6}]
set dnw_x1    [expr {$column_x1 + [width_of $mar] + 0.82}]
set window_x1 [expr {$dnw_x1 + 1.05}]
set window_x2 [expr {$window_x1 + $window_w}]
set p_x0      [expr {$window_x2 + 0.7}]
set dnw_x2    [expr {$p_x0 + $p_span + 0.8}]
set msw_x     [expr {$dnw_x2 + 0.8 + [width_of $msw] / 2.0}]

# pfet rows: the lower two have their gate contacts above, the top row below,
# sharing the contacts of the middle row
set row_y0   [expr {$dnw_y1 + 0.7 + $p_finger_w / 2.0}]
set row_y1   [expr {$row_y0 + $p_finger_w + 0.9}]
set row_y2   [expr {$row_y1 + $p_finger_w + 0.64}]
set dnw_y2   [expr {$row_y2 + $p_finger_w / 2.0 + 0.7}]

# The resistors' contact heads keep 0.48 um of poly to the deep n-well's
# tap ring and their implant 0.2 um from its n+ implant.
set res_y    [expr {$dnw_y2 + 1.0}]

# Run centres: the stack takes runs 0 to 5, R3 runs 6 to 10, R5 the rest.
proc run_x {index} {
    global res_x0 res_pitch
    return [expr {$res_x0 + $index * $res_pitch}]
}
set stack_runs [lindex [dict get $resistors [lindex $stack 0]] 1]
set run_count  $stack_runs
foreach {name spec} $resistors {
    if {$name ni $stack} {incr run_count [lindex $spec 1]}
}
set ring_x2 [expr {[run_x [expr {$run_count - 1}]] + 0.8}]
set r3_runs [lindex [dict get $resistors R3] 1]
set vcm_x   [run_x [expr {$stack_runs + $r3_runs}]]

# Metal3 trunks and edge pins. inb, vgate and vsinkb rise to the left edge,
# and the one that leaves lowest stands furthest left, so that no pin line
# crosses another trunk. Their heights meet the core's pins in straight
# lines when the bottom edge of this cell lies at y 86.5 in the tile.
set trunk_x [dict create itail 4.0 vsinkb 6.2 vgate 7.0 inb 7.8 vcm $vcm_x vbp 20.0]
set side_y  [dict create vsinkb 46.0 vgate 46.7 inb 47.4]
set top_x   [dict create vss 11.0 vdd 14.0 ibias 17.0 low_range 23.0]

# ------------------------------------------------------------------------------
# Nfet mirror MB0, MB1, MB2
# ------------------------------------------------------------------------------
# A B C B A: MB0 (A) and MB1 (B) are mirror images about MB2 (C). Every
# finger but C has its source on the side away from the centre, so the two
# halves mirror each other. Lines over the row, bottom up: vss, itail, vbp,
# ibias.

array set n_line [list vss [expr {$n_y - 3.0}] itail [expr {$n_y - 1.0}] \
    vbp [expr {$n_y + 1.0}] ibias [expr {$n_y + 3.0}]]
set n_count [llength $n_row]
set n_x0 [expr {1.0 + [width_of $n_dummy] / 2.0}]
set n_fingers {}
for {set k 0} {$k < $n_count} {incr k} {
    set x [expr {$n_x0 + $n_step + $k * $n_pitch}]
    lappend n_fingers [put n_unit $n_unit $x $n_y]
}
set n_left  [put n_dummy $n_dummy $n_x0 $n_y]
set n_right [put n_dummy $n_dummy [expr {$n_x0 + 2 * $n_step + ($n_count - 1) * $n_pitch}] $n_y]
set n_x2 [dict get $n_right x2]

# gate bar over the actives, and each A drain up to it
set first [lindex $n_fingers 0]
set last  [lindex $n_fingers end]
set gate_y [dict get $first gate_y]
bar $first $last
for {set k 0} {$k < $n_count} {incr k} {
    set finger [lindex $n_fingers $k]
    set device [lindex $n_row $k]
    set drain_side [expr {$k < $n_count / 2 || $k == $n_count / 2 ? "right" : "left"}]
    set source_side [expr {$drain_side eq "right" ? "left" : "right"}]
    set net [dict get $n_nets $device]
    via via1 [dict get $finger $drain_side] $n_line($net)
    via via1 [dict get $finger $source_side] $n_line(vss)
    if {$device eq "A"} {
        bridge $finger $drain_side $gate_y
    }
}

# dummies: both columns and the gate joined on metal1 over the top
foreach dummy [list $n_left $n_right] {
    rect m1 [expr {[dict get $dummy left] - 0.115}] [expr {[dict get $dummy y2] - 0.3}] \
        [expr {[dict get $dummy right] + 0.115}] [expr {[dict get $dummy gate_y] + 0.115}]
    via via1 [dict get $dummy left] $n_line(vss)
    via via1 [dict get $dummy right] $n_line(vss)
}

foreach net {vss itail vbp ibias} {
    set x1 [expr {$net eq "vss" ? $ring_inset : [dict get $first left]}]
    set x2 [expr {$net eq "vss" ? [dict get $n_right right] : [dict get $last right]}]
    hwire m2 $x1 $x2 $n_line($net) $line_w
}

# ------------------------------------------------------------------------------
# Pfet rail MP0 to MP4
# ------------------------------------------------------------------------------
# B C D E over A A A A over E D C B: MP0 (A) fills the middle row, and MP1 to
# MP4 (B to E) each have one finger in the top row and its image through the
# centre in the bottom row. Lines over the top and bottom rows carry vdd
# and the four outputs; the middle row carries vbp (lowest) and vdd.

set p_outputs {vcm vsinkb vgate inb vdd}
set p_cells [list [list p_top pd_top $row_y0] [list p_top pd_top $row_y1] \
    [list p_bottom pd_bottom $row_y2]]
set p_fingers {}
set p_dummies {}
foreach row $p_rows spec $p_cells {
    lassign $spec cell dummy y
    set fingers {}
    for {set c 0} {$c < 4} {incr c} {
        set x [expr {$p_x0 + $p_step + [width_of $pd_top] / 2.0 + $c * $p_pitch}]
        lappend fingers [put $cell [set $cell] $x $y]
    }
    lappend p_fingers $fingers
    set left  [put $dummy [set $dummy] [expr {$p_x0 + [width_of $pd_top] / 2.0}] $y]
    set right [put $dummy [set $dummy] [expr {$p_x0 + $p_span - [width_of $pd_top] / 2.0}] $y]
    lappend p_dummies [list $left $right]
}

# line heights of each row
set p_line {}
foreach y [list $row_y0 $row_y2] {
    set lines {}
    foreach net $p_outputs k {-2 -1 0 1 2} {
        dict set lines $net [expr {$y + $k * $line_pitch}]
    }
    lappend p_line $lines
}
set p_line [list [lindex $p_line 0] \
    [dict create vbp [expr {$row_y1 - $line_pitch}] vdd [expr {$row_y1 + $line_pitch}]] [lindex $p_line 1]]

set shared_y [dict get [lindex $p_fingers 1 0] gate_y]
if {abs($shared_y - [dict get [lindex $p_fingers 2 0] gate_y]) > 0.001} {
    error "middle and top rows do not share their gate contacts"
}

foreach r {0 1 2} {
    set lines [lindex $p_line $r]
    foreach finger [lindex $p_fingers $r] device [lindex $p_rows $r] c {0 1 2 3} {
        set drain_side  [expr {$c < 2 ? "right" : "left"}]
        set source_side [expr {$c < 2 ? "left" : "right"}]
        set net [dict get $p_nets $device]
        via via1 [dict get $finger $drain_side] [dict get $lines $net]
        via via1 [dict get $finger $source_side] [dict get $lines vdd]
        if {$device eq "A"} {
            bridge $finger $drain_side $shared_y
        }
    }

    # dummies: columns and gate on metal1 at the contact side, then to vdd
    foreach dummy [lindex $p_dummies $r] {
        set gate_y [dict get $dummy gate_y]
        set edge [expr {$gate_y > [dict get $dummy y2] ? [dict get $dummy y2] - 0.3 : [dict get $dummy y1] + 0.3}]
        set beyond [expr {$gate_y > [dict get $dummy y2] ? $gate_y + 0.115 : $gate_y - 0.115}]
        rect m1 [expr {[dict get $dummy left] - 0.115}] $edge [expr {[dict get $dummy right] + 0.115}] $beyond
        via via1 [dict get $dummy left] [dict get $lines vdd]
        via via1 [dict get $dummy right] [dict get $lines vdd]
    }

    dict for {net y} $lines {
        set x1 [dict get [lindex $p_fingers $r 0] left]
        if {$net eq "vdd"} {
            set x1 [expr {$dnw_x1 - 0.03}]
        } elseif {[dict exists $trunk_x $net]} {
            set x1 [expr {min($x1, [dict get $trunk_x $net] - 0.2)}]
        }
        set x2 [dict get [lindex [expr {$net eq "vdd" ? $p_dummies : $p_fingers}] $r end] right]
        hwire m2 $x1 $x2 $y $line_w
    }
}

# gate bars: the bottom row's own, and the one shared by the upper two rows,
# which takes vbp from the MP0 drains; the bottom bar reaches the vbp line
bar [lindex $p_fingers 0 0] [lindex $p_fingers 0 end]
bar [lindex $p_fingers 1 0] [lindex $p_fingers 1 end]
set tie_x [expr {([dict get [lindex $p_fingers 0 0] left] + [dict get [lindex $p_fingers 0 0] right]) / 2.0}]
via via1 $tie_x [dict get [lindex $p_fingers 0 0] gate_y]
vwire m2 $tie_x [dict get [lindex $p_fingers 0 0] gate_y] [dict get [lindex $p_line 1] vbp] $line_w

# ------------------------------------------------------------------------------
# Deep n-well, its ties and the isolated p-well of MFR
# ------------------------------------------------------------------------------

box values [on_grid $dnw_x1]um [on_grid $dnw_y1]um [on_grid $dnw_x2]um [on_grid $dnw_y2]um
sky130::deep_nwell_draw
rect nwell [expr {$dnw_x1 - 0.4}] [expr {$dnw_y1 - 0.4}] [expr {$dnw_x2 + 0.4}] [expr {$dnw_y2 + 0.4}]

set mfr_cell [put mfr $mfr [expr {($window_x1 + $window_x2) / 2.0}] $row_y1]
set mfr_ring [list [expr {[dict get $mfr_cell x1] - 0.6}] [expr {[dict get $mfr_cell y1] - 0.6}] \
    [expr {[dict get $mfr_cell x2] + 0.6}] [expr {[dict get $mfr_cell gate_y] + 0.5}]]
lassign $mfr_ring wx1 wy1 wx2 wy2
box values [on_grid [expr {$wx1 - 0.385}]]um [on_grid [expr {$wy1 - 0.385}]]um \
    [on_grid [expr {$wx2 + 0.385}]]um [on_grid [expr {$wy2 + 0.385}]]um
erase nwell
pring {*}$mfr_ring

# left side of the ring to the vdd lines
set ring_left [on_cut_grid [expr {$dnw_x1 - 0.03}]]
foreach lines $p_line {
    stack $ring_left [dict get $lines vdd] {mcon via1}
}

# MFR: drain and gate to inb on the right, source and body to the ring
diode $mfr_cell right
hwire li $wx1 [dict get $mfr_cell left] $row_y1 0.17

# ------------------------------------------------------------------------------
# Pair replica MAR, clamp MCL and range switch MSW
# ------------------------------------------------------------------------------
# MAR keeps the pair's orientation, with its gate contact below. MCL is
# turned a quarter so that its 8 um gate stands in the column above MAR,
# with its gate contact on the right, clamp at the top and vcm at the bottom.

# MAR's gate contact sits level with the foot of the deep n-well, clear of
# the gate of the nfet row's left dummy.
set vgate_y [expr {$dnw_y1 + 0.1}]
set mar_cell [put mar $mar [expr {$column_x1 + [width_of $mar] / 2.0}] \
    [expr {$vgate_y + 0.32 + $mar_w / 2.0}]]
diode $mar_cell left
set vgate_y [dict get $mar_cell gate_y]

lassign [dict get $mcl diff] dx1 dy1 dx2 dy2
lassign [dict get $mcl pc] px1 py1 px2 py2
set mcl_y  [expr {[dict get $mar_cell y2] + 0.62 + ($dx2 - $dx1) / 2.0}]
set mcl_ox [on_grid [expr {$column_x1 - $dy1}]]
set mcl_oy [on_grid [expr {$mcl_y + ($dx1 + $dx2) / 2.0}]]
place mcl $mcl_ox $mcl_oy 90
set mcl_clamp [expr {$mcl_oy - $dx1 - 0.145}]
set mcl_vcm   [expr {$mcl_oy - $dx2 + 0.145}]
set mcl_strip [expr {$mcl_ox + $py2 + 0.03}]
set mcl_tap   [expr {$column_x1 + 0.2}]
stack $mcl_tap $mcl_vcm {via1 via2}
rect m1 [expr {$mcl_tap - 0.19}] [expr {$mcl_vcm - 0.19}] $mcl_strip [expr {$mcl_oy - $px2 + 0.3}]

set msw_y    [expr {$dnw_y2 - 1.0}]
set msw_cell [put msw $msw $msw_x $msw_y]
rect m1 [dict get $msw_cell right] [expr {$msw_y - 0.115}] $ring_x2 [expr {$msw_y + 0.115}]
via mcon $ring_x2 $msw_y
set range_tap [expr {[dict get $msw_cell gate_y] - 0.3}]
vwire m1 $msw_x $range_tap [dict get $msw_cell gate_y] 0.26
stack $msw_x $range_tap {via1 via2}

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------
# Every head gets an mcon strip and a metal1 pad. The stack's vss heads
# reach a metal2 line below the band, R1 on metal1 and R4 and R2 on metal2.

set vss_y  [expr {$res_y - 0.55}]
set heads  {}
set bottom $res_y
set index  $stack_runs
set res_top 0.0
foreach {name spec} $resistors {
    set snake [dict get $snakes $name]
    set runs  [dict get $snake runs]
    set run   [dict get $snake run]
    set first [expr {$name in $stack ? 0 : $index}]
    set y     [expr {$name in $stack ? $bottom : $res_y}]
    set x_first [run_x $first]
    set x_last  [run_x [expr {$first + $runs - 1}]]
    place [string tolower $name] [expr {($x_first + $x_last) / 2.0}] [expr {$y + $run / 2.0}]
    head $x_first [expr {$y + 0.02}] [expr {$y + 2.14}]
    if {$runs % 2 == 0} {
        head $x_last [expr {$y + 0.02}] [expr {$y + 2.14}]
        set y_last [expr {$y + 1.2}]
    } else {
        head $x_last [expr {$y + $run - 2.14}] [expr {$y + $run - 0.02}]
        set y_last [expr {$y + $run - 1.2}]
    }
    dict set heads $name [list $x_first $x_last [expr {$y + 1.2}] $y_last]
    set res_top [expr {max($res_top, $y + $run)}]
    if {$name in $stack} {
        set bottom [expr {$y + $run + $stack_gap}]
    } else {
        incr index $runs
    }
}
set cell_h [expr {$res_top + 0.9}]
set ring_y2 [expr {$cell_h - $ring_inset}]

# vss ends: R1 drops on metal1, R4 and R2 come down on metal2, R3 rises to
# the outer ring
lassign [dict get $heads R1] x
vwire m1 $x $vss_y [expr {$res_y + 0.3}] 0.29
via via1 $x $vss_y
foreach name {R4 R2} drop [list [run_x 4] [run_x 3]] {
    lassign [dict get $heads $name] x_first x_last y
    hwire m1 $drop $x_last $y 0.29
    via via1 $drop $y
    vwire m2 $drop $vss_y $y $line_w
}
hwire m2 $ring_inset [expr {[run_x 4] + 0.3}] $vss_y $line_w
stack $ring_inset $vss_y {mcon via1}

lassign [dict get $heads R3] x_first x_last y y_last
vwire m1 $x_last $y_last $ring_y2 0.29
via mcon $x_last $ring_y2

# ------------------------------------------------------------------------------
# Outer substrate ring
# ------------------------------------------------------------------------------

pring $ring_inset $ring_inset $ring_x2 $ring_y2
stack $ring_inset [expr {$n_y - 3.0}] {mcon via1}

# ------------------------------------------------------------------------------
# Routes
# ------------------------------------------------------------------------------

# vbp: the middle row's line down to the nfet row
set x [dict get $trunk_x vbp]
via via2 $x $n_line(vbp)
via via2 $x [dict get [lindex $p_line 1] vbp]
vwire m3 $x $n_line(vbp) [dict get [lindex $p_line 1] vbp] $trunk_w

# itail: the nfet row's line down to the bottom edge
set x [dict get $trunk_x itail]
via via2 $x $n_line(itail)
vwire m3 $x 0.0 $n_line(itail) $trunk_w

# vcm: bottom edge, both outer rows, MCL and the heads of R3 and R5
set vcm_y [expr {$n_y + 3.8}]
set vcm_top [expr {$res_y + 1.2}]
via via2 $vcm_x $vcm_y
foreach r {0 2} {
    via via2 $vcm_x [dict get [lindex $p_line $r] vcm]
}
vwire m3 $vcm_x 0.0 $vcm_top $trunk_w
hwire m1 [lindex [dict get $heads R3] 0] $vcm_x $vcm_top 0.3
stack $vcm_x $vcm_top {via1 via2}
hwire m2 $mcl_tap $vcm_x $vcm_y $line_w
via via2 $mcl_tap $vcm_y
vwire m3 $mcl_tap $vcm_y $mcl_vcm $trunk_w

# inb, vgate and vsinkb: both outer rows up to the left edge
dict for {net y} $side_y {
    set x [dict get $trunk_x $net]
    foreach r {0 2} {
        via via2 $x [dict get [lindex $p_line $r] $net]
    }
    set bottom [dict get [lindex $p_line 0] $net]
    if {$net eq "vgate"} {set bottom $vgate_y}
    path m3 $trunk_w [list $x $bottom $x $y [expr {$trunk_w / 2.0}] $y]
}

# vgate along the foot of the deep n-well to the MAR gate
set vgate_x [dict get $trunk_x vgate]
set mar_tap [expr {([dict get $mar_cell gate_x1] + [dict get $mar_cell gate_x2]) / 2.0}]
via via2 $vgate_x $vgate_y
hwire m2 $mar_tap $vgate_x $vgate_y $line_w
via via1 $mar_tap $vgate_y

# inb into the isolated p-well to the MFR drain
set inb_y [expr {$row_y1 - 1.7}]
set mfr_drain [dict get $mfr_cell right]
via via1 $mfr_drain $inb_y
hwire m2 $mfr_drain [dict get $trunk_x inb] $inb_y $line_w
via via2 [dict get $trunk_x inb] $inb_y

# vdd and ibias up to the top edge
set x [dict get $top_x vdd]
foreach lines $p_line {
    via via2 $x [dict get $lines vdd]
}
vwire m3 $x [dict get [lindex $p_line 0] vdd] $cell_h $trunk_w
set x [dict get $top_x ibias]
via via2 $x $n_line(ibias)
vwire m3 $x $n_line(ibias) $cell_h $trunk_w

# vss from the outer ring to the top edge
set x [dict get $top_x vss]
stack $x $ring_y2 {mcon via1 via2}
vwire m3 $x [expr {$ring_y2 - 0.4}] $cell_h $trunk_w

# low_range from MSW up the right side and along the top of the band
set route_y [expr {$res_top - 0.5}]
path m3 $trunk_w [list $msw_x $range_tap $msw_x $route_y \
    [dict get $top_x low_range] $route_y [dict get $top_x low_range] [expr {$cell_h - $trunk_w / 2.0}]]

# replica_source: R1 down onto the top of the isolated p-well's ring
lassign [dict get $heads R1] x_first r1_x y
stack $r1_x $y {via1 via2}
stack $r1_x $wy2 {mcon via1 via2}
vwire m3 $r1_x $wy2 $y $trunk_w

# clamp: R4 down the column onto the top of MCL
lassign [dict get $heads R4] clamp_x x_last y
stack $clamp_x $y {via1 via2}
path m3 $trunk_w [list $clamp_x $y $clamp_x $mcl_clamp]
stack $clamp_x $mcl_clamp {via1 via2}

# replica_junction: R2 down beside the clamp to the MAR source. It passes
# under the left edge's pin lines on metal2.
lassign [dict get $heads R2] x_first x_last y
set junction_x  [expr {$x_first + $res_pitch}]
set junction_y2 [expr {[dict get $side_y vsinkb] - 0.8}]
set mar_source  [dict get $mar_cell right]
set junction_y  [expr {([dict get $mar_cell y1] + [dict get $mar_cell y2]) / 2.0}]
hwire m1 $x_first $junction_x $y 0.29
via via1 $junction_x $y
vwire m2 $junction_x $junction_y2 $y $line_w
via via2 $junction_x $junction_y2
path m3 $trunk_w [list $junction_x $junction_y2 $junction_x $junction_y $mar_source $junction_y]
stack $mar_source $junction_y {via1 via2}

# lowered: R5's far head to the MSW drain on metal2, under low_range
lassign [dict get $heads R5] x_first r5_x y
set msw_drain [dict get $msw_cell left]
via via1 $r5_x $y
path m2 $line_w [list $r5_x $y $msw_drain $y $msw_drain $msw_y]
via via1 $msw_drain $msw_y

# ------------------------------------------------------------------------------
# Top cell and labels
# ------------------------------------------------------------------------------

flatten gurna_bias
load gurna_bias

set top_pin [expr {$cell_h - 0.1}]
pin vdd       m3 [dict get $top_x vdd]       $top_pin 1
pin vss       m3 [dict get $top_x vss]       $top_pin 2
pin ibias     m3 [dict get $top_x ibias]     $top_pin 3
pin inb       m3 0.1 [dict get $side_y inb]    4
pin vgate     m3 0.1 [dict get $side_y vgate]  5
pin vsinkb    m3 0.1 [dict get $side_y vsinkb] 6
pin vcm       m3 $vcm_x 0.1 7
pin itail     m3 [dict get $trunk_x itail] 0.1 8
pin low_range m3 [dict get $top_x low_range] $top_pin 9

pin vbp              m2 [expr {[dict get $trunk_x vbp] + 1.0}] $n_line(vbp)
pin replica_source   m3 $r1_x [expr {$wy2 + 1.0}]
pin replica_junction m3 $junction_x [expr {$junction_y + 2.0}]
pin clamp            m3 $clamp_x [expr {$mcl_clamp + 1.0}]
pin lowered          m2 $msw_drain [expr {$msw_y + 1.0}]

select top cell
puts "gurna_bias: [magic::i2u [box width]] x [magic::i2u [box height]] um"

save gurna_bias
gds write gurna_bias
quit -noprompt
