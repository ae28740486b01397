# Placement of the core's LEF in OpenROAD

proc progress {text} {
  puts "place_core: $text"
}

proc fail {text} {
  puts "place_core: FAIL $text"
  exit 1
}

foreach name {PDK_ROOT CORE_LEF OUT_DIR} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
set kit_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
set core_lef $::env(CORE_LEF)
set out $::env(OUT_DIR)
foreach path [list $kit_lef/sg13g2_tech.lef $kit_lef/sg13g2_stdcell.lef $core_lef] {
  if {![file exists $path]} {
    fail "$path does not exist"
  }
}
file mkdir $out

# Read the kit's technology and cells, then the core's abstract
read_lef $kit_lef/sg13g2_tech.lef
read_lef $kit_lef/sg13g2_stdcell.lef
read_lef $core_lef
set master [[ord::get_db] findMaster da_core]
if {$master eq "NULL"} {
  fail "$core_lef holds no MACRO da_core"
}
set dbu [[[ord::get_db] getTech] getDbUnitsPerMicron]
set width [expr {[$master getWidth] / double($dbu)}]
set height [expr {[$master getHeight] / double($dbu)}]
progress "MACRO da_core is [$master getType], $width x $height um"

# List each pin's use and layers, and the layers under OBS
set pins {}
foreach term [$master getMTerms] {
  set layers {}
  foreach pin [$term getMPins] {
    foreach shape [$pin getGeometry] {
      lappend layers [[$shape getTechLayer] getName]
    }
  }
  set layers [lsort -unique $layers]
  if {[llength $layers] != 1} {
    fail "pin [$term getName] lies on [llength $layers] layers ($layers)"
  }
  lappend pins [$term getName]
  progress "pin [$term getName]: [$term getSigType], [llength [$term getMPins]] port(s) on $layers"
}
set blocked {}
foreach shape [$master getObstructions] {
  lappend blocked [[$shape getTechLayer] getName]
}
progress "OBS: [llength $blocked] shapes on [lsort -unique $blocked]"

# Write a top level that holds one core, every pin on its own net
set netlist [open $out/top.v w]
puts $netlist "module top ([join $pins {, }]);"
foreach pin $pins {
  puts $netlist "  inout $pin;"
}
set connections {}
foreach pin $pins {
  lappend connections ".$pin\($pin\)"
}
puts $netlist "  da_core core ([join $connections {, }]);"
puts $netlist "endmodule"
close $netlist
read_verilog $out/top.v
link_design top

# Place the core in a floorplan with 60 um to spare around it
set margin 60
set die_width [expr {ceil($width + 2 * $margin)}]
set die_height [expr {ceil($height + 2 * $margin)}]
initialize_floorplan -die_area "0 0 $die_width $die_height" \
  -core_area "10 10 [expr {$die_width - 10}] [expr {$die_height - 10}]" -site CoreSite
place_macro -macro_name core -location "$margin $margin" -orientation R0
set instance [[ord::get_db_block] findInst core]
set box [$instance getBBox]
set placed [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
set wanted [list [expr {round($margin * $dbu)}] [expr {round($margin * $dbu)}] \
  [expr {round($margin * $dbu) + [$master getWidth]}] [expr {round($margin * $dbu) + [$master getHeight]}]]
progress "core placed [$instance getPlacementStatus] [$instance getOrient] at [lmap value $placed {expr {$value / double($dbu)}}] um"
if {$placed ne $wanted} {
  fail "the core lies at $placed, not at $wanted (dbu)"
}
if {![$instance isPlaced]} {
  fail "the core is not placed"
}

# Check that every pin reaches the die's inside at the core's place
foreach term [$instance getITerms] {
  set pin_box [$term getBBox]
  if {[$pin_box xMin] < [$box xMin] || [$pin_box xMax] > [$box xMax] || [$pin_box yMin] < [$box yMin] || [$pin_box yMax] > [$box yMax]} {
    fail "pin [[$term getMTerm] getName] lies outside the core"
  }
}
write_def $out/top.def
progress "[llength $pins] pins on the placed core, wrote $out/top.def"
progress "PASS"
