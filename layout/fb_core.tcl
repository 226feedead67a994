# fb_core layout: OTA, mirror array and set resistor of framebias on IHP SG13G2.
# Run by `make layout` in build/layout; writes fb_core_magic.gds there.

# The MIMs lie over the resistor row, except C_GP, which lies beside the array next to
# its gp tracks. The trim switches and their drivers take two rows below it.

# Device sizes in um: MOS {w l nf} with w the total width over nf fingers, rhigh {w l},
# MIM {w l}. The input pair is drawn as cells of two 8 um fingers, one of each stacked
# device, so that the four devices of a side interleave. Every other device keeps the
# schematic's fingers, since the kit's model is width dependent: two load halves of
# 0.725 um moved nd 12 mV and cost 4 dB of loop gain, and 8 um fingers of the pair carry
# 13% less than one of 16 um at the same bias.
set unit    {7 3.2 1}
set casc    {20 1 2}
set rhigh   {1 49.22}
set rfilter {1 81.07}
set rz      {1 23.0}
set pair    {16 0.35 2}
set load    {1.45 3.2 1}
set caps {
  CFH {23.49 23.49} CFL {13.16 13.16} CF2 {20.2 20.2} CCH {33.1 33.1} CCL {15.2 15.2}
  CGP {25.8 25.8}
  CTH0 {4.37 4.37} CTH1 {6.21 6.21} CTH2 {8.8 8.8} CTH3 {12.47 12.47} CTH4 {17.65 17.65}
  CTH5 {24.83 24.83}
  CTL0 {3.9 3.9} CTL1 {5.54 5.54} CTL2 {7.86 7.86} CTL3 {11.13 11.13} CTL4 {15.77 15.77}
  CTL5 {22.18 22.18}
}
set ota {
  MT1 {2.4 2 1}  MT2 {0.3 2 1}   MT2SW {2 0.13 1} MLIM {10 2 1} MLIM2 {30 2 1}
  MLSW {4 0.13 1} MFT {4 0.13 1} MFBYPN {2 0.13 1} MFBYPP {10 0.2 2}
  MFBYPBN {1 0.13 1} MFBYPBP {2 0.13 1} MDCL {3 1 1}
  swn {0.5 0.13 1} swp {1 0.13 1} MCCSWN {1 0.13 1} MCCSWP {2 0.13 1}
  MCB {4 0.13 4}
}
set rset {
  MN1 {2 0.13 1} MP1 {10 0.2 2} MN2 {0.5 0.13 1} MP2 {1 0.2 1} MN3 {0.5 0.13 1} MP3 {1 0.2 1}
  MIN {1 0.13 2} MEN {1 0.13 2} MEP {2 0.13 2} MGP {1 0.3 1} MGD {0.5 0.13 1}
  MSH {48 0.13 6} MSL {6 0.13 1} MSBH {6 0.13 1}
}
set segments {
  XRH0 {1 3.91} XRH1 {1 3.91} XRH2 {1 3.91} XRH3 {1 7.93} XRH4 {1 15.96} XRH5 {1 31.64}
  XRL0 {1 9.98} XRL1 {1 20.06} XRL2 {1 40.23} XRL3 {1 80.58} XRL4 {1 80.58} XRL5 {1 79.26}
}

source [file join [file dirname [info script]] rows.tcl]

set array_pitch 3.0

proc ota {name} {dict get $::ota $name}
proc rsw {name} {dict get $::rset $name}
proc seg {name} {dict get $::segments $name}

# Elements at the left edges given, padded with skips; an empty edge follows the element before
proc placed {items} {
  set x 0
  set elements {}
  foreach {left element} $items {
    if {$left ne ""} {
      if {$left < $x - 1e-6} {error "element at $left overlaps the one before, which ends at $x"}
      if {$left > $x + 1e-6} {lappend elements [skip [expr {$left - $x - $::gap}]]}
      set x $left
    }
    lappend elements $element
    set x [expr {$x + [lindex $element 3] + $::gap}]
  }
  return $elements
}

