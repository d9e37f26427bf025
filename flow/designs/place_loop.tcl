# Ring stages in loop order over two rows

set block [ord::get_db_block]
set microns [$block getDbUnitsPerMicron]

# Rows from the bottom up
set rows [lsort -integer -index 0 [lmap row [$block getRows] {list [[$row getBBox] yMin] $row}]]
if {[llength [lsort -unique -integer -index 0 $rows]] != [llength $rows]} {
  error "place_loop: the rows are cut, so a row index no longer names one row"
}
set rows [lmap entry $rows {lindex $entry 1}]

proc snap {x origin site direction} {
  set steps [expr {double($x - $origin) / $site}]
  set steps [expr {$direction > 0 ? ceil($steps) : floor($steps)}]
  return [expr {$origin + int($steps) * $site}]
}

proc names {groups} {
  return [concat {*}$groups]
}

proc width {block name} {
  set inst [$block findInst $name]
  if {$inst eq "NULL"} {
    error "place_loop: no instance $name"
  }
  return [[$inst getMaster] getWidth]
}

# Spans of the fixed cells in a row, the taps and end caps among them
proc blocked {block row positions} {
  set box [$row getBBox]
  set spans {}
  foreach inst [$block getInsts] {
    if {![$inst isFixed] || [dict exists $positions [$inst getName]]} {
      continue
    }
    set cell [$inst getBBox]
    if {[$cell yMin] < [$box yMax] && [$cell yMax] > [$box yMin]} {
      lappend spans [list [$cell xMin] [$cell xMax]]
    }
  }
  return $spans
}

# Left edge of the first place from x in the heading's direction where a cell fits clear of the spans
proc clear {x width spans origin site heading} {
  set left [expr {$heading eq "east" ? $x : $x - $width}]
  set moved 1
  while {$moved} {
    set moved 0
    foreach span $spans {
      lassign $span start end
      if {$left < $end && $left + $width > $start} {
        set left [expr {$heading eq "east" ? [snap $end $origin $site 1] : [snap $start $origin $site -1] - $width}]
        set moved 1
      }
    }
  }
  return $left
}

# Every way to lay a row's cells in the heading's direction from a site of the row, as its two ends and the
# left edge of each cell
proc layouts {block row groups heading spans} {
  set box [$row getBBox]
  set origin [lindex [$row getOrigin] 0]
  set site [$row getSpacing]
  set widths [lmap name [names $groups] {width $block $name}]
  set found {}
  for {set start [snap [$box xMin] $origin $site 1]} {$start <= [$box xMax]} {incr start $site} {
    set x $start
    set edges {}
    foreach width $widths {
      set left [clear $x $width $spans $origin $site $heading]
      if {$left < [$box xMin] || $left + $width > [$box xMax]} {
        set edges {}
        break
      }
      lappend edges $left
      set x [expr {$heading eq "east" ? $left + $width : $left}]
    }
    if {$edges ne {}} {
      set low [tcl::mathfunc::min {*}$edges]
      set high [tcl::mathfunc::max {*}[lmap left $edges width $widths {expr {$left + $width}}]]
      lappend found [list $low $high $edges]
    }
  }
  if {$found eq {}} {
    error "place_loop: [names $groups] do not fit in row [$row getName]"
  }
  return $found
}

proc cheaper {cost best} {
  foreach value $cost other $best {
    if {$value != $other} {
      return [expr {$value < $other}]
    }
  }
  return 0
}

# Pull of a cell's pins towards the later cells of the loop
# Each signal pin counts its offset from the cell's centre, positive where its net leads on to a later cell
# and negative where it comes from an earlier one, so a positive pull means the outputs face east in the
# master's own orientation.
proc pull {inst positions} {
  set centre [expr {[[$inst getMaster] getWidth] / 2.0}]
  set index [dict get $positions [$inst getName]]
  set count [dict size $positions]
  set total 0.0
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net eq "NULL" || [$net getSigType] ne "SIGNAL"} {
      continue
    }
    set box [[$iterm getMTerm] getBBox]
    set offset [expr {([$box xMin] + [$box xMax]) / 2.0 - $centre}]
    foreach other [$net getITerms] {
      set name [[$other getInst] getName]
      if {$name eq [$inst getName] || ![dict exists $positions $name]} {
        continue
      }
      set step [expr {([dict get $positions $name] - $index + $count) % $count}]
      set total [expr {$total + ($step <= $count / 2 ? $offset : -$offset)}]
    }
  }
  return $total
}

