source [file join [file dirname [info script]] common.tcl]
load_step 4_place

filler_placement -prefix fill_ $fillers
global_connect
check_placement

# Rows must be closed from end to end, and every filler size must be used.
set block [ord::get_db_block]
foreach row [$block getRows] {
  set box [$row getBBox]
  set covered 0
  foreach inst [$block getInsts] {
    set cell [$inst getBBox]
    if {[$cell yMin] == [$box yMin]} {
      incr covered [expr {[$cell xMax] - [$cell xMin]}]
    }
  }
  if {$covered != [$box xMax] - [$box xMin]} {
    fail "[$row getName] is not closed: its cells cover [um $covered] of [um [expr {[$box xMax] - [$box xMin]}]] um"
  }
}
set used [require_masters [concat $endcap $fillers]]
puts "filler: [join [lmap filler $fillers {expr {"[dict get $used $filler] $filler"}}] {, }]"
save_step 5_filler
