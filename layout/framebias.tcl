# framebias macro: fb_core on the right, fb_bias and fb_pd mirrored on the left, joined in a
# vertical channel between them. Run by `make layout` in build/layout after the three blocks;
# writes framebias_magic.gds and framebias.lef there.
#
# Every block brings its ports on Metal3 lanes in its margin, which faces the channel. Each net
# has one Metal4 track in the channel, and a Metal5 stub joins each of its lanes to that track
# at a height where the block has no channel, so the stub's vias meet no other Metal4. A lane
# grows along its own column to reach its stub. The macro's pins are the tracks of its ports,
# run down to the bottom edge.

source [file join [file dirname [info script]] rows.tcl]

# The blocks keep their layers exactly as written, rhigh markers included
gds readonly true
foreach cell {fb_pd fb_bias fb_core} {gds read $cell.gds}

# Magic's own box of each block, which getcell aligns: it may reach past the GDS box that the
# pin lists give, by the pwell that Magic reads around a substrate tie at the edge
foreach cell {fb_pd fb_bias fb_core} {
  load $cell
  select top cell
  set magicbox($cell) [box values]
}

# Nets that a block's port joins here; the loop closes on vsense and the set resistor returns to VSS
set netmap {
  fb_core {vfb vsense rret VSS iout1 IOUT1 iout2 IOUT2 iout3 IOUT3 iout4 IOUT4}
  fb_bias {pd pdi}
  fb_pd {}
}
foreach bit {0 1 2 3 4 5} {
  dict set netmap fb_core th$bit TRIMH$bit
  dict set netmap fb_core tl$bit TRIML$bit
  if {$bit >= 2} {
    dict set netmap fb_bias th$bit TRIMH$bit
    dict set netmap fb_bias tl$bit TRIML$bit
  }
}
set trim {TRIMH0 TRIMH1 TRIMH2 TRIMH3 TRIMH4 TRIMH5 TRIML0 TRIML1 TRIML2 TRIML3 TRIML4 TRIML5}

# Channel tracks from the core outwards: bias nets nearest the core, logic and ports beyond,
# the static trim codes outermost
set order [concat {VREF vsense nsu VSS nb y gp VDD pc yb nd rng_b pd_b rng pdi RANGE PD IOUT1 IOUT2 IOUT3 IOUT4} $trim]
set ports [concat {VDD VSS VREF PD RANGE IOUT1 IOUT2 IOUT3 IOUT4} $trim]
set pitch 0.8
set clearance 1.0
set space 2.0
set band_keepout 0.45
set stub_space 0.7

proc read_pins {cell} {
  set file [open $cell.pins]
  set channels {}
  set pins {}
  while {[gets $file line] >= 0} {
    switch [lindex $line 0] {
      bbox {set bbox [lrange $line 1 4]}
      channel {lappend channels [lrange $line 1 2]}
      pin {
        lassign [lrange $line 1 end] port x y layer lo hi
        if {$hi eq ""} {error "$cell.pins: pin $port has no lane"}
        lappend pins [list $port $x $lo $hi]
      }
    }
  }
  close $file
  list $bbox $channels $pins
}

# Places a block with its bottom at y and its margin either at x (plain) or at its right
# edge x (mirrored), and lists its lanes and channel bands in the macro's coordinates.
proc place_block {cell x y mirrored} {
  global lanes bands blockbox magicbox
  lassign [read_pins $cell] bbox channels pins
  lassign $bbox x1 y1 x2 y2
  lassign $magicbox($cell) mx1 my1 mx2 my2
  set width [expr {$x2 - $x1}]
  set dy [expr {$y - $y1}]
  set by [s [expr {$dy + $my1}]]
  if {$mirrored} {
    set bx [s [expr {$x + $x1 - $mx2}]]
    box values $bx $by $bx $by
    getcell $cell
    sideways
    set map "expr {$x + $x1 - \$lx}"
    set blockbox($cell) [list [expr {$x - $width}] $y $x [expr {$y2 + $dy}]]
  } else {
    set bx [s [expr {$x + $mx1}]]
    box values $bx $by $bx $by
    getcell $cell
    set map "expr {$x + \$lx}"
    set blockbox($cell) [list [expr {$x + $x1}] $y [expr {$x + $x2}] [expr {$y2 + $dy}]]
  }
  identify X$cell
  set bands($cell) [lmap band $channels {lmap v $band {expr {$v + $dy}}}]
  foreach pin $pins {
    lassign $pin port lx lo hi
    set net $port
    if {[dict exists $::netmap $cell $port]} {set net [dict get $::netmap $cell $port]}
    lappend lanes($net) [list $cell [eval $map] [expr {$lo + $dy}] [expr {$hi + $dy}]]
  }
}