# Trim MIMs stand in columns on the bottom edge of the resistor row with their pins down.
# A column is {left lift name ...} from the bottom up, and a name marked ^ takes its top
# plate's pin up. A MIM above another clears its plate by 1 um, and its branches pass beside
# the pins below, so every pin of the band takes its own place, clear of the row's pins, near
# a quarter of its MIM's width from its centre. A floating bottom plate's wiring stays on
# vref_f in series with its MIM, so the small MIMs take the low places.
# MIMs go into as many overlays as it takes for none to share one with a MIM it overlaps.
proc free_place {x lo hi} {
  for {set step 0} {$step < 400} {incr step} {
    foreach sign {1 -1} {
      set candidate [expr {round(($x + $sign * $step * 0.05) * 100) / 100.0}]
      if {$candidate < $lo || $candidate > $hi} continue
      set clear 1
      foreach other $::taken {if {abs($other - $candidate) < 0.46} {set clear 0; break}}
      foreach other $::placed_pins {if {abs($other - $candidate) < 0.42} {set clear 0; break}}
      if {$clear} {
        lappend ::placed_pins $candidate
        return $candidate
      }
    }
  }
  error "no place for a pin near $x"
}

proc stacks {columns} {
  set items {}
  foreach column $columns {
    set names [lassign $column left lift]
    foreach name $names {
      set up [string match *^ $name]
      set name [string trimright $name ^]
      lassign [dict get $::caps $name] w l
      lassign [dict get $::plates $name] top bottom
      set element [cap $name $top $bottom d]
      if {$up} {
        lset element 5 1 1 u
        lset element 5 1 3 [expr {-[lindex $element 5 1 3]}]
      }
      lset element 4 [expr {[lindex $element 4] + $lift}]
      set cx [expr {$left + [lindex $element 3] / 2.0}]
      set pins {}
      foreach pin [lindex $element 5] reach [list [expr {$w / 2.0 + 0.2}] [expr {$w / 2.0 - 0.82}]] {
        set x [free_place [expr {$cx + [lindex $pin 2]}] [expr {$cx - $reach}] [expr {$cx + $reach}]]
        lappend pins [lreplace $pin 2 2 [expr {$x - $cx}]]
      }
      lset element 5 $pins
      lappend items [list $left $element]
      set lift [expr {$lift + $l + 4.44}]
    }
  }
  set ends {}
  foreach item [lsort -real -index 0 $items] {
    lassign $item left element
    set tier 0
    while {$tier < [llength $ends] && [lindex $ends $tier] > $left + 1e-6} {incr tier}
    if {$tier == [llength $ends]} {lappend ends 0}
    lset ends $tier [expr {$left + [lindex $element 3] + $::gap}]
    dict lappend tiers $tier $left $element
  }
  dict for {tier items} $tiers {overlay trimcap$tier res [placed $items] bottom}
}

set plates {CF2 {f2 VSS}}
foreach bit {0 1 2 3 4 5} {
  dict set plates CTH$bit [list vref_f cbh$bit]
  dict set plates CTL$bit [list vref_f cbl$bit]
}

