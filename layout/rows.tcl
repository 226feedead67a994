# Row and channel layout for the framebias blocks on IHP SG13G2, sourced by each block's script.
#
# Devices come from the kit's Magic generators. They are placed in rows that span the
# block, and each net runs on its own Metal4 track in the channel between two rows.
# Pins reach their track on a Metal3 branch. A net that spans several channels gets a
# Metal3 riser in the left margin, unless a jumper through a row joins them.

# pitches and clearances
set gap 0.9
set track 0.46
set lane 0.8
set margin 0.8
set gate_reach 0.75

proc s {v} {expr {round($v * 200) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
  box values [s $x1] [s $y1] [s $x2] [s $y2]
  paint $layer
}

# Conflict record: every Metal2 to Metal4 shape that a net adds, checked at the end
set shapes {}
proc wire {net layer x1 y1 x2 y2} {
  rect $layer $x1 $y1 $x2 $y2
  lappend ::shapes [list $net $layer $x1 $y1 $x2 $y2]
}

# Via centres sit on a 0.01 um grid: Magic snaps a via's edge at an odd 0.005 um inward,
# and a via 0.195 um tall gets no cut in the GDS
proc via {type x y} {
  set x [expr {round($x * 100) / 100.0}]
  set y [expr {round($y * 100) / 100.0}]
  rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Generated device cells, with their bounding box. The cells are named after their
# parameters, because the toolkit's short hash gives two of these sizes one name.
proc devcell {gen args} {
  set name $::cellprefix$gen
  foreach {key value} $args {
    if {$key in {w l nf}} {append name _$key[string map {. p} [format %g $value]]}
  }
  set params [dict merge [sg13g2::${gen}_defaults] $args]
  set params [sg13g2::${gen}_check $params]
  if {![info exists ::bbox($name)]} {
    load $name -silent
    box values 0 0 0 0
    sg13g2::${gen}_draw $params
    property library sg13g2
    property gencell $gen
    property parameters $params
    select top cell
    set ::bbox($name) [box values]
  }
  return $name
}

# Row elements: {kind inst cell width half pins}; a pin is {net dir x y type}. A column
# given as net:ud branches to both channels and so joins them without a riser.
proc mos {inst gen size cols gates} {
  lassign $size w l nf
  set wf [expr {double($w) / $nf}]
  set cell [devcell $gen w $wf l $l nf $nf viasrc 0 viadrn 0 viagate 0]
  set p [expr {$l + 0.38}]
  # a narrow device's source and drain pads stay clear of its gate contact bars
  set pad [expr {min(0.18, $wf / 2.0 - 0.04)}]
  set pins {}
  set i 0
  foreach spec $cols {
    lassign [split $spec :] net dirs
    if {$dirs eq ""} {set dirs u}
    foreach dir [split $dirs ""] {
      lappend pins [list $net $dir [expr {($i - $nf / 2.0) * $p}] 0 [list m1 $pad]]
    }
    incr i
  }
  for {set i 0} {$i < $nf} {incr i} {
    lassign [split [lindex $gates [expr {min($i, [llength $gates] - 1)}]] :] net dir
    if {$dir eq ""} {set dir d}
    set y [expr {$wf / 2.0 + 0.22 + $::gate_reach}]
    if {$dir eq "d"} {set y [expr {-$y}]}
    lappend pins [list $net $dir [expr {($i + 0.5 - $nf / 2.0) * $p}] $y gate]
  }
  lassign $::bbox($cell) x1 y1 x2 y2
  list mos $inst $cell [expr {$x2 - $x1}] [expr {$wf / 2.0 + 0.22 + $::gate_reach + 0.4}] $pins
}

# An rhigh with both pins up leaves its bottom pin beside the body, on a Metal2 bridge
proc res {inst top bottom {size ""} {dirs {u d}}} {
  if {$size eq ""} {set size $::rhigh}
  lassign $size w l
  set cell [devcell rhigh w $w l $l bar 0 guard 0]
  set y [expr {$l / 2.0 + 0.28}]
  set width [expr {$w + 0.4}]
  set side 0
  if {$dirs eq {u u}} {
    set side [expr {$w / 2.0 + 0.45}]
    set width [expr {$width + 2 * $side}]
  }
  set pins [list [list $top [lindex $dirs 0] 0 $y m2] \
                 [list $bottom [lindex $dirs 1] $side [expr {-$y}] [list m2 $side]]]
  list res $inst $cell $width [expr {$l / 2.0 + 0.6}] $pins
}

# MIM pins sit above the plate, or below it for side d: the bottom plate through Via4 at
# its rim, the top plate through a TopMetal1 tab onto a Metal5 island
proc cap {inst top bottom {side u}} {
  lassign [dict get $::caps $inst] w l
  set cell [devcell cap_cmim w $w l $l wmax 75 lmax 75]
  set sign [expr {$side eq "u" ? 1 : -1}]
  set rim [expr {$l / 2.0 + 0.6}]
  set island [expr {$rim + 0.6 + 0.82}]
  set pins [list [list $bottom $side [expr {-$w / 4.0}] [expr {$sign * ($rim - 0.3)}] plate] \
                 [list $top $side [expr {$w / 4.0}] [expr {$sign * $island}] island]]
  list cap $inst $cell [expr {$w + 1.2}] [expr {$island + 1.2}] $pins
}

proc tap {kind net dir {h 2.0}} {
  list tap $kind {} 0.5 [expr {$h / 2.0 + 0.3}] [list [list $net $dir 0 0 m1]] $h
}

proc skip {width} {list skip {} {} $width 0 {}}

# Moves on to the left edge of an element of a row placed before, so that partners align
proc at {inst} {list at $inst {} 0 0 {}}

# A jumper: one Metal3 line through a row that joins a net's two channels there
proc jump {net} {list jump {} {} 0.2 0 [list [list $net u 0 0 none] [list $net d 0 0 none]]}

# Pads a group of elements with equal skips to a given width, so that the group sits
# centred under an element of that width in an overlay
proc centred {width elements} {
  set used [expr {-$::gap}]
  foreach e $elements {set used [expr {$used + [lindex $e 3] + $::gap}]}
  set side [expr {($width - $used) / 2.0 - $::gap}]
  concat [list [skip $side]] $elements [list [skip $side]]
}

proc pmos {inst args} {mos $inst sg13_lv_pmos {*}$args}
proc nmos {inst args} {mos $inst sg13_lv_nmos {*}$args}
proc ptap {} {tap psubdiff VSS u}
proc ntap {dir} {tap nsubdiff VDD $dir}

# Floor plan, bottom to top: rows of {name well pitch elements base align}. An overlay row
# (base set) lies over the row it names and shares its channels; its elements and any
# listed in topaligned sit against the top of the row, or against its bottom for align
# bottom, and its pins move into the gaps between the pins of that row. A bottom overlay
# may rise over the rows above where they leave Metal5 free.
set rows {}
set topaligned {}

# With lane_ports set, every port gets a lane in the left margin, which the level above
# reaches from the side. NAME.pins lists each lane and the channel bands.
set lane_ports 0
set cellprefix {}
proc row {name well pitch elements} {lappend ::rows [list $name $well $pitch $elements {} top]}
proc overlay {name base elements {align top}} {lappend ::rows [list $name {} 0 $elements $base $align]}

# Levels: every row that is no overlay takes the next one, and channel k lies below level k
proc levels {} {
  global rows level nlevels
  set nlevels 0
  set r 0
  foreach rw $rows {
    set base [lindex $rw 4]
    if {$base eq ""} {
      set level($r) $nlevels
      set byname([lindex $rw 0]) $r
      incr nlevels
    } else {
      set level($r) $level($byname($base))
      set ::baserow($r) $byname($base)
    }
    incr r
  }
}

# An x at least 0.45 um from every pin of row r, in the middle of the gap it falls in
proc clear_of {r x} {
  set xs {}
  foreach p $::pins {if {[lindex $p 4] == $r} {lappend xs [lindex $p 3]}}
  set left -1e9
  set right 1e9
  foreach pin [lsort -real -unique $xs] {
    if {$pin <= $x} {set left $pin} elseif {$right == 1e9} {set right $pin}
  }
  if {$x - $left >= 0.45 && $right - $x >= 0.45} {return $x}
  if {$right - $left < 0.9} {error "no gap for a pin at $x"}
  expr {($left + $right) / 2.0}
}

# Elements placed in x, pins listed with the channel they reach
proc place_x {} {
  global rows pins content half gap level topaligned
  set pins {}
  for {set r 0} {$r < [llength $rows]} {incr r} {
    set half($r) 0
    foreach e [lindex $rows $r 3] {set half($r) [expr {max($half($r), [lindex $e 4])}]}
  }
  for {set r 0} {$r < [llength $rows]} {incr r} {
    lassign [lindex $rows $r] name well pitch elements base align
    set top [expr {$base eq "" ? $half($r) : $half($::baserow($r))}]
    if {$base ne "" && $align eq "top" && $half($r) > $top} {error "overlay $name is taller than its row"}
    set x 0
    set content($r) {}
    set i 0
    foreach e $elements {
      lassign $e kind inst cell width eh epins
      if {$kind eq "at"} {
        set x [expr {max($x, $::leftx($inst))}]
        continue
      }
      if {$pitch > 0} {set cx [expr {$i * $pitch}]} else {set cx [expr {$x + $width / 2.0}]}
      if {$inst ne ""} {set ::leftx($inst) [expr {$cx - $width / 2.0}]}
      set x [expr {$x + $width + $gap}]
      set dy 0
      if {$base ne "" || $inst in $topaligned} {set dy [expr {$top - $eh}]}
      if {$align eq "bottom"} {set dy [expr {$eh - $top}]}
      if {$base ne ""} {
        set moved {}
        foreach p $epins {
          lset p 2 [expr {[clear_of $::baserow($r) [expr {$cx + [lindex $p 2]}]] - $cx}]
          lappend moved $p
        }
        set epins $moved
        lset e 5 $epins
      }
      foreach p $epins {
        lassign $p net dir px py type
        set ch [expr {$dir eq "u" ? $level($r) + 1 : $level($r)}]
        lappend pins [list $net $ch $dir [expr {$cx + $px}] $r [expr {$py + $dy}] $type]
      }
      lappend content($r) [list $cx $dy $e]
      incr i
    }
  }
}

# Risers in the left margin for nets in more than one channel, unless jumpers or pins that
# branch both ways join the channels. The analog nets alternate with supplies and static
# logic, which shield them.
proc joined {parent a} {
  upvar $parent up
  while {[info exists up($a)]} {set a $up($a)}
  return $a
}

proc assign_lanes {} {
  global pins risers laneX lane order
  set risers {}
  foreach p $pins {
    lassign $p net ch dir x r
    dict set netch $net $ch 1
    dict lappend through $net,$r,$x $ch
  }
  dict for {key chs} $through {
    if {[llength [lsort -unique $chs]] < 2} continue
    set net [lindex [split $key ,] 0]
    set a [joined up$net [lindex $chs 0]]
    set b [joined up$net [lindex $chs 1]]
    if {$a ne $b} {set up${net}($a) $b}
  }
  dict for {net chs} $netch {
    set roots {}
    foreach ch [dict keys $chs] {lappend roots [joined up$net $ch]}
    if {[llength [lsort -unique $roots]] > 1 || ($::lane_ports && $net in $::ports)} {lappend risers $net}
  }
  set k 0
  foreach net [concat $order [lsort $risers]] {
    if {$net ni $risers || [info exists laneX($net)]} continue
    set laneX($net) [expr {-2.0 - $k * $lane}]
    incr k
  }
}

# Tracks: nets from the row above take the upper tracks, nets from below the lower ones
# and nets from both sides the middle, so that no two branches of one column overlap.
# Among the nets from both sides, one whose branch from below meets another's branch from
# above in the same column goes to a lower tier. Nets whose spans do not overlap share a
# track.
proc tiers {span} {
  set tier {}
  dict for {net v} $span {dict set tier $net 0}
  set order {}
  dict for {net v} $span {
    lassign $v lo hi sides xs
    dict for {other w} $span {
      if {$other eq $net} continue
      foreach {x side} $xs {
        if {$side ne "below"} continue
        foreach {y oside} [lindex $w 3] {
          if {$oside eq "above" && abs($x - $y) < 0.42} {lappend order [list $other $net]}
        }
      }
    }
  }
  for {set pass 0} {$pass <= [dict size $span]} {incr pass} {
    set moved 0
    foreach edge [lsort -unique $order] {
      lassign $edge upper lower
      if {[dict get $tier $lower] <= [dict get $tier $upper]} {
        dict set tier $lower [expr {[dict get $tier $upper] + 1}]
        set moved 1
      }
    }
    if {!$moved} {return $tier}
  }
  error "branches from above and below cross in both orders: [lsort -unique $order]"
}

# The first track where an interval fits. A sensitive net never lies beside another over
# the same span: a static net or an empty track goes between them.
proc overlaps {track lo hi {nets ""}} {
  foreach iv $track {
    lassign $iv other olo ohi
    if {$nets ne "" && $other ni $nets} continue
    if {$ohi > $lo - 0.5 && $olo < $hi + 0.5} {return 1}
  }
  return 0
}

proc free_track {used net lo hi} {
  set quiet [expr {$net ni $::sensitive}]
  set n [llength $used]
  for {set t 0} {$t <= $n} {incr t} {
    if {$t < $n && [overlaps [lindex $used $t] $lo $hi]} continue
    if {$quiet} {return $t}
    if {$t > 0 && [overlaps [lindex $used $t-1] $lo $hi $::sensitive]} continue
    if {$t + 1 < $n && [overlaps [lindex $used $t+1] $lo $hi $::sensitive]} continue
    return $t
  }
  return [expr {$n + 1}]
}

proc assign_tracks {} {
  global pins nlevels laneX trackof trunk tracks
  for {set ch 0} {$ch <= $nlevels} {incr ch} {
    set span [dict create]
    foreach p $pins {
      lassign $p net c dir x
      if {$c != $ch} continue
      set side [expr {$dir eq "d" ? "above" : "below"}]
      if {[dict exists $span $net]} {
        lassign [dict get $span $net] lo hi sides xs
        if {$side ni $sides} {lappend sides $side}
        dict set span $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}] $sides [concat $xs $x $side]]
      } else {
        dict set span $net [list $x $x [list $side] [list $x $side]]
      }
    }
    set both [dict filter $span script {net v} {expr {[llength [lindex $v 2]] == 2}}]
    set tier [tiers $both]
    set zones [list above]
    set depth 0
    dict for {net t} $tier {set depth [expr {max($depth, $t)}]}
    for {set t 0} {$t <= $depth} {incr t} {lappend zones both$t}
    lappend zones below
    set ntracks 0
    foreach zone $zones {
      set intervals {}
      dict for {net v} $span {
        lassign $v lo hi sides
        set z [expr {[llength $sides] == 2 ? "both[dict get $tier $net]" : [lindex $sides 0]}]
        if {$z ne $zone} continue
        if {[info exists laneX($net)]} {
          set lo [expr {min($lo, $laneX($net))}]
          set hi [expr {max($hi, $laneX($net))}]
        }
        set lo [expr {$lo - 0.3}]
        lappend intervals [list $net $lo [expr {max($hi + 0.3, $lo + 1.0)}]]
      }
      set used {}
      foreach iv [lsort -real -index 1 $intervals] {
        lassign $iv net lo hi
        set t [free_track $used $net $lo $hi]
        while {$t >= [llength $used]} {lappend used {}}
        lset used $t [concat [lindex $used $t] [list $iv]]
        set trackof($ch,$net) [expr {$ntracks + $t}]
        set trunk($ch,$net) [list $lo $hi]
      }
      # half a track between zones keeps branch ends of neighbouring columns apart
      if {[llength $used]} {set ntracks [expr {$ntracks + [llength $used] + 0.5}]}
    }
    set tracks($ch) $ntracks
  }
}