# A stub height on a lane: in a free band of its block, clear of every stub of another net,
# and as near the wanted height as that allows. A block's free bands are its box less its
# channel bands, and any free space given beside the box. Two stubs of one net land on the
# same track, so they too keep stub_space apart, or their Via4 cuts break V4.b.
proc stub_height {net cell want} {
  global bands blockbox stubs band_keepout stub_space extra
  lassign $blockbox($cell) - bottom - top
  set free [list [list [expr {$bottom + 1.0}] [expr {$top - 1.0}]]]
  foreach band $bands($cell) {
    lassign $band lo hi
    set cut {}
    foreach interval $free {
      lassign $interval a b
      if {$a < $lo - $band_keepout} {lappend cut [list $a [expr {min($b, $lo - $band_keepout)}]]}
      if {$b > $hi + $band_keepout} {lappend cut [list [expr {max($a, $hi + $band_keepout)}] $b]}
    }
    set free $cut
  }
  if {[info exists extra($cell)]} {lappend free $extra($cell)}
  for {set step 0} {$step < 8000} {incr step} {
    set y [expr {$want + (($step % 2) ? 1 : -1) * ($step + 1) / 2 * 0.05}]
    set inside 0
    foreach interval $free {
      lassign $interval a b
      if {$y >= $a && $y <= $b} {set inside 1}
    }
    if {!$inside} continue
    set clear 1
    foreach stub $stubs {
      lassign $stub other oy
      if {abs($oy - $y) < $stub_space} {set clear 0; break}
    }
    if {$clear} {return [expr {round($y * 100) / 100.0}]}
  }
  error "no stub height for $net on $cell near $want"
}

proc via_stack {net x y} {
  wire $net metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  via via3 $x $y
  via via4 $x $y
  rect metal5 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

load framebias
box values 0 0 0 0

# core as drawn, channel left of its margin, bias and the park block mirrored beyond it
lassign [lindex [read_pins fb_core] 0] core_x1 core_y1
place_block fb_core 0 $core_y1 0
set tracks [llength $order]
set channel_right [expr {$core_x1 - $clearance}]
set channel_left [expr {$channel_right - ($tracks - 1) * $pitch - 2 * $clearance}]
for {set k 0} {$k < $tracks} {incr k} {
  set trackx([lindex $order $k]) [expr {round(($channel_right - $clearance - $k * $pitch) * 100) / 100.0}]
}
place_block fb_bias $channel_left $core_y1 1
lassign $blockbox(fb_bias) - - - bias_top
place_block fb_pd $channel_left [expr {$bias_top + $space}] 1

# the space between bias and the park block, and above the park block up to the core's top
lassign $blockbox(fb_pd) - pd_bottom - pd_top
lassign $blockbox(fb_core) - - - core_top
set extra(fb_bias) [list [expr {$bias_top + 0.5}] [expr {$pd_bottom - 0.5}]]
set extra(fb_pd) [list [expr {$pd_top + 0.5}] [expr {$core_top - 1.0}]]

# Stubs: each net meets at the middle of its lanes' spans, and each lane takes the free height
# nearest that, growing along its column when the height lies off its span
set stubs {}
set bottom $core_y1
foreach net $ports {
  if {![info exists lanes($net)]} {error "port $net reaches no block"}
}
foreach net [lsort [array names lanes]] {
  if {![info exists trackx($net)]} {error "net $net has no channel track"}
  set los {}
  set his {}
  foreach lane $lanes($net) {
    lassign $lane cell x lo hi
    lappend los $lo
    lappend his $hi
  }
  set lo [tcl::mathfunc::max {*}$los]
  set hi [tcl::mathfunc::min {*}$his]
  set want [expr {($lo + $hi) / 2.0}]
  set ys {}
  foreach lane $lanes($net) {
    lassign $lane cell x lo hi
    set y [stub_height $net $cell [expr {min(max($want, $lo), $hi)}]]
    lappend stubs [list $net $y]
    lappend ys $y
    if {$y < $lo + 0.15} {wire $net metal3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $lo}
    if {$y > $hi - 0.15} {wire $net metal3 [expr {$x - 0.1}] $hi [expr {$x + 0.1}] [expr {$y + 0.15}]}
    via_stack $net $x $y
    set tx $trackx($net)
    rect metal5 [expr {min($x, $tx) - 0.2}] [expr {$y - 0.15}] [expr {max($x, $tx) + 0.2}] [expr {$y + 0.15}]
    wire $net metal4 [expr {$tx - 0.2}] [expr {$y - 0.2}] [expr {$tx + 0.2}] [expr {$y + 0.2}]
    via via4 $tx $y
  }
  set ylo [tcl::mathfunc::min {*}$ys]
  set yhi [tcl::mathfunc::max {*}$ys]
  if {$net in $ports} {set ylo $bottom}
  set tx $trackx($net)
  wire $net metal4 [expr {$tx - 0.1}] [expr {$ylo - ($net in $ports ? 0 : 0.2)}] [expr {$tx + 0.1}] [expr {$yhi + 0.2}]
}

# pins at the bottom edge, on the port's track
foreach net $ports {
  set x $trackx($net)
  box values [s [expr {$x - 0.1}]] [s $bottom] [s [expr {$x + 0.1}]] [s [expr {$bottom + 0.2}]]
  label $net s metal4
  port make
}

select top cell
puts "size [box values]"
if {[check_spacing] == 0} {puts "ROUTE OK"}
gds write framebias_magic.gds
lef write framebias.lef -hide
quit -noprompt