# Set resistor with XR1 at the centre of its units, then the trim segments between the
# dummies of the group: the 5 uA segments from h6 down to rret (four and two pieces in
# parallel for the two least bits) and the 0.5 uA segments from l6 down to tap1. Every node that a switch
# reaches ends at the bottom edge; where two segments meet at the top a jumper takes the
# node down. RZ and a tap1 jumper sit at the left end, under C_CL. The VREF filter string
# follows in order between its dummies, with jumpers for f2 and for vref_f, which the trim
# MIMs reach below the row. The tail limiters keep their single fingers of 10 and 30 um.
proc resistor_row {} {
  global rz rfilter
  set string [list [res XRD1 VSS VSS] [res XR10 dref tap9] [res XR9 tap8 tap9] [res XR8 tap8 tap7] \
    [res XR7 tap6 tap7] [res XR6 tap6 tap5] [res XR1 tap1 h6] [res XR2 tap2 l6] \
    [res XR3 tap2 tap3] [res XR4 tap4 tap3] [res XR5 tap4 tap5]]
  set high [list [res XRH5 h5 h6 [seg XRH5]] [jump h5] [res XRH4 h5 h4 [seg XRH4]] \
    [res XRH3 h3 h4 [seg XRH3]] [jump h3] [res XRH2 h3 h2 [seg XRH2]] \
    [res XRH1A h1 h2 [seg XRH1]] [res XRH1B h1 h2 [seg XRH1]] [jump h1]]
  foreach piece {A B C D} {lappend high [res XRH0$piece h1 rret [seg XRH0]]}
  set low [list [res XRL5D l5c l6 [seg XRL5]] [res XRL5C l5c l5b [seg XRL5]] \
    [res XRL5B l5a l5b [seg XRL5]] [res XRL5A l5a l5 [seg XRL5]] [res XRL4B l4a l5 [seg XRL4]] \
    [res XRL4A l4a l4 [seg XRL4]] [res XRL3 l3 l4 [seg XRL3]] [jump l3] [res XRL2 l3 l2 [seg XRL2]] \
    [res XRL1 l1 l2 [seg XRL1]] [jump l1] [res XRL0 l1 tap1 [seg XRL0]] [res XRD2 VSS VSS]]
  set filter [list [jump vref_f] [res XRFD1 VSS VSS $rfilter] [res XRF10 vref_f f10 $rfilter] \
    [res XRF9 f9 f10 $rfilter] [res XRF8 f9 f8 $rfilter] [res XRF7 f7 f8 $rfilter] \
    [res XRF6 f7 f6 $rfilter] [res XRF5 f5 f6 $rfilter] [res XRF4 f5 f4 $rfilter] \
    [res XRF3 f3 f4 $rfilter] [res XRF2 f3 f2 $rfilter] [res XRF1 VREF f2 $rfilter] \
    [res XRFD2 VSS VSS $rfilter] [jump f2]]
  set limiters [list [nmos XMLIM [ota MLIM] {ft fl} {nsu:u}] [tap psubdiff VSS d 30] \
    [nmos XMLIM2 [ota MLIM2] {ft fl2} {nsu:u}]]
  set elements [concat [list [res XRZ gp gpc $rz {u u}] [jump tap1]] $string $high $low $filter $limiters]
  row res {} 0 $elements
  lappend ::topaligned XRZ
  set ::taken {}
  set ::placed_pins {}
  set x 0
  foreach element $elements {
    foreach pin [lindex $element 5] {lappend ::taken [expr {$x + [lindex $element 3] / 2.0 + [lindex $pin 2]}]}
    set x [expr {$x + [lindex $element 3] + $::gap}]
  }

  # C_CL and C_CH over the set resistor and C_FH and C_FL over the filter, pins up; below
  # them the trim MIMs and C_F2, which keeps its pins down on f2's track
  set tops [placed [list 0 [cap CCL cc2 gpc] 17.3 [cap CCH dref gpc] 79.4 [cap CFH vref_f VSS] \
    105.0 [cap CFL cf2 VSS]]]
  overlay mim res $tops
  stacks {
    {37.93 0 CTH3}
    {52.5 0 CTH5 CTL5 CTH4^}
    {79.5 0 CTL0}
    {85.5 0 CTH0}
    {91.97 0 CTL1}
    {79.5 9.98 CF2 CTL4}
    {108.2 0 CTH1 CTL2 CTH2 CTL3}
  }
}

# Trim switches below their segments. The channel between the rows takes branches from both
# sides, so a switch sits right of its own nodes, under nodes nearer rret than its own, and
# clear of the dummies' VSS pins: any other order would need two branches of one column to
# cross. The MIM switches are one stack a bit (cbh, rng, th, VSS, tl, rng_b, cbl). Each
# gate's output jumps through its row to the switch gates; its PMOS lies in the row below,
# centred so that its first gate lines up with the NMOS's, and the rows keep one pitch.

# Switch drivers: NOR of the bit and the range's disable, the PMOS sources on the range's header
proc driver {bank bit} {
  set side [string toupper $bank]
  set in [expr {$bit == 5 ? "u${bank}5" : "t$bank$bit"}]
  set out s$bank$bit
  list [nmos XMI${side}N$bit [rsw MIN] [list VSS $out VSS] [list $in disable_$bank]] \
    [pmos XMI${side}P$bit [ota swp] [list $out:d v$bank:d] [list $in:u]] $out
}

# Sign bits for the MIM banks and the switch drivers of bit 5
proc inverter {bank} {
  set side [string toupper $bank]
  list [nmos XMIU${side}N [ota swn] [list u${bank}5 VSS] [list t${bank}5]] \
    [pmos XMIU${side}P [ota swp] [list u${bank}5:d VDD:d] [list t${bank}5:u]] u${bank}5
}

# disable_h and disable_l; the node between the series NMOS takes no pin
proc nand {bank} {
  set side [string toupper $bank]
  set range [expr {$bank eq "h" ? "rng" : "rng_b"}]
  set out disable_$bank
  set lower [nmos XME${side}N [rsw MEN] [list $out e$bank VSS] [list pd_b $range]]
  lset lower 5 [lsearch -all -inline -not -index 0 [lindex $lower 5] e$bank]
  list $lower [pmos XME${side}P [rsw MEP] [list $out:d VDD:d $out:d] [list pd_b:u $range:u]] $out
}

