# After the stock density fill (USE_FILL), which fills the core alone: the same fill (the
# platform's FILL_CONFIG) over the whole die, since the kit's density rules hold for the whole
# block and the band outside the power ring is empty. density_fill does not see fill that is
# already there, so the core's fill is removed first, then the die is filled once. Nor does it
# see the pins on the die's edge: a strip of EDGE_UM along the edge is left to the kit's filler.
set edge_um 3.0
set block [ord::get_db_block]
foreach fill [$block getFills] {
  odb::dbFill_destroy $fill
}
lassign [ord::get_die_area] lx ly ux uy
density_fill -rules $::env(FILL_CONFIG) \
  -area [list [expr {$lx + $edge_um}] [expr {$ly + $edge_um}] [expr {$ux - $edge_um}] [expr {$uy - $edge_um}]]
orfs_write_db $::env(RESULTS_DIR)/6_1_fill.odb