# Levels and channels stacked in y
proc place_y {} {
  global rows nlevels level tracks half rowy chtop track margin
  for {set r 0} {$r < [llength $rows]} {incr r} {
    if {[lindex $rows $r 4] eq ""} {set levelhalf($level($r)) $half($r)}
  }
  set y 0
  for {set k 0} {$k <= $nlevels} {incr k} {
    set y [expr {$y + max(2 * $margin, $tracks($k) * $track + 2 * $margin)}]
    set chtop($k) $y
    if {$k < $nlevels} {
      set levely($k) [expr {$y + $levelhalf($k)}]
      set y [expr {$y + 2 * $levelhalf($k)}]
    }
  }
  for {set r 0} {$r < [llength $rows]} {incr r} {set rowy($r) $levely($level($r))}
}

proc tracky {ch net} {expr {$::chtop($ch) - $::margin - $::track * $::trackof($ch,$net)}}

# Pin stacks up to Metal3. A gate's vias sit gate_reach out from its contact, on a Metal1
# strip; cy is the device's centre. A pin type may carry a size: the half height of a
# source or drain pad {m1 h}, or how far right of its contact an rhigh pin lies {m2 d}.
proc pinstack {net type x y ybar cy} {
  lassign $type type size
  switch $type {
    gate {
      rect metal1 [expr {$x - 0.13}] [expr {min($ybar, $y - 0.18)}] [expr {$x + 0.13}] [expr {max($ybar, $y + 0.18)}]
      # the contact on the far side is too small for M1.d alone
      set far [expr {2 * $cy - $ybar}]
      set out [expr {$ybar > $cy ? -1 : 1}]
      rect metal1 [expr {$x - 0.13}] [expr {min($far - 0.08 * $out, $far + 0.28 * $out)}] \
        [expr {$x + 0.13}] [expr {max($far - 0.08 * $out, $far + 0.28 * $out)}]
    }
    m1 {
      # a low pad grows sideways to keep its area (M1.d) and the Via1 end cap (V1.c1)
      if {$size eq ""} {set size 0.18}
      set side [expr {$size < 0.18 ? 0.21 : 0.13}]
      rect metal1 [expr {$x - $side}] [expr {$y - $size}] [expr {$x + $side}] [expr {$y + $size}]
    }
    none {return}
    m2 {
      # the rhigh contact pad grows away from the body to reach M2.d
      set out [expr {$y > $cy ? 0.13 : -0.13}]
      if {$size eq ""} {set size 0}
      wire $net metal2 [expr {$x - 0.18 - $size}] [expr {min($y - 0.185, $y - 0.185 + $out)}] \
        [expr {$x + 0.18}] [expr {max($y + 0.185, $y + 0.185 + $out)}]
      via via2 $x $y
      return
    }
    plate {
      wire $net metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
      via via4 $x $y
      via via3 $x $y
      return
    }
    island {
      rect metal5 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
      rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
      wire $net metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
      via via4 $x $y
      via via3 $x $y
      return
    }
  }
  wire $net metal2 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
  via via1 $x $y
  via via2 $x $y
}


