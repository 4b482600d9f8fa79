# Test driver of scripts/block/place.tcl (tests/cli/test_block_place.sh):
# reads the kit's technology LEF and the committed LEFs, the netlist
# BLOCK_NETLIST (top BLOCK_TOP), runs the placement script on the strip
# file BLOCK_STRIPS with the select load file BLOCK_SELECT_LOAD and prints
# one line per instance:
#   INST MASTER ORIENT XMIN YMIN XMAX YMAX   (database units, 1 nm)
# then one line per row and one for the die. No supplies, pins or routes.
read_lef $::env(BLOCK_TECH_LEF)
foreach lef $::env(BLOCK_LEFS) { read_lef $lef }
read_verilog $::env(BLOCK_NETLIST)
link_design $::env(BLOCK_TOP)
source $::env(BLOCK_PLACE)
set block [ord::get_db_block]
foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$block getInsts]] {
  set bb [$inst getBBox]
  puts "inst [$inst getName] [[$inst getMaster] getName] [$inst getOrient] [$bb xMin] [$bb yMin] [$bb xMax] [$bb yMax]"
}
foreach row [$block getRows] {
  set bb [$row getBBox]
  puts "row [$row getName] [$row getOrient] [$bb xMin] [$bb yMin] [$bb xMax] [$bb yMax]"
}
set d [$block getDieArea]
puts "die [$d xMin] [$d yMin] [$d xMax] [$d yMax]"
foreach net [lsort [lmap n [$block getNets] {expr {[$n isSpecial] ? [$n getName] : [continue]}}]] { puts "special $net" }
