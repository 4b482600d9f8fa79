# Placement of a strip block (architecture sections 4 and 7, "Routed block").
# Run by scripts/block/flow.tcl inside openroad, after the LEFs and the
# structural netlist are read and linked. The strip file (env BLOCK_STRIPS)
# is the only placement input; its format is in blocks/strips/strips.txt.
#
# What it makes, in um:
#  - one row a strip on site bexlay_tall, bottom row first, R0 and MX as
#    the strip file gives them (they must alternate, so that rows share a
#    rail); rows start at x = EDGE and y = EDGE_Y, on the 0.48 um grid;
#  - each strip's cells abutted in the order given, from x = EDGE + ZONE;
#    the first ZONE of each row and the last ZONE past the widest strip
#    hold the supply straps (scripts/block/flow.tcl), with no cell under
#    them;
#  - the die: EDGE around the rows on the left and right, EDGE_Y below
#    and above them;
#  - the strips' track nets (every net on a cell pin that the frame puts
#    on a Metal3 track: BIAS, S0, S0_N, S1, S1_N) marked special, so that
#    the router leaves them: abutment joins them;
#  - Metal3 obstructions over each row's track band (cell y 2.58 to 8.46,
#    mirrored in MX rows) along the strip, so that no signal wire runs
#    over the CML selects or the bias line.
# Fails, with the line, on a strip file it cannot read: an unknown
# keyword or orientation, orientations that do not alternate, a strip that
# does not read ringend | bias | selbuf | cells ... | ringend, an instance
# that the netlist does not have or that two strips name, or an instance
# of the netlist that no strip places.
# Fails on a strip whose load on the select track S0 or S0_N is over its
# limit: the sum of the weights of its cells other than the selbuf, from
# the select load file (env BLOCK_SELECT_LOAD, lib/char/select_load.json,
# made by scripts/select_load.py), against that file's limit; and on a
# master without a weight, or a missing or garbled file.

set dbu_per_um [[ord::get_db_tech] getDbUnitsPerMicron]
proc um {x} { return [expr {round($x * $::dbu_per_um)}] }

set ROW_H 15.12
set SITE_W 0.48
set EDGE 4.80
set EDGE_Y 9.60
set ZONE 4.80
# The frame's track band (frames/tall.json: BIAS at 2.88 to S1_N at 8.16,
# each 0.30 wide; the band keeps 0.15 beyond the outer tracks' edges).
set BAND_LO 2.58
set BAND_HI 8.46

proc fail {msg} {
  puts stderr "place.tcl: $msg"
  exit 1
}

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set site ""
foreach lib [[ord::get_db] getLibs] {
  set s [$lib findSite bexlay_tall]
  if {$s != "NULL" && $s != ""} { set site $s; break }
}
if {$site == ""} { fail "no site bexlay_tall in the LEFs read" }

