# A tap at the first site of every row and every 32 sites after it, in the row's own orientation.
# tapcell -distance lays a checkerboard instead, which leaves odd rows 29.44 um without a tap.
set block [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
if { $master == "NULL" } {
  error "tap cell $::env(TAP_CELL_NAME) is not in the LEF"
}
set every_sites 32
set taps 0
foreach row [$block getRows] {
  set site_width [[$row getSite] getWidth]
  lassign [$row getOrigin] x y
  for { set site 0 } { $site < [$row getSiteCount] } { incr site $every_sites } {
    set inst [odb::dbInst_create $block $master "TAP_[incr taps]"]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr { $x + $site * $site_width }] $y
    $inst setPlacementStatus LOCKED
  }
}
puts "Placed $taps taps of $::env(TAP_CELL_NAME), every $every_sites sites of each row"
