# Place the ring's cells in the generator's order before legalisation
# Global placement of a single row leaves the cells piled up, so each cell is set down here along the
# row with an even gap, and detailed placement then only moves it clear of the taps.
set block [ord::get_db_block]
set core [$block getCoreArea]
set names $::env(RING_ORDER)
set used 0
foreach name $names {
  set used [expr {$used + [[[$block findInst $name] getMaster] getWidth]}]
}
set gap [expr {([$core dx] - $used) / ([llength $names] + 1)}]
set site [[lindex [$block getRows] 0] getSpacing]
set x [expr {[$core xMin] + $gap}]
foreach name $names {
  set instance [$block findInst $name]
  $instance setLocation [expr {$x - $x % $site}] [$core yMin]
  $instance setPlacementStatus PLACED
  set x [expr {$x + [[$instance getMaster] getWidth] + $gap}]
}