# Read the strip file.
set strips {}
set ends ""
set path $::env(BLOCK_STRIPS)
if {[catch {open $path r} fh]} { fail "cannot read the strip file $path" }
set lineno 0
set placed [dict create]
while {[gets $fh line] >= 0} {
  incr lineno
  set line [string trim $line]
  if {$line == "" || [string index $line 0] == "#"} { continue }
  set words [regexp -all -inline {\S+} $line]
  set key [lindex $words 0]
  if {$key == "ends"} {
    if {[llength $words] != 2 || [lindex $words 1] != "gap"} {
      fail "$path:$lineno: 'ends' takes 'gap' (the library has no filler cell): $line"
    }
    set ends gap
  } elseif {$key == "strip"} {
    if {[llength $words] < 4} { fail "$path:$lineno: a strip needs a name, an orientation and cells: $line" }
    set name [lindex $words 1]
    set orient [lindex $words 2]
    if {$orient != "R0" && $orient != "MX"} { fail "$path:$lineno: orientation $orient is not R0 or MX" }
    set insts [lrange $words 3 end]
    foreach i $insts {
      if {[$block findInst $i] == "NULL"} { fail "$path:$lineno: no instance $i in the netlist" }
      if {[dict exists $placed $i]} { fail "$path:$lineno: $i is placed twice" }
      dict set placed $i $name
    }
    # The frame's strip: ringend | bias | selbuf | cells ... | ringend.
    set masters [lmap i $insts {[[$block findInst $i] getMaster] getName}]
    if {[llength $insts] < 4 || [lindex $masters 0] != "ringend" || [lindex $masters end] != "ringend"
        || [lindex $masters 1] != "bias" || ![string match selbuf* [lindex $masters 2]]} {
      fail "$path:$lineno: strip $name reads [join $masters { | }]; a strip reads ringend | bias | selbuf | cells ... | ringend"
    }
    lappend strips [list $name $orient $insts $lineno]
  } else {
    fail "$path:$lineno: unknown keyword $key"
  }
}
close $fh
if {$ends == ""} { fail "$path: no 'ends' line (say what lies past a short strip)" }
if {[llength $strips] == 0} { fail "$path: no strip" }
set prev ""
foreach s $strips {
  lassign $s name orient insts lineno
  if {$prev != "" && $orient == $prev} {
    fail "$path:$lineno: strip $name is $orient like the strip below it; rows alternate R0 and MX"
  }
  set prev $orient
}
foreach inst [$block getInsts] {
  if {![dict exists $placed [$inst getName]]} { fail "$path: no strip places [$inst getName]" }
}

# Read the select load file.
package require json
if {![info exists ::env(BLOCK_SELECT_LOAD)] || $::env(BLOCK_SELECT_LOAD) == ""} { fail "BLOCK_SELECT_LOAD is not set" }
set load_path $::env(BLOCK_SELECT_LOAD)
if {[catch {open $load_path r} fh]} { fail "cannot read the select load file $load_path (make select-load)" }
set load_text [read $fh]
close $fh
if {[catch {json::json2dict $load_text} loads]} { fail "$load_path: not JSON: $loads" }
proc load_number {keys} {
  if {[catch {dict get $::loads {*}$keys} v] || ![string is double -strict $v]
      || [catch {expr {$v >= 0 && $v < 1e6}} ok] || !$ok} {
    fail "$::load_path: no weight at [join $keys .] (re-make it with make select-load)"
  }
  return $v
}
if {[catch {dict get $loads format} format] || $format != 1} { fail "$load_path: not a select load file of format 1" }
set limit [dict create]
foreach line {S0 S0_N} { dict set limit $line [load_number [list limit ${line}_ff]] }

# Sum the weights.
foreach s $strips {
  lassign $s name orient insts lineno
  set masters [lmap i $insts {[[$block findInst $i] getMaster] getName}]
  set load [dict create S0 0.0 S0_N 0.0]
  foreach m [lreplace $masters 2 2] {
    if {[catch {dict get $loads cells $m}]} {
      fail "$path:$lineno: strip $name: $m has no select load in $load_path (make select-load)"
    }
    foreach line {S0 S0_N} { dict set load $line [expr {[dict get $load $line] + [load_number [list cells $m ${line}_ff]]}] }
  }
  # 1e-6 fF of slack: a sum in another order than the limit's differs in the last bit.
  foreach line {S0 S0_N} {
    if {[dict get $load $line] > [dict get $limit $line] + 1e-6} {
      fail [format "%s:%d: strip %s loads %s with %.4f fF, over its limit of %.4f fF (%s): %s" $path $lineno $name $line \
        [dict get $load $line] [dict get $limit $line] $load_path [join $masters { | }]]
    }
  }
  puts [format "place.tcl: strip %s select load S0 %.4f fF, S0_N %.4f fF (limit %.4f, %.4f fF)" $name \
    [dict get $load S0] [dict get $load S0_N] [dict get $limit S0] [dict get $limit S0_N]]
}

