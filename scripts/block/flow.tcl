# Place and route of a strip block in OpenROAD (architecture section 7,
# "Routed block"; docs/block.md). `make block` runs it:
#   openroad -exit -no_init scripts/block/flow.tcl
# with, in the environment:
#   BLOCK_TECH_LEF  the kit's technology LEF (sg13g2_tech.lef)
#   BLOCK_LEFS      the site LEF and the cells' LEFs, blank-separated
#   BLOCK_NETLIST   the block's structural Verilog
#   BLOCK_TOP       its top module
#   BLOCK_STRIPS    the strip file, the only placement input
#   BLOCK_SELECT_LOAD  the cells' loads on the select tracks and their limit
#                   (lib/char/select_load.json), which each strip must keep
#   BLOCK_OUT       the run folder: writes TOP.odb, TOP.def, TOP.v and the
#                   router's reports there
#   BLOCK_THREADS   OpenROAD threads (default 1)
# Steps: read and link; place (scripts/block/place.tcl); supply grid;
# pins; tracks; global and detailed route on Metal2 to Metal5; write.

foreach v {BLOCK_TECH_LEF BLOCK_LEFS BLOCK_NETLIST BLOCK_TOP BLOCK_STRIPS BLOCK_SELECT_LOAD BLOCK_OUT} {
  if {![info exists ::env($v)] || $::env($v) == ""} {
    puts stderr "flow.tcl: $v is not set"
    exit 1
  }
}
set out $::env(BLOCK_OUT)
set top $::env(BLOCK_TOP)
set threads 1
if {[info exists ::env(BLOCK_THREADS)]} { set threads $::env(BLOCK_THREADS) }
set_thread_count $threads
set here [file dirname [info script]]
set t_start [clock milliseconds]

read_lef $::env(BLOCK_TECH_LEF)
foreach lef $::env(BLOCK_LEFS) { read_lef $lef }
read_verilog $::env(BLOCK_NETLIST)
link_design $top

source [file join $here place.tcl]

# Supplies. The cells' rails are Metal1 pins of VCC and VEE along the
# rows' edges; followpins of the same width (frames/tall.json: 0.96 um)
# carry them across the rows' supply zones and gaps. Two pairs of Metal4
# straps (Metal4 runs vertical in the kit's technology LEF), one in each
# supply zone (no cell under them), join the rails by via stacks and
# reach the die's top and bottom edges, where they are the block's supply
# pins.
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
global_connect
foreach n {VCC VEE} {
  set net [[ord::get_db_block] findNet $n]
  $net setSpecial
}
set_voltage_domain -name CORE -power VCC -ground VEE
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width 0.96 -followpins
set block [ord::get_db_block]
set core_x0 1e18
set core_x1 -1e18
foreach row [$block getRows] {
  set bb [$row getBBox]
  set core_x0 [expr {min($core_x0, [$bb xMin])}]
  set core_x1 [expr {max($core_x1, [$bb xMax])}]
}
set strap_w 1.20
set strap_gap 0.60
set zone $ZONE
# Left pair centred in the left zone; the right pair one pitch on, centred
# in the right zone.
set left_c [expr {$core_x0 / double($dbu_per_um) + $zone / 2.0}]
set right_c [expr {$core_x1 / double($dbu_per_um) - $zone / 2.0}]
set pair_w [expr {2 * $strap_w + $strap_gap}]
set offset [expr {$left_c - $pair_w / 2.0 - $core_x0 / double($dbu_per_um)}]
set pitch [expr {$right_c - $left_c}]
add_pdn_stripe -grid core -layer Metal4 -width $strap_w -spacing $strap_gap \
  -pitch $pitch -offset $offset -starts_with POWER -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# Tracks: Metal2 on the frame's pin grid (offset 0.24, pitch 0.48), the
# other layers at the technology LEF's pitches.
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48
foreach l {Metal1 Metal3 Metal4 Metal5 TopMetal1 TopMetal2} { make_tracks $l }

# Block pins on the die's top and bottom edges, on Metal4.
place_pins -hor_layers Metal3 -ver_layers Metal4 -corner_avoidance 6 -min_distance 2 \
  -exclude left:* -exclude right:*

set t_place [clock milliseconds]
set_routing_layers -signal Metal2-Metal5
global_route -congestion_report_file [file join $out congestion.rpt]
detailed_route -output_drc [file join $out route_drc.rpt] -droute_end_iter 64 -verbose 0
set t_end [clock milliseconds]

write_db [file join $out $top.odb]
write_def [file join $out $top.def]
write_verilog [file join $out $top.v]
set fh [open [file join $out times.txt] w]
puts $fh "place_s [expr {($t_place - $t_start) / 1000.0}]"
puts $fh "route_s [expr {($t_end - $t_place) / 1000.0}]"
puts $fh "threads $threads"
close $fh
puts "flow.tcl: place [expr {($t_place - $t_start) / 1000.0}] s, route [expr {($t_end - $t_place) / 1000.0}] s on $threads threads"