proc header {bank} {
  pmos XMG[string toupper $bank]P [rsw MGP] [list v$bank:d VDD:d] [list disable_$bank:u]
}

proc first_gate {element} {
  lindex [lsearch -inline -index 4 [lindex $element 5] gate] 2
}

# Next free left edge after a gate placed at left; every gate's PMOS starts the same way
# left of its NMOS
proc after_gate {left gate} {
  lassign [gate_place $left $gate] pleft jump
  expr {$jump + 0.2 + $::gap + $left - $pleft}
}

# NMOS left, PMOS left and jump left of a gate whose NMOS starts at left
proc gate_place {left gate} {
  lassign $gate lower upper
  set centre [expr {$left + [lindex $lower 3] / 2.0}]
  set pleft [expr {$centre + [first_gate $lower] - [first_gate $upper] - [lindex $upper 3] / 2.0}]
  set jump [expr {max($left + [lindex $lower 3], $pleft + [lindex $upper 3]) + $::gap}]
  list $pleft $jump
}

proc trim_rows {} {
  set items [list 0 [ptap]]
  set left 2.0
  foreach {bank bit} {h 4 h 3 h 2 h 1 h 0 l 4 l 3} {
    set gate [driver $bank $bit]
    lappend items $left @$gate
    set left [after_gate $left $gate]
  }
  lappend items {} [ptap]

  # 5 uA switches and their range switch
  set nodes {h6 h5 h4 h3 h2 h1 rret}
  set left 31.7
  for {set bit 5} {$bit >= 0} {incr bit -1} {
    set drain [lindex $nodes [expr {5 - $bit}]]
    set source [lindex $nodes [expr {6 - $bit}]]
    lappend items $left [nmos XMSH$bit [rsw MSH] [list $drain $source $drain $source $drain $source $drain] \
      [list sh$bit]]
    set left [expr {$left + 4.26}]
  }
  lappend items {} [nmos XMSBH [rsw MSBH] {h6 rret} {rng_b}] {} [ptap]

  # 0.5 uA switches, each left edge the least that its column rule allows
  lappend items 60.37 [nmos XMSL5 [rsw MSL] {l6 l5} {sl5}] 62.08 @[driver l 1]
  foreach {left bit drain source} {67.1 4 l5 l4 71.7 3 l4 l3 73.5 2 l3 l2 77.4 1 l2 l1 79.2 0 l1 tap1} {
    lappend items $left [nmos XMSL$bit [rsw MSL] [list $drain $source] [list sl$bit]]
  }
  set gate [driver l 0]
  lappend items 81.0 @$gate [after_gate 81.0 $gate] @[driver l 2] {} [ptap]

  # MIM switch stacks, then the sign bits' inverters, the drivers of bit 5 and the range disables
  set left 90.76
  foreach bit {5 4 3 0 1 2} {
    set high [expr {$bit == 5 ? "uh5" : "th$bit"}]
    set low [expr {$bit == 5 ? "ul5" : "tl$bit"}]
    lappend items $left [nmos XMCB$bit [ota MCB] [list cbh$bit ch$bit VSS cl$bit cbl$bit] \
      [list rng $high $low rng_b]]
    set left {}
  }
  lappend items {} [ptap]
  set left 112.0
  foreach gate [list [inverter h] [inverter l] [driver h 5] [driver l 5] [nand h] [nand l]] {
    lappend items $left @$gate
    set left [after_gate $left $gate]
  }

  # Header pull-downs after the disables; their drains jump through both rows, right of
  # both devices, to the headers' channel below the PMOS row
  foreach bank {h l} {
    set pull [nmos XMG[string toupper $bank]D [rsw MGD] [list VSS v$bank] [list disable_$bank]]
    lappend items $left $pull
    set left [expr {$left + [lindex $pull 3] + $::gap}]
  }
  set pulls {}
  foreach bank {h l} {
    lappend items $left [jump v$bank]
    lappend pulls $left [jump v$bank]
    set left [expr {$left + 0.2 + $::gap}]
  }
  lappend items {} [ptap]

  # Range headers in the PMOS row, under the 5 uA switches
  set pmos [list 34.0 [ntap d] 35.4 [header h] 38.0 [ntap d] 39.4 [header l] 42.0 [ntap d]]

  # Gates: NMOS and output jump above, PMOS and its jump below, with a well tie at the ends
  # of each group
  set trim {}
  set last -1e9
  foreach {left element} $items {
    if {[string index $element 0] ne "@"} {
      lappend trim $left $element
      continue
    }
    set gate [string range $element 1 end]
    lassign $gate lower upper out
    lassign [gate_place $left $gate] pleft jump
    lappend trim $left $lower $jump [jump $out]
    if {$pleft > $last + $::gap + 1e-6} {
      if {$last > -1e9} {lappend pmos [expr {$last + $::gap}] [ntap d]}
      lappend pmos [expr {$pleft - 0.5 - $::gap}] [ntap d]
    }
    lappend pmos $pleft $upper $jump [jump $out]
    set last [expr {$jump + 0.2}]
  }
  lappend pmos [expr {$last + $::gap}] [ntap d]
  set last [expr {$last + 2 * $::gap + 0.5}]
  foreach {left element} $pulls {
    set left [expr {max($left, $last)}]
    lappend pmos $left $element
    set last [expr {$left + 0.2 + $::gap}]
  }

  row tpmos nwell_trim 0 [placed [concat {*}[lsort -real -index 0 [lmap {x e} $pmos {list $x $e}]]]]
  row trim {} 0 [placed $trim]
}

