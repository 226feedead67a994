# fb_core layout: OTA, mirror array and set resistor of framebias on IHP SG13G2.
# Run by `make layout` in build/layout; writes fb_core_magic.gds there.

# The MIMs lie over the resistor row, except C_GP, which lies beside the array next to
# its gp tracks.

# Device sizes in um: MOS {w l nf} with w the total width over nf fingers, rhigh {w l},
# MIM {w l}. The input pair is drawn as cells of two 8 um fingers, one of each stacked
# device, so that the four devices of a side interleave. Every other device keeps the
# schematic's fingers, since the kit's model is width dependent: two load halves of
# 0.725 um moved nd 12 mV and cost 4 dB of loop gain, and 8 um fingers of the pair carry
# 13% less than one of 16 um at the same bias.
set unit   {7 3.2 1}
set casc   {20 1 2}
set rhigh  {1 81.07}
set rz     {1 20.2}
set pair   {16 0.35 2}
set load   {1.45 3.2 1}
set caps   {CFH {34.2 34.2} CFL {7 7} CF2 {20.2 20.2} CCH {33.1 33.1} CCL {15.2 15.2} CGP {25.8 25.8}}
set ota {
  MT1 {2.4 2 1}  MT2 {0.3 2 1}   MT2SW {2 0.13 1} MLIM {10 2 1} MLIM2 {30 2 1}
  MLSW {4 0.13 1} MFT {4 0.13 1} MFBYPN {2 0.13 1} MFBYPP {10 0.2 2}
  MFBYPBN {1 0.13 1} MFBYPBP {2 0.13 1} MDCL {3 1 1}
  swn {0.5 0.13 1} swp {1 0.13 1} MCCSWN {1 0.13 1} MCCSWP {2 0.13 1}
}
set rset {MN1 {2 0.13 1} MP1 {10 0.2 2} MN2 {0.5 0.13 1} MP2 {1 0.2 1} MN3 {0.5 0.13 1} MP3 {1 0.2 1}}

source [file join [file dirname [info script]] rows.tcl]

set array_pitch 3.0

proc ota {name} {dict get $::ota $name}
proc rsw {name} {dict get $::rset $name}

# Set resistor with XR1 at the centre of its units and RZ beside it, under C_CH; the VREF
# filter string in order under C_FH. Both strings keep their dummies at their ends, and a
# jumper beside each takes tap1 or f2 up through the row. The tail limiters keep their
# single fingers of 10 and 30 um in the free column under C_FL. C_F2 lies under C_FH with
# its pins down, where f2 already has a track.
proc resistor_row {} {
  global caps rz
  foreach name {CCL CCH CFH CFL} {dict set span $name [expr {[lindex [dict get $caps $name] 0] + 1.2}]}
  row res {} 0 [concat [list [skip [dict get $span CCL]]] \
    [centred [dict get $span CCH] [list [res XRZ gp gpc $rz {u u}] [jump tap1] \
      [res XRD1 VSS VSS] [res XR10 dref tap9] [res XR9 tap8 tap9] [res XR8 tap8 tap7] \
      [res XR7 tap6 tap7] [res XR6 tap6 tap5] [res XR1 rret tap1] [res XR2 tap2 tap1] \
      [res XR3 tap2 tap3] [res XR4 tap4 tap3] [res XR5 tap4 tap5] [res XRD2 VSS VSS]]] \
    [centred [dict get $span CFH] [list \
      [res XRFD1 VSS VSS] [res XRF10 vref_f f10] [res XRF9 f9 f10] [res XRF8 f9 f8] \
      [res XRF7 f7 f8] [res XRF6 f7 f6] [res XRF5 f5 f6] [res XRF4 f5 f4] [res XRF3 f3 f4] \
      [res XRF2 f3 f2] [res XRF1 VREF f2] [res XRFD2 VSS VSS] [jump f2]]] \
    [centred [dict get $span CFL] [list [nmos XMLIM [ota MLIM] {ft fl} {nsu:u}] \
      [tap psubdiff VSS d 30] [nmos XMLIM2 [ota MLIM2] {ft fl2} {nsu:u}]]]]
  lappend ::topaligned XRZ
  overlay mim res [list [cap CCL cc2 gpc] [cap CCH dref gpc] [cap CFH vref_f VSS] [cap CFL cf2 VSS]]
  overlay mimlow res [list [at XRF7] [cap CF2 f2 VSS d]] bottom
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
    [nmos XMCFSWN [ota swn] {cf2:d vref_f:d} {rng_b:u}] \
    [nmos XMCFHOLDN [ota swn] {cf2:d VREF:d} {rng:u}] \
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
    [pmos XMCFSWP [ota swp] {cf2:d vref_f:d} {rng:u}] \
    [pmos XMCFHOLDP [ota swp] {cf2:d VREF:d} {rng_b:u}] \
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

set ports {VREF iout1 iout2 iout3 iout4 gp pc nd nb nsu y yb vsense vfb rng rng_b pd_b VDD VSS rret}

set order {VREF yb vref_f VSS dref rng gp VDD nd pd_b cc2 nb cf2 nsu vsense rng_b tap1 pc y}

set sensitive {gp gpc dref vref_f vsense nd vfb tap1 cc2 cf2 f2 VREF nsu}

resistor_row
ota_rows
array_rows

set lane_ports 1
set cellprefix fb_core_
draw fb_core
quit -noprompt