# Devices, ties and pin stacks
proc place_devices {} {
  global rows content rowy bbox caps gate_reach
  for {set r 0} {$r < [llength $rows]} {incr r} {
    foreach pe $content($r) {
      lassign $pe cx dy e
      set cy [expr {$rowy($r) + $dy}]
      lassign $e kind inst cell width halfh epins h
      switch $kind {
        tap {
          rect $inst [expr {$cx - 0.25}] [expr {$cy - $h / 2.0}] [expr {$cx + 0.25}] [expr {$cy + $h / 2.0}]
          rect ${inst}cont [expr {$cx - 0.08}] [expr {$cy - $h / 2.0 + 0.15}] [expr {$cx + 0.08}] [expr {$cy + $h / 2.0 - 0.15}]
          rect metal1 [expr {$cx - 0.13}] [expr {$cy - $h / 2.0 + 0.1}] [expr {$cx + 0.13}] [expr {$cy + $h / 2.0 - 0.1}]
        }
        skip - jump {}
        default {
          lassign $bbox($cell) x1 y1
          box values [s [expr {$cx + $x1}]] [s [expr {$cy + $y1}]] [s [expr {$cx + $x1}]] [s [expr {$cy + $y1}]]
          getcell $cell
          identify $inst
        }
      }
      if {$kind eq "cap"} {
        # top plate tab onto its island
        lassign [dict get $caps $inst] w l
        lassign [lindex $epins 1] - - px iy
        set px [expr {$cx + $px}]
        set sign [expr {$iy > 0 ? 1 : -1}]
        set inner [expr {$cy + $sign * ($l / 2.0 - 2.5)}]
        set outer [expr {$cy + $iy + $sign * 0.82}]
        rect metal6 [expr {$px - 0.82}] [expr {min($inner, $outer)}] [expr {$px + 0.82}] [expr {max($inner, $outer)}]
      }
      foreach p $epins {
        lassign $p net dir px py type
        set ybar [expr {$cy + $py + ($py > 0 ? -$gate_reach : $gate_reach)}]
        pinstack $net $type [expr {$cx + $px}] [expr {$cy + $py}] $ybar $cy
      }
    }
  }
}