proc ota_rows {} {
  global pair load

  # Miller switches and their holds on gpc, dref clamp, set-resistor switches, input pair
  # ABBA of stacks, filter switches, tail and limiter switches. A short device's gate
  # branches away from its columns; jumpers join the NMOS side of a switch to its PMOS
  # partner.
  row nmos {} 0 [list [ptap] \
    [nmos XMCCSWN [ota MCCSWN] {cc2:d dref:d} {rng:u}] \
    [nmos XMCCHOLDN [ota swn] {cc2:d gpc:d} {rng_b:u}] \
    [jump cc2] [jump gpc] \
    [ptap] \
    [jump dref] \
    [nmos XMDCL [ota MDCL] {pd_b:u dref:d} {nsu:d}] \
    [nmos XMN1 [rsw MN1] {dref:d tap1:d} {rng:u}] \
    [nmos XMN2 [rsw MN2] {tap1:d vsense:d} {rng:u}] \
    [nmos XMN3 [rsw MN3] {dref:d vsense:d} {rng_b:u}] \
    [jump tap1] [jump vsense] \
    [ptap] \
    [nmos XM1a $pair {nd stack1 tail} {vfb}] \
    [nmos XM2a $pair {gp stack2 tail} {vref_f}] \
    [nmos XM2b $pair {tail stack2 gp} {vref_f}] \
    [nmos XM1b $pair {tail stack1 nd} {vfb}] \
    [ptap] \
    [at XRF4] \
    [jump vref_f] [jump f2] \
    [nmos XMFBYPN [ota MFBYPN] {f2:d vref_f:d} {rng:u}] \
    [nmos XMFBYPBN [ota MFBYPBN] {f2:d vref_f:d} {yb:u}] \
    [nmos XMCFSWN [ota swn] {cf2:d vref_f:d} {VDD:u}] \
    [nmos XMCFHOLDN [ota swn] {cf2:d VREF:d} {VSS:u}] \
    [jump cf2] [jump VREF] \
    [ptap] \
    [nmos XMT1 [ota MT1] {tail ft:d} {nb:u}] \
    [nmos XMT2 [ota MT2] {tail t2s:d} {nb:u}] \
    [nmos XMT2SW [ota MT2SW] {t2s:d ft:d} {rng:u}] \
    [nmos XMLSW [ota MLSW] {fl2:d fl:d} {yb:u}] \
    [nmos XMFT [ota MFT] {fl:d VSS:d} {pd_b:u}] \
    [ptap]]

  # PMOS switches, load over the pair
  row pmos nwell 0 [list [ntap u] \
    [pmos XMCCSWP [ota MCCSWP] {cc2:d dref:d} {rng_b:u}] \
    [pmos XMCCHOLDP [ota swp] {cc2:d gpc:d} {rng:u}] \
    [ntap u] \
    [pmos XMP1 [rsw MP1] {tap1:d dref:d tap1:d} {rng_b:u}] \
    [pmos XMP2 [rsw MP2] {vsense:d tap1:d} {rng_b:u}] \
    [pmos XMP3 [rsw MP3] {vsense:d dref:d} {rng:u}] \
    [ntap u] \
    [pmos XMLOAD1 $load {nd:d VDD} {nd}] \
    [pmos XMLOAD2 $load {VDD gp:d} {nd}] \
    [ntap u] \
    [at XMFBYPN] \
    [pmos XMFBYPP [ota MFBYPP] {f2:d vref_f:d f2:d} {rng_b:u}] \
    [pmos XMFBYPBP [ota MFBYPBP] {f2:d vref_f:d} {y:u}] \
    [pmos XMCFSWP [ota swp] {cf2:d vref_f:d} {VSS:u}] \
    [pmos XMCFHOLDP [ota swp] {cf2:d VREF:d} {VDD:u}] \
    [ntap u]]
}