# Widths.
set widest 0
foreach s $strips {
  set w 0
  foreach i [lindex $s 2] { incr w [[[$block findInst $i] getMaster] getWidth] }
  if {$w > $widest} { set widest $w }
}
set site_w [um $SITE_W]
set row_w [expr {[um $ZONE] * 2 + $widest}]
set row_w [expr {(($row_w + $site_w - 1) / $site_w) * $site_w}]
set nrows [llength $strips]
set x0 [um $EDGE]
set y0 [um $EDGE_Y]
set die_w [expr {$row_w + 2 * $x0}]
set die_h [expr {$nrows * [um $ROW_H] + 2 * $y0}]
$block setDieArea [odb::new_Rect 0 0 $die_w $die_h]

foreach row [$block getRows] { odb::dbRow_destroy $row }
$block setCoreArea [odb::new_Rect [um $EDGE] [um $EDGE_Y] [expr {[um $EDGE] + $row_w}] [expr {$die_h - [um $EDGE_Y]}]]

set m3 [$tech findLayer Metal3]
set r 0
foreach s $strips {
  lassign $s name orient insts lineno
  set y [expr {$y0 + $r * [um $ROW_H]}]
  odb::dbRow_create $block "row_$name" $site $x0 $y $orient HORIZONTAL [expr {$row_w / $site_w}] $site_w
  set x [expr {$x0 + [um $ZONE]}]
  foreach i $insts {
    set inst [$block findInst $i]
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    incr x [[$inst getMaster] getWidth]
  }
  # The track band of this row, along the strip.
  if {$orient == "R0"} {
    set lo [expr {$y + [um $BAND_LO]}]
    set hi [expr {$y + [um $BAND_HI]}]
  } else {
    set lo [expr {$y + [um $ROW_H] - [um $BAND_HI]}]
    set hi [expr {$y + [um $ROW_H] - [um $BAND_LO]}]
  }
  odb::dbObstruction_create $block $m3 [expr {$x0 + [um $ZONE]}] $lo $x $hi
  incr r
}

# The track nets: every net on a cell pin that the frame lays on a track.
set track_pins {BIAS S0 S0_N S1 S1_N}
set special 0
foreach net [$block getNets] {
  set on_track 0
  set other {}
  foreach it [$net getITerms] {
    set pin [[$it getMTerm] getName]
    if {[lsearch -exact $track_pins $pin] >= 0} {
      set on_track 1
    } else {
      lappend other "[[$it getInst] getName]/$pin"
    }
  }
  if {!$on_track} { continue }
  if {[llength $other] > 0 || [llength [$net getBTerms]] > 0} {
    foreach bt [$net getBTerms] { lappend other "block pin [$bt getName]" }
    fail "net [$net getName] is on a track and also on [join $other {, }]: a track net is joined by abutment alone"
  }
  $net setSpecial
  incr special
}
# Abutment joins each track along a strip: every cell of a strip must have
# the same net on each track pin, and no two strips may share one.
set owner [dict create]
foreach s $strips {
  lassign $s name orient insts lineno
  foreach pin $track_pins {
    set nets {}
    foreach i $insts {
      set it [[$block findInst $i] findITerm $pin]
      if {$it == "NULL" || [$it getNet] == "NULL"} { fail "strip $name: $i has no net on its track pin $pin" }
      set n [[$it getNet] getName]
      if {[lsearch -exact $nets $n] < 0} { lappend nets $n }
    }
    if {[llength $nets] != 1} { fail "strip $name: its cells put [join $nets {, }] on the $pin track, which abutment joins" }
    if {[dict exists $owner $nets]} { fail "strips [dict get $owner $nets] and $name share the track net $nets" }
    dict set owner $nets $name
  }
}

puts "place.tcl: [llength $strips] strips, $nrows rows, die [expr {$die_w / double($dbu_per_um)}] x [expr {$die_h / double($dbu_per_um)}] um, $special track nets special"
