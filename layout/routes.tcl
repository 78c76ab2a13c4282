# ==============================================================================
# routes.tcl   extraction of the tile by cell, for its routes
# ==============================================================================

# Each cell keeps its own extraction, so the tile's own netlist holds only
# the capacitance of the routes, rails and pad, with the corrections where they
# pass over or beside a cell.

addpath ../layout
load gurna_lna_open -silent
extract path .
extract all

ext2spice hierarchy on
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o gurna_lna_open.spice
quit -noprompt