# Orientation that turns a cell's outputs the way its row runs
proc facing {inst row heading positions} {
  set orient [$row getOrient]
  set pull [pull $inst $positions]
  set backward [expr {$heading eq "east" ? $pull < 0 : $pull > 0}]
  if {$backward && [[$inst getMaster] getSymmetryY]} {
    set orient [dict get {R0 MY MY R0 MX R180 R180 MX} $orient]
  }
  return $orient
}

# Set the stages FIRM, so that global and detailed placement only place the other cells around them
proc fix {block row groups edges heading positions} {
  foreach name [names $groups] left $edges {
    set inst [$block findInst $name]
    $inst setOrient [facing $inst $row $heading $positions]
    $inst setLocation $left [[$row getBBox] yMin]
    $inst setPlacementStatus FIRM
  }
}

# Read the loops
# Each line is one ring: its lower row, the groups that run east along that row and the groups that run back
# west along the row above, which shares its top rail. A group is a list of cells kept together in order.
set file [open $::env(RING_LOOPS)]
set lines [split [read $file] "\n"]
close $file

foreach line $lines {
  if {[string trim $line] eq "" || [string match "#*" [string trim $line]]} {
    continue
  }
  lassign $line lower east west
  if {$lower + 1 >= [llength $rows]} {
    error "place_loop: row $lower has no row above it"
  }
  set bottom [lindex $rows $lower]
  set top [lindex $rows [expr {$lower + 1}]]

  # Number the loop's cells in loop order
  set positions {}
  foreach name [names [concat $east $west]] {
    dict set positions $name [dict size $positions]
  }

  # Choose both rows together
  # A cell pushed along by a tap lengthens a stage net by as much, and so does each end of the west row that
  # stands off the end of the east row, where the loop turns and closes. The cheapest pair is taken, then the
  # one whose two ends are most alike, then the one nearest the middle of the core.
  set east_width [tcl::mathop::+ {*}[lmap name [names $east] {width $block $name}]]
  set west_width [tcl::mathop::+ {*}[lmap name [names $west] {width $block $name}]]
  set box [$bottom getBBox]
  set middle [expr {([$box xMin] + [$box xMax] - $east_width) / 2}]
  set west_layouts [layouts $block $top $west west [blocked $block $top $positions]]
  set best {}
  foreach east_layout [layouts $block $bottom $east east [blocked $block $bottom $positions]] {
    lassign $east_layout east_low east_high
    foreach west_layout $west_layouts {
      lassign $west_layout west_low west_high
      set turn [expr {abs($west_high - $east_high)}]
      set close [expr {abs($west_low - $east_low)}]
      set slack [expr {$east_high - $east_low - $east_width + $west_high - $west_low - $west_width}]
      set cost [list [expr {$slack + $turn + $close}] [expr {abs($turn - $close)}] [expr {abs($east_low - $middle)}]]
      if {$best eq {} || [cheaper $cost [lindex $best 0]]} {
        set best [list $cost $east_layout $west_layout]
      }
    }
  }
  lassign $best cost east_layout west_layout
  fix $block $bottom $east [lindex $east_layout 2] east $positions
  fix $block $top $west [lindex $west_layout 2] west $positions
  puts [format "place_loop: %d cells east on %s from %.2f to %.2f um, %d west on %s from %.2f to %.2f um,\
%.2f um of tap gaps and row offsets" [llength [names $east]] [$bottom getName] \
    [expr {double([lindex $east_layout 0]) / $microns}] [expr {double([lindex $east_layout 1]) / $microns}] \
    [llength [names $west]] [$top getName] [expr {double([lindex $west_layout 1]) / $microns}] \
    [expr {double([lindex $west_layout 0]) / $microns}] [expr {double([lindex $cost 0]) / $microns}]]
}
