source [file join [file dirname [info script]] common.tcl]
load_step 1_floorplan

set block [ord::get_db_block]
set end_master [[ord::get_db] findMaster $endcap]
if {$end_master == "NULL"} {
  fail "the end cell $endcap has no LEF"
}

# every row must hold both end cells and the widest netlist cell between them
set widest ""
set widest_width 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getWidth] > $widest_width} {
    set widest [$master getName]
    set widest_width [$master getWidth]
  }
}
set site_width [[[lindex [$block getRows] 0] getSite] getWidth]
set needed [expr {(2 * [$end_master getWidth] + $widest_width) / $site_width}]
foreach row [$block getRows] {
  set sites [$row getSiteCount]
  if {$sites < $needed} {
    fail "[$row getName] has $sites sites, no room for its end cells:\
      two $endcap and the widest cell $widest need $needed"
  }
}

place_endcaps -left_edge $endcap -right_edge $endcap -prefix endcap_

# one end cell at each end of every row
set ends {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq $endcap} {
    set box [$inst getBBox]
    lappend ends "left [$box xMin] [$box yMin]" "right [$box xMax] [$box yMin]"
  }
}
foreach row [$block getRows] {
  set box [$row getBBox]
  foreach side {left right} x [list [$box xMin] [$box xMax]] {
    if {"$side $x [$box yMin]" ni $ends} {
      fail "[$row getName] has no $endcap at its $side end"
    }
  }
}

puts "endcaps: [llength [$block getRows]] rows closed by $endcap at both ends"
save_step 2_endcaps
