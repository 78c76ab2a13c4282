# ==============================================================================
# routes.tcl   flat extraction of the tile and of its cells
# ==============================================================================

# The tile and each of its cells are flattened and extracted alone, so that
# the routes' capacitance is the tile's less that of its cells. Extraction by
# cell is not used: its corrections where the rails and the pad cover a cell
# gave negative capacitance on some routes.

addpath ../layout
foreach cell {gurna_lna_open gurna_core gurna_cmfb gurna_range gurna_bias} {
    load $cell -silent
    flatten ${cell}_flat
    load ${cell}_flat -silent
    extract path .
    extract all
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -o $cell.spice
}
quit -noprompt