# Branches, tracks and risers. Two branches of one net that land on a track less than a
# via pitch apart share one Via3 and a Metal3 bridge, since two cuts there break V3.b.
proc route {} {
  global pins rowy trunk laneX risers riserys
  foreach p $pins {
    lassign $p net ch dir x r py
    set y [expr {$rowy($r) + $py}]
    set ty [tracky $ch $net]
    wire $net metal3 [expr {$x - 0.1}] [expr {min($y, $ty) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $ty) + 0.15}]
    set near {}
    if {[info exists landed($ch,$net)]} {
      foreach other $landed($ch,$net) {if {abs($other - $x) < 0.42} {set near $other}}
    }
    if {$near eq ""} {
      via via3 $x $ty
      lappend landed($ch,$net) $x
    } elseif {$near != $x} {
      wire $net metal3 [expr {min($x, $near) - 0.1}] [expr {$ty - 0.15}] [expr {max($x, $near) + 0.1}] [expr {$ty + 0.15}]
    }
  }
  foreach key [array names trunk] {
    lassign [split $key ,] ch net
    lassign $trunk($key) lo hi
    set ty [tracky $ch $net]
    wire $net metal4 $lo [expr {$ty - 0.1}] $hi [expr {$ty + 0.1}]
    if {[info exists laneX($net)]} {
      via via3 $laneX($net) $ty
      lappend riserys($net) $ty
    }
  }
  foreach net $risers {
    set ys [lsort -real $riserys($net)]
    set x $laneX($net)
    set top [expr {max([lindex $ys end] + 0.15, [lindex $ys 0] + 0.85)}]
    set bottom [expr {[lindex $ys 0] - 0.15}]
    wire $net metal3 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $top
    set ::lanespan($net) [list $bottom $top]
  }
}

