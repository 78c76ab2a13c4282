# ==============================================================================
# gurna_cmfb.tcl   layout of the common-mode feedback amplifier
# ==============================================================================

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# Widths are whole devices, as in the schematic. A unit of the pair or of the
# tail is two fingers around one drain, and the mirror lists single fingers.

set pair_w          44.0
set pair_l          2.25
set pair_units      {A B B A}
set tail_w          80.0
set diode_w         20.0
set tail_l          1.0
set tail_units      {T T D T T}
set mirror_w        16.0
set mirror_l        4.0
set mirror_fingers  {A B B A}
set average_w       1.41
set average_l       26.68
set reference_w     0.35
set reference_l     1990.0
set reference_runs  51
set miller_area     1156.0
set hold_area       1600.0

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# R3 lies under C2 on the left. The transistor column holds the pair at the
# bottom, the mirror above it and the tail on top, with R1/R2 standing beside
# the mirror and the tail, all under C1. The channel between R3 and the column
# carries the vertical metal1 runs, and the MIMs' top plates drop to metal2
# in the gap between the two bottom plates.

set channel       2.5
set row_gap       1.0
set column_gap    1.0
set edge_margin   0.45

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

proc hwire {layer x1 x2 y {width 0.5}} {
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
array set via_size {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
array set via_pads {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}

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

# via stack, metal3 landing sized for its minimum area
proc stack {x y kinds} {
    foreach kind $kinds {via $kind $x $y}
    if {"via2" in $kinds && "via3" in $kinds} {
        set x [on_cut_grid $x]
        set y [on_cut_grid $y]
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

# generator device in a cell of its own, returns half width and height
# Diffusion strip j and gate i of a finger row named ROW, centred on ROW_x
# with ROW_count gates at ROW_pitch.
proc finger_strip {row j} {
    upvar #0 ${row}_x x ${row}_pitch pitch ${row}_count count
    return [expr {$x + ($j - $count / 2.0) * $pitch}]
}

proc finger_gate {row i} {
    upvar #0 ${row}_x x ${row}_pitch pitch ${row}_count count
    return [expr {$x + ($i - ($count - 1) / 2.0) * $pitch}]
}

proc device {name generator parameters} {
    load $name -silent
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
    select top cell
    set size [list [expr {[magic::i2u [box width]] / 2.0}] [expr {[magic::i2u [box height]] / 2.0}]]
    select clear
    return $size
}

proc place {name x y {orientation 0}} {
    getcell $name $orientation child 0 0 parent [on_cut_grid $x]um [on_cut_grid $y]um
}

proc pin {name layer x y {index 0}} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    if {$index > 0} {port make $index}
}

drc off
snap internal

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Every well and substrate tie is the generator's guard ring, taken through
# its metal1 sides. As the generators draw them, ring centre lines lie
# 0.265 um inside each bounding box, the finger pitch is L plus 0.29 um, and
# the gate pad rows start 0.205 um (pfet) or 0.16 um (nfet) past the diffusion.

set ring_inset 0.265
set finger_gap 0.29

set pair_count  [expr {2 * [llength $pair_units] + 2}]
set pair_finger [expr {$pair_w / (2.0 * [llength [lsearch -all $pair_units A]])}]
set pair_size [device gurna_cmfb_pair sky130_fd_pr__pfet_01v8_lvt [dict create \
    w $pair_finger l $pair_l nf $pair_count viagl 100 viagr 100]]

set tail_finger [expr {$diode_w / (2.0 * [llength [lsearch -all $tail_units D]])}]
set tail_count  [expr {2 * [llength $tail_units] + 2}]
if {abs(2 * [llength [lsearch -all $tail_units T]] * $tail_finger - $tail_w) > 0.001} {
    error "tail units do not give M5 its width"
}
set tail_size [device gurna_cmfb_tail sky130_fd_pr__pfet_01v8 [dict create \
    w $tail_finger l $tail_l nf $tail_count viagl 100 viagr 100]]

set mirror_finger [expr {$mirror_w * 2.0 / [llength $mirror_fingers]}]
set mirror_size [device gurna_cmfb_mirror sky130_fd_pr__nfet_01v8 [dict create \
    w $mirror_finger l $mirror_l nf [llength $mirror_fingers] viagl 100 viagr 100]]

set average_size [device gurna_cmfb_average sky130_fd_pr__res_high_po_1p41 [dict create \
    w $average_w l [expr {$average_l / 2.0}] nx 4 viagl 100 viagr 100]]

# R3 is snaked by the generator with its own run length, which keeps the
# extracted length within 0.2 % of the schematic's. Its ring carries metal1
# only on the lower 60 % of its right side, which the upside-down placement
# turns to the top, and both ends leave across the bare ring.
set reference_run [format %.2f [expr {$reference_l / $reference_runs}]]
set reference_size [device gurna_cmfb_reference sky130_fd_pr__res_high_po_0p35 [dict create \
    w $reference_w l $reference_run nx $reference_runs snake 1 viagr +60]]

# Both MIMs are as tall as R3 and keep the schematic's areas (34 x 34 and
# 40 x 40 um), so their widths follow from the height.
set plate_l  [format %.2f [expr {2.0 * [lindex $reference_size 1] - 0.4}]]
set miller_w [format %.2f [expr {$miller_area / $plate_l}]]
set hold_w   [format %.2f [expr {$hold_area / $plate_l}]]
foreach {width area} [list $miller_w $miller_area $hold_w $hold_area] {
    if {abs($width * $plate_l - $area) > 0.001 * $area} {
        error "MIM of $width x $plate_l um misses its area of $area um2"
    }
}
set miller_size [device gurna_cmfb_miller sky130_fd_pr__cap_mim_m3_1 [dict create \
    w $miller_w l $plate_l]]
set hold_size [device gurna_cmfb_hold sky130_fd_pr__cap_mim_m3_1 [dict create \
    w $hold_w l $plate_l]]

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

load gurna_cmfb_draft -silent

lassign $reference_size reference_hx reference_hy
lassign $hold_size      hold_hx hold_hy
lassign $miller_size    miller_hx miller_hy
lassign $pair_size      pair_hx pair_hy
lassign $tail_size      tail_hx tail_hy
lassign $mirror_size    mirror_hx mirror_hy
lassign $average_size   average_hx average_hy

set reference_x [on_cut_grid $reference_hx]
set reference_y [on_cut_grid $reference_hy]
set left_edge   0.0
set column_x    [expr {$reference_x + $reference_hx + $channel}]

# R3 ends, with reference at the lower right and vcm at the upper left
set reference_pitch [expr {$reference_w + 0.48}]
set first_run [expr {$reference_x - ($reference_runs - 1) / 2.0 * $reference_pitch}]
set last_run  [expr {$reference_x + ($reference_runs - 1) / 2.0 * $reference_pitch}]
set end_low   [expr {$reference_run / 2.0 - 2.08}]
set end_high  [expr {$reference_run / 2.0 - 0.08}]
set reference_exit [on_cut_grid [expr {$reference_y - ($end_low + $end_high) / 2.0}]]
set vcm_y          [on_cut_grid [expr {$reference_y + ($end_low + $end_high) / 2.0}]]

# The pair's B bar sits level with the reference end of R3.
set pair_x  [on_cut_grid [expr {$column_x + $pair_hx}]]
set pair_y  [on_cut_grid [expr {$reference_exit + $pair_finger / 2.0 + 0.4}]]
set sense_y [on_cut_grid [expr {$pair_y + $pair_finger / 2.0 + 0.4}]]
set mirror_x [on_cut_grid [expr {$column_x + $mirror_hx}]]
set mirror_y [on_cut_grid [expr {$pair_y + $pair_hy + $row_gap + $mirror_hy}]]
set tail_x   [on_cut_grid [expr {$column_x + $tail_hx}]]
set tail_y   [on_cut_grid [expr {$mirror_y + $mirror_hy + $row_gap + $tail_hy}]]
set average_x [on_cut_grid [expr {$mirror_x + $mirror_hx + $column_gap + $average_hx}]]
set average_y [on_cut_grid [expr {$pair_y + $pair_hy + $row_gap + $average_hy}]]

# MIMs and the drop column between them
# The generator puts each bottom-plate contact on the right, which leaves the
# capm 0.73 um left of its box centre. A metal3 landing must keep 1.2 um from
# a bottom plate (capm grown by 0.14 um), and 50 nm more is kept for rounding.
set mim_offset 0.73
set plate_keepout [expr {0.14 + 1.2 + 0.05}]

set hold_x [on_cut_grid $hold_hx]
set hold_y $reference_y
set hold_capm_right [expr {$hold_x + $mim_offset + $hold_w / 2.0}]
set drop_x [on_cut_grid [expr {$hold_capm_right + $plate_keepout + 0.3}]]

set miller_capm_left [expr {$drop_x + 0.3 + $plate_keepout}]
set right_edge [expr {max($miller_capm_left - 0.2 + 2.0 * $miller_hx,
                          $average_x + $average_hx + $edge_margin)}]
set miller_x [on_cut_grid [expr {$right_edge - $miller_hx}]]
set miller_y $reference_y

place gurna_cmfb_reference $reference_x $reference_y v
place gurna_cmfb_mirror    $mirror_x    $mirror_y
place gurna_cmfb_pair      $pair_x      $pair_y
place gurna_cmfb_tail      $tail_x      $tail_y
place gurna_cmfb_average   $average_x   $average_y
place gurna_cmfb_hold      $hold_x      $hold_y   h
place gurna_cmfb_miller    $miller_x    $miller_y

# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------
# Vertical metal1 runs from left to right: ndiode, vload, common.

set ndiode_track [expr {$reference_x + $reference_hx + 0.55}]
set vload_track  [expr {$ndiode_track + 0.65}]
set common_track [expr {$vload_track + 0.65}]

# ------------------------------------------------------------------------------
# Mirror M3/M4
# ------------------------------------------------------------------------------
# Fingers A B B A share the sources. The outer drains are ndiode, the middle
# one is vload, and all gates join ndiode along the top pad row. The vss and
# vload runs cross R1/R2 to the right edge, and ndiode stays on the left.

set mirror_pitch [expr {$mirror_l + $finger_gap}]
set mirror_count [llength $mirror_fingers]
set half_w [expr {$mirror_finger / 2.0}]
set gate_bottom [expr {$mirror_y + $half_w + 0.16}]
set gate_top    [expr {$mirror_y + $half_w + 0.39}]
set left_strip  [finger_strip mirror 0]
set right_strip [finger_strip mirror $mirror_count]
rect m1 [expr {$left_strip - 0.115}] $gate_bottom [expr {$right_strip + 0.115}] $gate_top
rect m1 [expr {$left_strip - 0.115}] [expr {$mirror_y + $half_w - 0.1}] [expr {$left_strip + 0.115}] $gate_top
rect m1 [expr {$right_strip - 0.115}] [expr {$mirror_y + $half_w - 0.1}] [expr {$right_strip + 0.115}] $gate_top

set mirror_vss    [expr {$mirror_y + 0.3 * $mirror_finger}]
set mirror_vload  $mirror_y
set mirror_ndiode [expr {$mirror_y - 0.3 * $mirror_finger}]
set ring_left     [expr {$mirror_x - $mirror_hx + $ring_inset}]
set ring_right    [expr {$mirror_x + $mirror_hx - $ring_inset}]

for {set j 0} {$j <= $mirror_count} {incr j} {
    if {$j % 2 == 1} {
        via via1 [finger_strip mirror $j] $mirror_vss
    } elseif {$j == 0 || $j == $mirror_count} {
        via via1 [finger_strip mirror $j] $mirror_ndiode
    } else {
        set finger [lindex $mirror_fingers $j]
        via via1 [finger_strip mirror $j] [expr {$finger eq [lindex $mirror_fingers 0] ? $mirror_ndiode : $mirror_vload}]
    }
}
via via1 $ring_left  $mirror_vss
via via1 $ring_right $mirror_vss

hwire m2 $ndiode_track $right_strip $mirror_ndiode
hwire m2 $vload_track  $right_edge  $mirror_vload

# ------------------------------------------------------------------------------
# Input pair M1/M2
# ------------------------------------------------------------------------------
# Units A B B A with a dummy finger at each end. Sources, dummies and the
# n-well ring are common. A gates (vsense) join on metal2 along the top pad
# row, B gates (reference) on a metal1 bar along the bottom row.

set pair_pitch [expr {$pair_l + $finger_gap}]
set half_w [expr {$pair_finger / 2.0}]
set pad_half [expr {$pair_l / 2.0 - 0.02}]

set pair_ndiode [expr {$pair_y + 0.32 * $pair_finger}]
set pair_vload  $pair_y
set pair_common [expr {$pair_y - 0.32 * $pair_finger}]
set bar_y       [expr {$pair_y - $half_w - 0.4}]
set ring_left   [expr {$pair_x - $pair_hx + $ring_inset}]
set ring_right  [expr {$pair_x + $pair_hx - $ring_inset}]

for {set j 0} {$j <= $pair_count} {incr j} {
    if {$j % 2 == 1 || $j == 0 || $j == $pair_count} {
        via via1 [finger_strip pair $j] $pair_common
    } else {
        set unit [lindex $pair_units [expr {$j / 2 - 1}]]
        via via1 [finger_strip pair $j] [expr {$unit eq "A" ? $pair_ndiode : $pair_vload}]
    }
}
via via1 $ring_left  $pair_common
via via1 $ring_right $pair_common

foreach {strip gate side} [list 0 0 -1 $pair_count [expr {$pair_count - 1}] 1] {
    set x [finger_strip pair $strip]
    rect m1 [expr {$x + 0.115 * $side}] [expr {$pair_y + $half_w - 0.1}] [finger_gate pair $gate] [expr {$pair_y + $half_w + 0.435}]
}

set first_b -1
set last_b  -1
for {set i 1} {$i < $pair_count - 1} {incr i} {
    set unit [lindex $pair_units [expr {($i - 1) / 2}]]
    set x [finger_gate pair $i]
    if {$unit eq "A"} {
        rect m1 [expr {$x - $pad_half}] [expr {$pair_y + $half_w + 0.205}] [expr {$x + $pad_half}] [expr {$pair_y + $half_w + 0.6}]
        via via1 $x $sense_y
    } else {
        if {$first_b < 0} {set first_b $i}
        set last_b $i
    }
}
rect m1 [expr {[finger_gate pair $first_b] - $pad_half}] [expr {$pair_y - $half_w - 0.6}] \
        [expr {[finger_gate pair $last_b] + $pad_half}] [expr {$pair_y - $half_w - 0.205}]
via via1 [expr {([finger_gate pair $first_b] + [finger_gate pair $last_b]) / 2.0}] $bar_y

hwire m2 $ndiode_track $ring_right $pair_ndiode
hwire m2 $vload_track  $ring_right $pair_vload
hwire m2 $common_track $ring_right $pair_common
hwire m2 $drop_x [finger_gate pair $last_b] $bar_y

vwire m1 $ndiode_track $mirror_ndiode $pair_ndiode
vwire m1 $vload_track  $mirror_vload  $pair_vload
via via1 $ndiode_track $mirror_ndiode
via via1 $ndiode_track $pair_ndiode
via via1 $vload_track  $mirror_vload
via via1 $vload_track  $pair_vload

# ------------------------------------------------------------------------------
# Tail M5 and diode M6
# ------------------------------------------------------------------------------
# One row of equal fingers, M6 in the middle, a dummy at each end. Every
# active gate joins itail along the top pad row through the M6 drain. The vdd
# run passes above R1/R2 to the right edge, and itail leaves to the left edge.

set tail_pitch [expr {$tail_l + $finger_gap}]
set half_w [expr {$tail_finger / 2.0}]
set pad_half [expr {$tail_l / 2.0 - 0.02}]

set tail_vdd    [expr {$tail_y + 0.25 * $tail_finger}]
set tail_itail  $tail_y
set tail_common [expr {$tail_y - 0.25 * $tail_finger}]
set ring_left   [expr {$tail_x - $tail_hx + $ring_inset}]
set ring_right  [expr {$tail_x + $tail_hx - $ring_inset}]
set pad_low     [expr {$tail_y + $half_w + 0.205}]
set pad_high    [expr {$tail_y + $half_w + 0.435}]

rect m1 [expr {[finger_gate tail 1] - $pad_half}] $pad_low [expr {[finger_gate tail [expr {$tail_count - 2}]] + $pad_half}] $pad_high
foreach {strip gate side} [list 0 0 -1 $tail_count [expr {$tail_count - 1}] 1] {
    set x [finger_strip tail $strip]
    rect m1 [expr {$x + 0.115 * $side}] [expr {$tail_y + $half_w - 0.1}] [finger_gate tail $gate] $pad_high
}

set last_common 0
for {set j 0} {$j <= $tail_count} {incr j} {
    set x [finger_strip tail $j]
    if {$j % 2 == 1 || $j == 0 || $j == $tail_count} {
        via via1 $x $tail_vdd
    } elseif {[lindex $tail_units [expr {$j / 2 - 1}]] eq "D"} {
        rect m1 [expr {$x - 0.115}] [expr {$tail_y + $half_w - 0.1}] [expr {$x + 0.115}] $pad_high
        via via1 $x $tail_itail
        set diode_strip $x
    } else {
        via via1 $x $tail_common
        set last_common $x
    }
}
via via1 $ring_left  $tail_vdd
via via1 $ring_right $tail_vdd

hwire m2 $common_track $last_common $tail_common
hwire m2 $ring_left    $right_edge  $tail_vdd
hwire m2 $left_edge    $diode_strip $tail_itail

vwire m1 $common_track $pair_common $tail_common
via via1 $common_track $pair_common
via via1 $common_track $tail_common

# ------------------------------------------------------------------------------
# Averaging resistors R1/R2
# ------------------------------------------------------------------------------
# Segments A B B A from left to right, two in series for each resistor. The
# bottom ends carry vsense (outer A and inner B together), outn and outp. At
# the top, A joins A over metal2 and B joins B on metal1.

set average_pitch [expr {$average_w + 0.48}]
set pad_half [expr {$average_w / 2.0 - 0.05}]
proc segment {k} {
    global average_x average_pitch
    return [expr {$average_x + ($k - 1.5) * $average_pitch}]
}
set pad_top    [expr {$average_l / 4.0 + 2.05}]
set pad_bottom [expr {$average_l / 4.0 - 0.055}]
set pad_middle [expr {($pad_top + $pad_bottom) / 2.0}]
set top_mid    [expr {$average_y + $pad_middle}]

rect m1 [expr {[segment 1] - $pad_half}] [expr {$average_y + $pad_bottom}] [expr {[segment 2] + $pad_half}] [expr {$average_y + $pad_top}]
via via1 [segment 0] $top_mid
via via1 [segment 3] $top_mid
hwire m2 [segment 0] [segment 3] $top_mid

set outp_y  [expr {$average_y - $pad_top + 0.4}]
set outn_y  [expr {$average_y - $pad_bottom - 0.4}]
set sense_x [expr {([segment 0] + [segment 1]) / 2.0}]
rect m1 [expr {[segment 0] - $pad_half}] [expr {$average_y - $pad_top}] [expr {[segment 1] + $pad_half}] [expr {$average_y - $pad_bottom}]
via via1 $sense_x [expr {$average_y - $pad_middle}]
vwire m2 $sense_x $sense_y [expr {$average_y - $pad_middle}]
via via1 [segment 2] $outn_y
via via1 [segment 3] $outp_y
hwire m2 [segment 2] $right_edge $outn_y
hwire m2 [segment 3] $right_edge $outp_y

# substrate ties on the vss run
via via1 [expr {$average_x - $average_hx + $ring_inset}] $mirror_vss
via via1 [expr {$average_x + $average_hx - $ring_inset}] $mirror_vss

# ------------------------------------------------------------------------------
# Reference resistor R3
# ------------------------------------------------------------------------------
# Each end gets a metal1 strip over its contact. Reference leaves to the
# right into the drop column, and vcm to the left edge.

foreach {x sign} [list $first_run 1 $last_run -1] {
    set y1 [expr {$reference_y + $sign * $end_low}]
    set y2 [expr {$reference_y + $sign * $end_high}]
    rect m1 [expr {$x - 0.145}] [expr {$y1 - 0.06 * $sign}] [expr {$x + 0.145}] [expr {$y2 + 0.06 * $sign}]
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

hwire m1 $last_run $drop_x $reference_exit
hwire m1 $left_edge $first_run $vcm_y

# substrate tie and vss run
set ring_right [expr {$reference_x + $reference_hx - $ring_inset}]
via via1 $ring_right $mirror_vss
hwire m2 $ring_right $right_edge $mirror_vss

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# Metal3 is the bottom plate, so only metal1 and metal2 run under the MIMs.
# Each top plate leaves on metal4 into the gap between the bottom plates and
# drops there to metal2. The junction plate of C2 drops to metal2 in its
# contact strip on the left edge and runs along the bottom to the right edge.

set hold_plate_right [expr {$hold_capm_right - 0.195}]
hwire m4 [expr {$hold_plate_right - 0.4}] $drop_x $reference_exit 0.6
stack $drop_x $reference_exit {via1 via2 via3}

set miller_plate_left [expr {$miller_capm_left + 0.195}]
hwire m4 $drop_x [expr {$miller_plate_left + 0.4}] $sense_y 0.6
stack $drop_x $sense_y {via2 via3}
hwire m2 $drop_x $sense_x $sense_y

set hold_capm_left [expr {$hold_capm_right - $hold_w}]
set junction_x [expr {$hold_capm_left - 0.8}]
set junction_y [expr {$reference_y - $reference_hy + 0.45}]
via via2 $junction_x $junction_y
hwire m2 $junction_x $right_edge $junction_y

# ------------------------------------------------------------------------------
# Top cell and labels
# ------------------------------------------------------------------------------

flatten gurna_cmfb
load gurna_cmfb

set edge_x   [expr {$right_edge - 0.15}]
set inner_x  [expr {$left_edge + 0.15}]

# The tile routes each pin straight out from its label, so miller is labelled
# on its strip level with the pair, clear of every metal2 pin.
set strip_x  [expr {$miller_capm_left + $miller_w + 1.4}]

pin vdd      m2 $edge_x  $tail_vdd       1
pin vss      m2 $edge_x  $mirror_vss     2
pin outp     m2 $edge_x  $outp_y         3
pin outn     m2 $edge_x  $outn_y         4
pin vcm      m1 $inner_x $vcm_y          5
pin junction m2 $edge_x  $junction_y     6
pin vload    m2 $edge_x  $mirror_vload   7
pin miller   m4 $strip_x $pair_y         8
pin itail    m2 $inner_x $tail_itail     9

pin vsense    m2 [expr {$drop_x + 0.9}] $sense_y
pin reference m1 [expr {($last_run + $drop_x) / 2.0}] $reference_exit
pin common    m1 $common_track [expr {($pair_common + $tail_common) / 2.0}]
pin ndiode    m1 $ndiode_track [expr {($mirror_ndiode + $pair_ndiode) / 2.0}]

select top cell
puts "gurna_cmfb: [magic::i2u [box width]] x [magic::i2u [box height]] um"

save gurna_cmfb
gds write gurna_cmfb
quit -noprompt
