# Die-wide density fill

# The stock fill covers the core alone, but the kit's density rules hold for the whole block.
# density_fill ignores fill already there and the pins on the die's edge, so the core's fill is
# removed first and a 3 um strip along the edge is left to the kit's filler.
set edge_um 3.0
set block [ord::get_db_block]
foreach fill [$block getFills] {
  odb::dbFill_destroy $fill
}
lassign [ord::get_die_area] lx ly ux uy
density_fill -rules $::env(FILL_CONFIG) \
  -area [list [expr {$lx + $edge_um}] [expr {$ly + $edge_um}] [expr {$ux - $edge_um}] [expr {$uy - $edge_um}]]
orfs_write_db $::env(RESULTS_DIR)/6_1_fill.odb