# taps between the array units keep every P+ area close to a well tie
proc array_row {dir elements} {
  set row {}
  foreach element $elements {lappend row [ntap $dir] $element}
  lappend row [ntap $dir]
}

proc dummy_row {dir} {
  set row {}
  for {set i 0} {$i < 7} {incr i} {lappend row [pmos XMDR$dir$i $::unit [list VDD:$dir VDD:$dir] VDD:$dir]}
  array_row $dir $row
}

# Unit halves common-centroid in u2 and u1, each cascode beside one half, dummies all
# round. LVS drops the dummies beyond the schematic's six, since every pin is on VDD.
proc array_rows {} {
  global unit casc array_pitch
  row u0 array $array_pitch [dummy_row u]
  row u2 array $array_pitch [array_row d [list \
    [pmos XMDM3 $unit {VDD:d VDD:d} {VDD}] \
    [pmos XM42 $unit {s4 VDD:d} {gp}] [pmos XM32 $unit {s3 VDD:d} {gp}] \
    [pmos XM22 $unit {s2 VDD:d} {gp}] [pmos XM12 $unit {s1 VDD:d} {gp}] \
    [pmos XMR2 $unit {sr VDD:d} {gp}] \
    [pmos XMDM4 $unit {VDD:d VDD:d} {VDD}]]]
  row casc array $array_pitch [array_row u [list \
    [pmos XMDC1 $casc {VDD VDD VDD} {VDD:u}] \
    [pmos XMCR $casc {dref:d sr:ud dref:d} {pc}] [pmos XMC1 $casc {iout1:d s1:ud iout1:d} {pc}] \
    [pmos XMC2 $casc {iout2:d s2:ud iout2:d} {pc}] [pmos XMC3 $casc {iout3:d s3:ud iout3:d} {pc}] \
    [pmos XMC4 $casc {iout4:d s4:ud iout4:d} {pc}] \
    [pmos XMDC2 $casc {VDD VDD VDD} {VDD:u}]]]
  row u1 array $array_pitch [array_row u [list \
    [pmos XMDM1 $unit {VDD VDD} {VDD:u}] \
    [pmos XMR1 $unit {sr:d VDD} {gp:u}] [pmos XM11 $unit {s1:d VDD} {gp:u}] \
    [pmos XM21 $unit {s2:d VDD} {gp:u}] [pmos XM31 $unit {s3:d VDD} {gp:u}] \
    [pmos XM41 $unit {s4:d VDD} {gp:u}] \
    [pmos XMDM2 $unit {VDD VDD} {VDD:u}]]]
  row u3 array $array_pitch [dummy_row d]

  # C_GP beside the array with its pins down on the gp track of u2's gates; its top plate is gp
  overlay gpcap u2 [list [skip [expr {15 * $array_pitch}]] [cap CGP gp VDD d]] bottom
}

set ports {VREF iout1 iout2 iout3 iout4 gp pc nd nb nsu y yb vsense vfb rng rng_b pd_b VDD VSS rret
  th0 th1 th2 th3 th4 th5 tl0 tl1 tl2 tl3 tl4 tl5}

set order {VREF yb vref_f VSS dref rng gp VDD nd pd_b cc2 nb cf2 nsu vsense rng_b tap1 pc y iout1 iout2 iout3
  iout4 rret vfb}

set sensitive {gp gpc dref vref_f vsense nd vfb tap1 cc2 cf2 f2 VREF nsu}

trim_rows
resistor_row
ota_rows
array_rows

set lane_ports 1
set cellprefix fb_core_
draw fb_core
quit -noprompt