# One NWell over each group of PMOS rows; the ties are elements of the rows
proc wells {} {
  global rows content rowy half
  for {set r 0} {$r < [llength $rows]} {incr r} {
    set well [lindex $rows $r 1]
    if {$well eq ""} continue
    # skips that lead or end a row stay out of its well
    set drawn [lsearch -all -inline -not -index {2 0} $content($r) skip]
    set x1 [expr {[lindex $drawn 0 0] - 0.8}]
    lassign [lindex $drawn end] cx - e
    set x2 [expr {$cx + [lindex $e 3] / 2.0 + 0.8}]
    set y1 [expr {$rowy($r) - $half($r)}]
    set y2 [expr {$rowy($r) + $half($r)}]
    if {[info exists wellbox($well)]} {
      lassign $wellbox($well) a b c d
      set x1 [expr {min($a, $x1)}]
      set y1 [expr {min($b, $y1)}]
      set x2 [expr {max($c, $x2)}]
      set y2 [expr {max($d, $y2)}]
    }
    set wellbox($well) [list $x1 $y1 $x2 $y2]
  }
  foreach well [array names wellbox] {rect nwell {*}$wellbox($well)}
}

# Port labels on the risers, or on the track of a net that has no riser. Each label is also
# listed in NAME.pins with its lane, beside the cell's box and channels, for the level above.
proc label_ports {cell} {
  global ports laneX riserys trunk
  set file [open $cell.pins w]
  select top cell
  puts $file "bbox [box values]"
  for {set ch 0} {$ch <= $::nlevels} {incr ch} {
    puts $file "channel [s [expr {$::chtop($ch) - max(2 * $::margin, $::tracks($ch) * $::track + 2 * $::margin)}]] [s $::chtop($ch)]"
  }
  foreach net $ports {
    if {[info exists laneX($net)]} {
      set x $laneX($net)
      set y [lindex [lsort -real $riserys($net)] 0]
      set layer metal3
    } else {
      set key [lindex [array names trunk *,$net] 0]
      set x [expr {[lindex $trunk($key) 0] + 0.2}]
      set y [tracky [lindex [split $key ,] 0] $net]
      set layer metal4
    }
    box values [s [expr {$x - 0.1}]] [s [expr {$y - 0.1}]] [s [expr {$x + 0.1}]] [s [expr {$y + 0.1}]]
    label $net c $layer
    port make
    set span {}
    if {[info exists ::lanespan($net)]} {set span [lmap v $::lanespan($net) {s $v}]}
    puts $file "pin $net [s $x] [s $y] $layer $span"
  }
  close $file
}

# Shapes of different nets on one layer must keep 0.21 um apart
proc check_spacing {} {
  global shapes
  set conflicts 0
  set n [llength $shapes]
  for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $shapes $i] na la ax1 ay1 ax2 ay2
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
      lassign [lindex $shapes $j] nb lb bx1 by1 bx2 by2
      if {$na eq $nb || $la ne $lb} continue
      if {$ax1 < $bx2 + 0.21 && $bx1 < $ax2 + 0.21 && $ay1 < $by2 + 0.21 && $by1 < $ay2 + 0.21} {
        puts "conflict: $la $na {$ax1 $ay1 $ax2 $ay2} $nb {$bx1 $by1 $bx2 $by2}"
        incr conflicts
      }
    }
  }
  return $conflicts
}

# Places, routes and writes CELL_magic.gds; a conflict leaves ROUTE OK out of the log
proc draw {cell} {
  levels
  place_x
  assign_lanes
  assign_tracks
  place_y

  load $cell
  box values 0 0 0 0
  place_devices
  route
  wells
  label_ports $cell

  select top cell
  puts "size [box values]"
  if {[check_spacing] == 0} {puts "ROUTE OK"}
  gds write ${cell}_magic.gds
}
