# ==============================================================================
# gurna_lna_open.tcl   layout of the channel tile
# ==============================================================================

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Each cell is placed by the point where its own origin lands and by Magic's
# orientation (0, 90, 180 or 270, clockwise). The core is drawn in tile
# coordinates. The CMFB is turned so that its pin edge faces the bottom
# channel, and the bias cell's left pins meet the core's right pins.

set tile        150.0

set placement {
    core   gurna_core      0.0     0.0     0
    cmfb   gurna_cmfb     95.2    79.12   90
    range  gurna_range   143.205  10.13    0
    bias   gurna_bias     96.2    86.5     0
}

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------
# Where a pin's own label is not a good place to leave the cell, the route
# starts at another point of the same net's metal: an offset from the label in
# the cell's own frame, and the metal found there.

set taps {
    range  vss          0.005   -9.145   m1
    range  vdd          0.005   -0.005   m1
    range  low_range   -0.005    0.005   m1
}

# ------------------------------------------------------------------------------
# Rails and pad
# ------------------------------------------------------------------------------
# Each rail is a metal5 line along the top and a metal4 line along the right,
# both edge to edge: net, metal5 y from and to, metal4 x from and to. ibias
# lies between vss and low_range, so that the coupling between neighbouring
# rails does not bring the supply's ripple into the reference current.

set rails {
    vdd         147.0  150.0   147.0  150.0
    vss         142.4  145.4   143.2  146.2
    ibias       139.2  140.8   141.4  142.4
    low_range   136.0  137.6   139.6  140.6
    blank       132.8  134.4   137.8  138.8
}

# The core's supply plates lie under the metal5 lines of their nets and are
# joined to them by a row of via4 at these x.
set plate_vias {
    vdd   148.0   {5 15 25 35 45 55 65 75 85}
    vss   143.9   {5 15 25 35 45 55 65 75 85}
}

set pad_side    30.0

# ------------------------------------------------------------------------------
# Routes
# ------------------------------------------------------------------------------
# A route starts at a pin and makes straight moves, each to a new x or y, on
# metal3 for x and metal4 for y unless a layer is named. A move to another pin
# takes that pin's x or y, and a route that ends on a pin drops to its layer.
# "x rail" ends on the net's metal4 rail, and "join" stacks vias at the point
# reached, onto a route of the same net.
#
# The bottom channel (y 0 to 4) holds five metal3 tracks: vload_core and then
# vss at y 3.4, outp at 2.7, outn at 2.0, a second vload_core line at 1.3, and
# junction and then vdd at 0.6. The second vload_core line gives outn the same
# coupling to the load gates as outp has, so that the common-mode loop's node
# and the supply ripple on it do not reach the outputs differentially. The
# CMFB's pins sit under its MIM strips, so they come down on metal2 to their
# tracks. The range shunt's outputs also come down on metal2, through the gap
# beside the CMFB, because metal3 must keep 1.34 um from a MIM there. The
# outputs leave at the bottom edge beside the range shunt, and the routes from
# the CMFB to the bias cell cross the channel at y 79 to 86.5.

set routes {
    {outp        {core outp}        {y 2.7} {x 136.2} {y 0.3}}
    {outp        {cmfb outp}        {m2 y 2.7} {join m3}}
    {outp        {range outp}       {m2 x 136.2} {m2 y 2.7} {join m3}}
    {outn        {core outn}        {y 2.0} {x 136.85} {y 0.3}}
    {outn        {cmfb outn}        {m2 y 2.0} {join m3}}
    {outn        {range outn}       {m2 x 136.85} {m2 y 2.0} {join m3}}
    {vload_core  {core vload}       {y 3.4} {x cmfb.miller} {y cmfb.miller}}
    {vload_core  {core vload}       {y 1.3} {x 99.0}}
    {vload_ota   {cmfb vload}       {m2 y 3.5}}
    {junction    {core junction}    {y 0.6} {x cmfb.junction} {m2 y cmfb.junction}}
    {vss         {cmfb vss}         {m2 y 3.4} {x rail}}
    {vdd         {cmfb vdd}         {m2 y 0.6} {x rail}}
    {itail       {cmfb itail}       {m2 y 80.2} {x bias.itail} {y bias.itail}}
    {vcm         {cmfb vcm}         {m1 y 81.2} {x bias.vcm} {y bias.vcm}}
    {inb         {core inb}         {x bias.inb}}
    {vgate       {core vgate}       {x bias.vgate}}
    {vsinkb      {core vsinkb}      {x bias.vsinkb}}
    {in          {core in}          {m5 y 75.0}}
    {blank       {core blank}       {join m5}}
    {vdd         {range vdd}        {x rail}}
    {vss         {range vss}        {x rail}}
    {low_range   {range low_range}  {x rail}}
    {vdd         {bias vdd}         {join m5}}
    {vss         {bias vss}         {y 143.9} {join m5}}
    {ibias       {bias ibias}       {y 140.0} {join m5}}
    {low_range   {bias low_range}   {y 136.8} {join m5}}
}

