# ==============================================================================
# gurna_lna_open.tcl   layout of the channel tile
# ==============================================================================

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Each cell is placed by the point where its own origin lands and by Magic's
# orientation (0, 90, 180 or 270, clockwise). This placement is provisional:
# today's core does not fit a 150 um tile, so the tile is larger and the core
# is turned so that its Cc array lies under the tile's centre.

set tile        248.0
set bias_side   55.0

set placement {
    core   gurna_core    71.42  153.0  180
    cmfb   gurna_cmfb     4.0     1.0    0
    range  gurna_range  100.0    14.0    0
    bias   gurna_bias   193.0   193.0    0
}

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------
# Where a pin's own label is not a good place to leave the cell, the route
# starts at another point of the same net's metal: an offset from the label in
# the cell's own frame, and the metal found there.

set taps {
    core   outp       -17.195    0.4     m2
    core   outn         1.595    0.4     m2
    core   vdd          0.395    0.4     m2
    core   vss         20.595  -24.15    m2
    core   vload       32.295    0.0     m2
    core   vgate        0.88     0.0     m2
    core   junction    26.495    0.4     m2
    core   in          12.595    0.005   m2
    core   blank        0.0      1.05    m1
    range  vss          0.005   -9.145   m1
    range  vdd          0.005   -0.005   m1
    range  low_range   -0.005    0.005   m1
}

# Until the bias cell is drawn its pins are taken at these distances along the
# bottom edge of its box, so that every route is drawn.
set bias_pins {
    inb 3  vgate 7  vsinkb 11  vcm 15  itail 19  vdd 27  vss 31  ibias 35  low_range 39
}

# ------------------------------------------------------------------------------
# Rails and pad
# ------------------------------------------------------------------------------
# The five rails run edge to edge, on metal5 along the top and on metal4 along
# the right, listed from the tile's edge inwards. ibias lies between vss and
# low_range, so that the 37 fF between neighbouring rails does not couple the
# supply's ripple into the reference current.

set rails        {vdd vss ibias low_range blank}
set rail_width   2.0
set band_pitch   3.6
set strip_pitch  2.8
set rail_inset   1.4
set pad_side     30.0

# ------------------------------------------------------------------------------
# Routes
# ------------------------------------------------------------------------------
# A route starts at a pin and makes straight moves, each to a new x or y, on
# metal3 for x and metal4 for y unless a layer is named. A move to another pin
# takes that pin's x or y, and a route that ends on a pin drops to its layer.
# "x rail" ends on the net's metal4 rail, and "join m4" drops onto a route of
# the same net.

set routes {
    {outp        {core outp}        {y 44.0} {x 90.5} {y 0}}
    {outp        {cmfb outp}        {m2 x 89.0} {x 90.5} {join m4}}
    {outp        {range outp}       {m2 x 93.3} {x 90.5} {join m4}}
    {outn        {core outn}        {y 43.2} {x 92.0} {y 0}}
    {outn        {cmfb outn}        {m2 x 89.0} {x 92.0} {join m4}}
    {outn        {range outn}       {m2 x 93.3} {x 92.0} {join m4}}
    {vload_core  {core vload}       {y 46.4} {x 88.2} {y cmfb.miller} {m4 x cmfb.miller}}
    {vload_ota   {cmfb vload}       {m2 x 88.6}}
    {junction    {core junction}    {y 44.8} {x 3.0} {y cmfb.junction} {m4 x cmfb.junction}}
    {vcm         {cmfb vcm}         {m1 x 1.2} {y 48.0} {x bias.vcm} {y bias.vcm}}
    {itail       {cmfb itail}       {m2 x 89.0} {x bias.itail} {y bias.itail}}
    {inb         {core inb}         {m2 x 77.42} {y 45.6} {x bias.inb} {y bias.inb}}
    {vgate       {core vgate}       {y 47.2} {x bias.vgate} {y bias.vgate}}
    {vsinkb      {core vsinkb}      {x bias.vsinkb} {y bias.vsinkb}}
    {in          {core in}          {m5 x 110.0}}
    {vdd         {core vdd}         {x rail}}
    {vss         {core vss}         {y 157.5} {x rail}}
    {blank       {core blank}       {y 158.3} {x rail}}
    {vdd         {cmfb vdd}         {m2 x 89.0} {x rail}}
    {vss         {cmfb vss}         {m2 x 89.0} {x rail}}
    {vdd         {range vdd}        {x rail}}
    {vss         {range vss}        {x rail}}
    {low_range   {range low_range}  {x rail}}
    {vdd         {bias vdd}         {y 190.0} {x rail}}
    {vss         {bias vss}         {y 189.2} {x rail}}
    {ibias       {bias ibias}       {y 188.4} {x rail}}
    {low_range   {bias low_range}   {y 187.6} {x rail}}
}

# ports, in the order of the subcircuit
set ports {vdd vss in outp outn low_range blank ibias vload_ota vload_core}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

set layers  {m1 m2 m3 m4 m5}
set widths  {m1 0.3 m2 0.3 m3 0.4 m4 0.4 m5 1.6}
set magic_layers {metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 m5}
set contact_layers {viali m1 via1 m2 via2 m3 via3 m4 via4 m5}
set via_sizes {via1 0.26 via2 0.28 via3 0.32 via4 1.18}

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

# a wire from one point to the other, with square ends inside the tile
proc segment {layer x1 y1 x2 y2} {
    global widths tile
    set half [expr {[dict get $widths $layer] / 2.0}]
    rect $layer [expr {max(min($x1, $x2) - $half, 0)}] [expr {max(min($y1, $y2) - $half, 0)}] \
        [expr {min(max($x1, $x2) + $half, $tile)}] [expr {min(max($y1, $y2) + $half, $tile)}]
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
        puts "gurna_lna_open: $cell is not drawn yet, its box stays empty"
        continue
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
    global placed taps placement bias_pins
    if {![dict exists $placed $instance]} {
        if {$instance ne "bias" || ![dict exists $bias_pins $name]} {
            error "no pin $instance/$name"
        }
        foreach {i cell x y o} $placement {
            if {$i eq "bias"} {return [list [expr {$x + [dict get $bias_pins $name]}] $y m2]}
        }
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

set k 0
foreach net $rails {
    set band_y($net)  [expr {$tile - $rail_inset - $k * $band_pitch}]
    set strip_x($net) [expr {$tile - $rail_inset - $k * $strip_pitch}]
    set half [expr {$rail_width / 2.0}]
    rect m5 0 [expr {$band_y($net) - $half}] $tile [expr {$band_y($net) + $half}]
    rect m4 [expr {$strip_x($net) - $half}] 0 [expr {$strip_x($net) + $half}] $tile
    centred $strip_x($net) $band_y($net) 1.6
    sky130::via4_draw
    incr k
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
            if {$y == 0} {
                dict set edge $net $x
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
        outn        {name $net metal4 [dict get $edge $net] 0.5}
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
set corner   [expr {$tile - $bias_side}]
set handle [open gurna_lna_open.marks w]
puts $handle "in $pad_low $pad_low $pad_high $pad_high"
puts $handle "gurna_bias $corner $corner $tile $tile"
close $handle

save gurna_lna_open
gds write gurna_lna_open
quit -noprompt
