source [file join [file dirname [info script]] common.tcl]
load_step 2_endcaps

set block [ord::get_db_block]

# supplies and bias lines, joined by abutment in every row
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
foreach name {VBN VBP} {
  if {[$block findNet $name] == "NULL"} {
    odb::dbNet_create $block $name
  }
  add_global_connection -net $name -pin_pattern "^$name\$"
}
global_connect

# The bias nets are special, so the router leaves them alone and sees
# their lines as blockages.
foreach name {VBN VBP} {
  set net [$block findNet $name]
  $net setSpecial
  $net setSigType ANALOG
}

# supply grid
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid grid -layer Metal1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer TopMetal1 -width 2.2 -pitch 36.0 -offset 14.0
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
pdngen

# Bias trunks on Metal4 over the left end cells, each as wide as the end
# cells' landing pins and reaching from the lowest landing to the highest.
set core [$block getCoreArea]
set metal4 [[ord::get_db_tech] findLayer Metal4]
foreach name {VBN VBP} {
  set net [$block findNet $name]
  set landings {}
  foreach iterm [$net getITerms] {
    set inst [$iterm getInst]
    if {[[$inst getMaster] getName] ne $endcap || [[$inst getBBox] xMin] != [$core xMin]} {
      continue
    }
    foreach mpin [[$iterm getMTerm] getMPins] {
      foreach box [$mpin getGeometry] {
        if {[$box getTechLayer] eq $metal4} {
          lappend landings [placed $inst $box]
        }
      }
    }
  }
  if {[llength $landings] != [llength [$block getRows]]} {
    fail "$name has [llength $landings] Metal4 landings on the left end cells, one per row is needed"
  }
  set xs [lsort -unique [lmap landing $landings {lindex $landing 0}]]
  set x2s [lsort -unique [lmap landing $landings {lindex $landing 2}]]
  if {[llength $xs] != 1 || [llength $x2s] != 1} {
    fail "the $name landings of the left end cells are not in one column"
  }
  set y0 [tcl::mathfunc::min {*}[lmap landing $landings {lindex $landing 1}]]
  set y1 [tcl::mathfunc::max {*}[lmap landing $landings {lindex $landing 3}]]
  set swire [odb::dbSWire_create $net ROUTED]
  odb::dbSBox_create $swire $metal4 [lindex $xs 0] $y0 [lindex $x2s 0] $y1 STRIPE
  puts "pdn: $name trunk on Metal4 at x [format %.3f [um [lindex $xs 0]]] to [format %.3f [um [lindex $x2s 0]]] um,\
    joining [llength $landings] rows"
}

save_step 3_pdn
