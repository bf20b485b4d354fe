# The library has no buffer yet and one drive of each function, so repair_design has nothing to
# insert or size with and stops with RSZ-0022. We skip it; the block is timed as placed.
proc repair_design_helper { } {
  puts "repair_design skipped: the lr_sc library has no buffer cell"
}