# ports, in the order of the subcircuit
set ports {vdd vss in outp outn low_range blank ibias vload_ota vload_core}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

set layers  {m1 m2 m3 m4 m5}
set widths  {m1 0.3 m2 0.4 m3 0.3 m4 0.3 m5 1.6}
set magic_layers {metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 m5}
set contact_layers {viali m1 via1 m2 via2 m3 via3 m4 via4 m5}
set via_sizes {via1 0.26 via2 0.28 via3 0.32 via4 1.18}

# The outputs end this far inside the bottom edge, so that a mirrored
# neighbour's outputs keep their spacing instead of joining these.
set edge_inset  0.3

proc on_grid {value} {
    return [format %.2f [expr {round($value * 100.0) / 100.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [format %.3f [expr {min($x1, $x2)}]]um [format %.3f [expr {min($y1, $y2)}]]um \
        [format %.3f [expr {max($x1, $x2)}]]um [format %.3f [expr {max($y1, $y2)}]]um
    paint $layer
}

proc centred {x y side} {
    set half [expr {$side / 2.0}]
    box [format %.3f [expr {$x - $half}]]um [format %.3f [expr {$y - $half}]]um \
        [format %.3f [expr {$x + $half}]]um [format %.3f [expr {$y + $half}]]um
}

# a wire from one point to the other, with square ends
proc segment {layer x1 y1 x2 y2} {
    global widths
    set half [expr {[dict get $widths $layer] / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Vias from one metal to another at a point on the 10 nm grid. Metal3 and
# metal4 get a pad of their minimum area where a stack only passes through.
proc stack {x y from to} {
    global layers via_sizes
    set a [lsearch $layers $from]
    set b [lsearch $layers $to]
    set x [on_grid $x]
    set y [on_grid $y]
    for {set k [expr {min($a, $b)}]} {$k < max($a, $b)} {incr k} {
        set via via[expr {$k + 1}]
        centred $x $y [dict get $via_sizes $via]
        sky130::${via}_draw
        set inner [lindex $layers [expr {$k + 1}]]
        if {$k + 1 < max($a, $b) && $inner in {m3 m4}} {
            centred $x $y 0.5
            paint $inner
        }
    }
}

proc name {name layer x y} {
    centred $x $y 0.2
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

file delete -force gurna_lna_open.mag
load gurna_lna_open -silent
drc off

# Label layers come from each cell's own .mag. A label on a contact is taken
# on the contact's upper metal.
proc label_layers {cell} {
    global magic_layers contact_layers
    set known [dict merge $magic_layers $contact_layers]
    set found {}
    set handle [open $cell.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^[rf]label (\S+) .* (\S+)$} $line -> layer name]
                && [dict exists $known $layer]} {
            dict set found $name [dict get $known $layer]
        }
    }
    close $handle
    return $found
}

set placed {}
foreach {instance cell x y orientation} $placement {
    if {![file exists $cell.mag]} {
        error "gurna_lna_open: $cell.mag is missing"
    }
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orientation child 0 0
    identify $instance
    select clear
    dict set placed $instance [dict create orientation $orientation pins [label_layers $cell]]
}

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

# an offset in a cell's frame, turned as the cell is placed
proc turn {dx dy orientation} {
    switch -- $orientation {
        0   {return [list $dx $dy]}
        90  {return [list $dy [expr {-$dx}]]}
        180 {return [list [expr {-$dx}] [expr {-$dy}]]}
        270 {return [list [expr {-$dy}] $dx]}
    }
    error "orientation $orientation is not handled"
}

# x, y and metal of a pin's tap in the tile
proc pin {instance name} {
    global placed taps
    if {![dict exists $placed $instance pins $name]} {
        error "no pin $instance/$name"
    }
    set layer [dict get $placed $instance pins $name]
    box 0 0 0 0
    findlabel $instance/$name
    lassign [box values] x1 y1 x2 y2
    set x [expr {([magic::i2u $x1] + [magic::i2u $x2]) / 2.0}]
    set y [expr {([magic::i2u $y1] + [magic::i2u $y2]) / 2.0}]
    foreach {i p dx dy metal} $taps {
        if {$i eq $instance && $p eq $name} {
            lassign [turn $dx $dy [dict get $placed $instance orientation]] dx dy
            set x [expr {$x + $dx}]
            set y [expr {$y + $dy}]
            set layer $metal
        }
    }
    return [list [format %.3f $x] [format %.3f $y] $layer]
}

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

foreach {net y1 y2 x1 x2} $rails {
    set band_y($net)  [expr {($y1 + $y2) / 2.0}]
    set strip_x($net) [expr {($x1 + $x2) / 2.0}]
    rect m5 0 $y1 $tile $y2
    rect m4 $x1 0 $x2 $tile
    set side [expr {max(1.18, min($y2 - $y1, $x2 - $x1) - 0.4)}]
    centred $strip_x($net) $band_y($net) $side
    sky130::via4_draw
}

foreach {net y xs} $plate_vias {
    foreach x $xs {
        stack $x $y m4 m5
    }
}

# ------------------------------------------------------------------------------
# Pad
# ------------------------------------------------------------------------------

set centre [expr {$tile / 2.0}]
centred $centre $centre $pad_side
paint m5

# ------------------------------------------------------------------------------
# Routes
# ------------------------------------------------------------------------------

# one coordinate of a move: a number, or the x or y of a pin
proc coordinate {word axis} {
    if {[regexp {^([a-z]\w*)\.(\w+)$} $word -> instance name]} {
        lassign [pin $instance $name] x y
        return [expr {$axis eq "x" ? $x : $y}]
    }
    return $word
}

set label_points {}
set edge {}
foreach route $routes {
    set moves [lassign $route net start]
    lassign [pin {*}$start] x y layer
    set last {}
    foreach move $moves {
        if {[lindex $move 0] eq "join"} {
            stack $x $y $layer [lindex $move 1]
            set layer [lindex $move 1]
            set last {}
            continue
        }
        if {[llength $move] == 3} {
            lassign $move metal axis target
        } else {
            lassign $move axis target
            set metal [expr {$axis eq "x" ? "m3" : "m4"}]
        }
        set last $target
        if {$target eq "rail"} {
            set target $strip_x($net)
        }
        set target [coordinate $target $axis]
        stack $x $y $layer $metal
        if {$axis eq "x"} {
            segment $metal $x $y $target $y
            set mark [list $metal [expr {($x + $target) / 2.0}] $y]
            set x $target
        } else {
            segment $metal $x $y $x $target
            set mark [list $metal $x [expr {($y + $target) / 2.0}]]
            set y $target
            if {$y <= $edge_inset} {
                dict set edge $net [list $metal $x $y]
            }
        }
        set layer $metal
        if {![dict exists $label_points $net]} {
            dict set label_points $net $mark
        }
    }
    if {$last eq "rail"} {
        stack $x $y $layer m4
    } elseif {[regexp {^([a-z]\w*)\.(\w+)$} $last -> instance name]} {
        stack $x $y $layer [lindex [pin $instance $name] 2]
    }
}

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------
# Every route net is named, so that the extracted routes carry the names of
# the schematic. Ports are labelled on the rails, the pad, the outputs at the
# bottom edge and the loop's two ends where they leave their cells.

set reverse [lreverse $magic_layers]

foreach net [dict keys $label_points] {
    if {$net in $ports} continue
    lassign [dict get $label_points $net] metal x y
    name $net [dict get $reverse $metal] $x $y
}

foreach net $ports {
    switch -- $net {
        in          {name in metal5 $centre $centre}
        outp        -
        outn        {
            lassign [dict get $edge $net] metal x y
            name $net [dict get $reverse $metal] $x [expr {$y + 0.2}]
        }
        vload_ota   -
        vload_core  {
            lassign [dict get $label_points $net] metal x y
            name $net [dict get $reverse $metal] $x $y
        }
        default     {name $net metal5 2.0 $band_y($net)}
    }
    port make
}

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

puts "gurna_lna_open: $tile x $tile um"

# boxes that the layout's picture marks
set pad_low  [expr {$centre - $pad_side / 2.0}]
set pad_high [expr {$centre + $pad_side / 2.0}]
select cell bias
set corner [lmap value [box values] {magic::i2u $value}]
select clear
set handle [open gurna_lna_open.marks w]
puts $handle "in $pad_low $pad_low $pad_high $pad_high"
puts $handle "gurna_bias $corner"
close $handle

save gurna_lna_open
gds write gurna_lna_open
quit -noprompt
