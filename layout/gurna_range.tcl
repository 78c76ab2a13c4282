# ==============================================================================
# gurna_range.tcl   layout of the low-range output shunt
# ==============================================================================

file delete -force gurna_range.mag
load gurna_range -silent
drc off

# The generators always draw at the origin. Each device is drawn there and
# moved to its place before the next one, and the resistor row, drawn last,
# stays at the origin.
proc device {name x y parameters} {
    box 0um 0um 0um 0um
    sky130::sky130_fd_pr__${name}_draw \
        [dict merge [sky130::sky130_fd_pr__${name}_defaults] $parameters]
    box -4um -4um 4um 4um
    select area
    if {$x != 0} {move [expr {$x < 0 ? "w" : "e"}] [expr {abs($x)}]um}
    if {$y != 0} {move [expr {$y < 0 ? "s" : "n"}] [expr {abs($y)}]um}
    select clear
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc pin {name layer x y {index 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The generator draws the body 0.16 um shorter than l, with a 2.16 um contact
# head at each end. The heads and every row above them follow from l.
set segment_length 6.55
set pitch          1.89
set resistor_top   [format %.3f [expr {$segment_length / 2 + 2.08}]]
set head_y         [format %.3f [expr {$segment_length / 2 + 1.0}]]
set ring_x         5.995
set ring_bottom    [format %.3f [expr {-$resistor_top - 0.565}]]
set row_y          [format %.3f [expr {$resistor_top + 4.345}]]
set ring_top       [expr {$row_y + 4.21}]

set tg_n_x         2.30
set tg_p_x         -1.765
set buffer_p_x     -3.445
set buffer_n_x     -5.205
set first_y        [expr {$row_y - 1.655}]
set second_y       [expr {$row_y + 1.655}]
set well_strip     [expr {$buffer_p_x + 0.79}]
set tie_x          -4.35

set a_y            [expr {$row_y + 1.5}]
set b_y            [expr {$row_y - 1.5}]
set a_drop_x       5.10
set low_route      [expr {$row_y - 3.50}]
set high_route     [expr {$row_y + 3.30}]
set edge           [expr {-$ring_x - 0.085}]

foreach index {0 1 2 3 4 5} {
    set segment_x($index) [expr {($index - 2.5) * $pitch}]
}
set r1_x $segment_x(1)
set r4_x $segment_x(2)
set r2_x $segment_x(3)
set r3_x $segment_x(4)

# ------------------------------------------------------------------------------
# Substrate ring
# ------------------------------------------------------------------------------
# The ring's procedure fills its whole inside with p-well, so it goes first
# and the devices' own wells are painted over it.

set ring_y [expr {($ring_top + $ring_bottom) / 2}]
box 0um ${ring_y}um 0um ${ring_y}um
tech unlock *
sky130::guard_ring [expr {2 * $ring_x}] [expr {$ring_top - $ring_bottom}] \
    [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]
tech revert

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# The buffer pfets and the gate's pfet share one n-well through their rings.

device nfet_01v8     $tg_n_x     $row_y    {w 5 l 0.15 nf 8 guard 0}
device pfet_01v8_lvt $tg_p_x     $row_y    {w 5 l 0.35 nf 1 guard 1 topc 0}
device pfet_01v8     $buffer_p_x $first_y  {w 2 l 0.15 nf 1 guard 1 topc 0}
device pfet_01v8     $buffer_p_x $second_y {w 2 l 0.15 nf 1 guard 1 topc 0}
device nfet_01v8     $buffer_n_x [expr {$first_y + 0.025}]  {w 1 l 0.15 nf 1 guard 0 topc 0}
device nfet_01v8     $buffer_n_x [expr {$second_y + 0.025}] {w 1 l 0.15 nf 1 guard 0 topc 0}

# dummy, R1, R4, R2, R3, dummy: the halves interleaved ABBA
device res_high_po_1p41 0 0 [list l $segment_length nx 6 guard 0]

# ------------------------------------------------------------------------------
# Shunt halves
# ------------------------------------------------------------------------------

# dummies shorted to the ring
foreach index {0 5} {
    set x [expr {$index == 0 ? $edge : -$edge}]
    rect li $x [expr {$head_y - 0.2}] $segment_x($index) [expr {$head_y + 0.2}]
    rect li $x [expr {-$head_y - 0.2}] $segment_x($index) [expr {-$head_y + 0.2}]
}

# series links at the lower heads, half_n on metal 1 and half_p over it
rect m1 $r4_x [expr {-$head_y - 0.2}] $r2_x [expr {-$head_y + 0.2}]
via $r1_x -$head_y
via $r3_x -$head_y
rect m2 $r1_x [expr {-$head_y - 0.15}] $r3_x [expr {-$head_y + 0.15}]

# outputs from the upper heads to the left side
set outp_y [expr {$head_y + 0.5}]
set outn_y [expr {$head_y - 0.6}]
via $r1_x $outp_y
via $r4_x $outn_y
rect m2 $edge [expr {$outp_y - 0.15}] $r1_x [expr {$outp_y + 0.15}]
rect m2 $edge [expr {$outn_y - 0.15}] $r4_x [expr {$outn_y + 0.15}]

# ------------------------------------------------------------------------------
# Transmission gate
# ------------------------------------------------------------------------------

# nfet gate straps, joined at the right
set gate_right [expr {$tg_n_x + 2.50}]
rect m1 [expr {$tg_n_x - 1.345}] [expr {$row_y + 2.66}] $gate_right [expr {$row_y + 2.89}]
rect m1 [expr {$tg_n_x - 1.825}] [expr {$row_y - 2.89}] $gate_right [expr {$row_y - 2.66}]
rect m1 [expr {$tg_n_x + 2.25}] [expr {$row_y - 2.89}] $gate_right [expr {$high_route + 0.13}]

# a on the upper strap, b on the lower one
for {set finger 0} {$finger <= 8} {incr finger} {
    via [expr {$tg_n_x - 1.92 + 0.48 * $finger}] [expr {$finger % 2 ? $b_y : $a_y}]
}
via [expr {$tg_p_x + 0.32}] $a_y
via [expr {$tg_p_x - 0.32}] $b_y
rect m2 [expr {$tg_p_x + 0.19}] [expr {$a_y - 0.15}] [expr {$a_drop_x + 0.13}] [expr {$a_y + 0.15}]
rect m2 [expr {$tg_p_x - 0.45}] [expr {$b_y - 0.15}] [expr {$tg_n_x + 1.57}] [expr {$b_y + 0.15}]

# down to the upper heads of R3 and R2, a round the end of the b strap
set a_head [expr {$head_y + 0.4}]
set b_head $head_y
rect m2 [expr {$a_drop_x - 0.13}] [expr {$a_head - 0.15}] [expr {$a_drop_x + 0.13}] $a_y
rect m2 $r3_x [expr {$a_head - 0.15}] [expr {$a_drop_x + 0.13}] [expr {$a_head + 0.15}]
via $r3_x $a_head
rect m2 [expr {$r2_x - 0.13}] $b_head [expr {$r2_x + 0.13}] $b_y
via $r2_x $b_head

# ------------------------------------------------------------------------------
# Range buffer
# ------------------------------------------------------------------------------
# Without a top gate contact the generators centre the device 0.18 um (pfet)
# and 0.155 um (nfet) below its diffusion, hence the offsets here.

foreach y [list $first_y $second_y] {
    set mid [expr {$y + 0.18}]
    rect li $edge [expr {$mid - 0.085}] [expr {$buffer_n_x - 0.135}] [expr {$mid + 0.085}]
    rect li [expr {$buffer_p_x + 0.135}] [expr {$mid - 0.085}] [expr {$well_strip + 0.085}] [expr {$mid + 0.085}]
    rect m1 [expr {$buffer_n_x + 0.105}] [expr {$mid - 0.13}] [expr {$buffer_p_x - 0.105}] [expr {$mid + 0.13}]
}

# inputs on the lower gate contacts
set left  [expr {$buffer_n_x - 0.145}]
set right [expr {$buffer_p_x + 0.145}]
foreach y [list $first_y $second_y] {
    rect m1 $left [expr {$y - 1.255}] $right [expr {$y - 1.025}]
    rect m1 $left [expr {$y - 1.255}] [expr {$buffer_n_x + 0.145}] [expr {$y - 0.48}]
}
rect m1 [expr {$tie_x - 0.13}] [expr {$first_y + 0.18}] [expr {$tie_x + 0.13}] [expr {$second_y - 1.025}]

# select_n under the buffer to the pfet gate
set gate_y [expr {$row_y - 2.64}]
via $tie_x [expr {$first_y + 0.18}]
via $tg_p_x $gate_y
rect m2 [expr {$tie_x - 0.13}] [expr {$low_route - 0.15}] [expr {$tie_x + 0.13}] [expr {$first_y + 0.18}]
rect m2 [expr {$tie_x - 0.13}] [expr {$low_route - 0.15}] [expr {$tg_p_x + 0.13}] [expr {$low_route + 0.15}]
rect m2 [expr {$tg_p_x - 0.13}] [expr {$low_route - 0.15}] [expr {$tg_p_x + 0.13}] $gate_y

# select over the top to the nfet gate
via $tie_x [expr {$second_y + 0.18}]
via [expr {$tg_n_x + 2.375}] $high_route
rect m2 [expr {$tie_x - 0.13}] [expr {$second_y + 0.18}] [expr {$tie_x + 0.13}] [expr {$high_route + 0.15}]
rect m2 [expr {$tie_x - 0.13}] [expr {$high_route - 0.15}] [expr {$tg_n_x + 2.505}] [expr {$high_route + 0.15}]

# ------------------------------------------------------------------------------
# Ports and labels
# ------------------------------------------------------------------------------

pin vdd       m1 [expr {$buffer_p_x + 0.22}] [expr {$first_y + 0.18}] 1
pin vss       m1 $segment_x(0) [expr {$head_y + 0.6}] 2
pin outp      m2 [expr {$edge + 0.2}] $outp_y 3
pin outn      m2 [expr {$edge + 0.2}] $outn_y 4
pin low_range m1 $buffer_n_x [expr {$first_y - 1.14}] 5
pin select_n  m1 $tie_x $row_y
pin select    m2 [expr {$tie_x + 1.0}] $high_route
pin a         m2 $a_drop_x $row_y
pin b         m2 $r2_x [expr {$b_y - 1.0}]

save gurna_range
gds write gurna_range.gds
quit -noprompt
