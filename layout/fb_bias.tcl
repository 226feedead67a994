# fb_bias layout: OTA bias, boost regulator, comparator and boost target of framebias on IHP SG13G2.
# Run by `make layout` in build/layout; writes fb_bias_magic.gds there.

# Device sizes in um: MOS {w l nf} with w the total width over nf fingers, rhigh {w l},
# MIM {w l}. The three rhigh resistors are folded into series segments of one length
# each (RL six of 45 um, RD four of 37 um, RT five of 37 um), as in the schematic. RT's
# trim segments and its fixed 1.5 LSB piece RTF continue the fold at its grounded end.
set rl   {0.5 45}
set rd   {0.5 37}
set rt   {0.5 37}
set rtf  {0.5 3.34}
set trim {RTT4 {0.5 37} RTT3 {0.5 18.22} RTT2 {0.5 9.06}}
set caps {CT {6 6}}
set dev {
  MTAP {2.8 3.2 1} MTAP2 {2.8 3.2 1} MPRM {0.7 3.2 1} MPRC {4 1 1} MPB {20 1 1} MPD {1 1 1}
  MPSW {1 0.13 1} MPBH {2 0.13 1} MPH {1 0.13 1} MPCH {2 0.13 1} MPTP {1 0.3 1}
  MPCA {1 1 1} MPCB {1 1 1} MYP {1 0.3 1} MPK {0.3 20 1}
  MPTA {2 4 1} MPTR {4 4 1} MPTT {3.6 4 1}
  MND {2 2 1} MNR {2 2 1} MNS {2 2 1} MNCT {2 2 1} MNK {4 2 1} MNTT {3 2 1}
  MA {3 1 1} MB {1 1 1} MNTA {4 1 1} MNTB {4 1 1}
  MNCE {1 8 1} MNCEH {9 8 9} MNTD {6 8 6}
  MNRF {1 0.13 1} MNKF {1 0.13 1} MNY {1 0.13 1} MYN {0.5 0.13 1} MNHY {1 0.13 1}
  MNCEHSW {1 0.13 1} MNCEF {1 0.13 1} MNTF {1 0.13 1}
  MTS {2 0.13 1} MIN {0.5 0.13 1} MIP {1 0.13 1}
}

source [file join [file dirname [info script]] rows.tcl]

proc d {name} {dict get $::dev $name}

# One resistor folded into segments: the ends alternate between the channels, and the
# inner nodes take the resistor's name and their number
proc folded {name first last count size} {
  set prefix [string tolower $name]
  set elements {}
  for {set i 1} {$i <= $count} {incr i} {
    set below [expr {$i % 2 ? "$prefix$i" : "$prefix[expr {$i - 1}]"}]
    set above [expr {$i % 2 ? "$prefix[expr {$i - 1}]" : "$prefix$i"}]
    if {$i == 1} {set above $first}
    if {$i == $count} {
      if {$count % 2} {set below $last} else {set above $last}
    }
    lappend elements [res X$name$i $above $below $size]
  }
  return $elements
}

# Boost target trim below the resistors: the inverter PMOS in their own well, then the
# inverter NMOS and the shorting pairs against the top of the row. The tall ties give the
# row the height of the 2 um switches. Each pair is its range switch and its bit switch,
# mirrored pair by pair so that neighbours share a string node. Inverter inputs and the
# string nodes take the channel above, inverter outputs and the pair gates the one below.
proc trim_row {} {
  set inverters {
    IH 2 th2 sh2  IH 3 th3 sh3  IH 4 th4 sh4
    IL 2 tl2 sl2  IL 3 tl3 sl3  IL 4 tl4 sl4
    IR {} rng rng_b
  }
  set tie [tap nsubdiff VDD d 4.2]
  set pmos [list $tie]
  set nmos {}
  foreach {name bit input output} $inverters {
    lappend pmos [pmos XM${name}P$bit [d MIP] [list VDD:d $output:d] [list $input:u]]
    lappend nmos [nmos XM${name}N$bit [d MIN] [list VSS:d $output:d] [list $input:u]]
  }
  lappend pmos $tie
  row trim nwell_trim 0 $pmos

  set pairs {
    MTH5R {rt3 q5h} rng   MTH5S {q5h g5} th5   MTL5S {g5 q5l} tl5   MTL5R {q5l rt3} rng_b
    MTH4R {g5 q4h} rng    MTH4S {q4h g4} sh4   MTL4S {g4 q4l} sl4   MTL4R {q4l g5} rng_b
    MTH3R {g4 q3h} rng    MTH3S {q3h g3} sh3   MTL3S {g3 q3l} sl3   MTL3R {q3l g4} rng_b
    MTH2R {g3 q2h} rng    MTH2S {q2h g2} sh2   MTL2S {g2 q2l} sl2   MTL2R {q2l g3} rng_b
  }
  set switches {}
  foreach {name cols gate} $pairs {
    lappend switches [nmos X$name [d MTS] [lmap net $cols {string cat $net :u}] [list $gate:d]]
  }

  # the first tie clears the well by half a micron
  set vss [tap psubdiff VSS d]
  overlay trimn trim [concat [list [at XMIRP] [skip 3.2] $vss] $nmos [list $vss] \
    [lrange $switches 0 7] [list $vss] [lrange $switches 8 end] [list $vss]]
}

# Resistors between their dummies, CT, and the bias sinks and comparator logic against the
# top of the row. Short devices branch their gates away from their columns. Jumpers
# beside the dummy take g4 and g2 down to the trim switches. The row starts one skip in,
# so that the dummy stays out of the column of the t jumper in the target row. A skip
# before the RT dummy keeps its VSS pin out of the nsu column of MNTT above.
proc resistor_row {} {
  global rl rd rt rtf trim
  set tall [tap psubdiff VSS u 40]
  row res {} 0 [concat [list [skip 0.2] [res XRDUM1 VSS VSS $rl]] \
    [folded RL l1 nsu 6 $rl] [folded RD cb ct 4 $rd] [folded RT t g5 5 $rt] \
    [list [res XRTT4 g4 g5 [dict get $trim RTT4]] [res XRTT3 g4 g3 [dict get $trim RTT3]] \
      [res XRTT2 g2 g3 [dict get $trim RTT2]] [res XRTF g2 VSS $rtf]] \
    [list [skip 0.3] [res XRDUM2 VSS VSS $rt] [jump g4] [jump g2] [cap CT t VSS] $tall \
      [nmos XMND [d MND] {nb:u VSS:u} {nb:u}] \
      [nmos XMNR [d MNR] {pc:u rf:u} {nb:u}] \
      [nmos XMNRF [d MNRF] {rf:u VSS:u} {pd_b:d}] \
      $tall \
      [nmos XMNK [d MNK] {yk:u kf:u} {nsu:u}] \
      [nmos XMNKF [d MNKF] {kf:u VSS:u} {pd_b:d}] \
      [nmos XMNY [d MNY] {VSS:d y:d} {yk:u}] \
      [nmos XMYN [d MYN] {VSS:d yb:d} {y:u}] \
      $tall]]
  lappend ::topaligned CT XMND XMNR XMNRF XMNK XMNKF XMNY XMYN
}

# Comparator pair and boost target pair, each between dummies, with the nsu sinks and the
# target diode; jumpers take l1, t and yk up to the PMOS row
proc target_row {} {
  row target {} 0 [list [ptap] [jump l1] \
    [nmos XMNS [d MNS] {nsu:d VSS:d} {nsu:d}] \
    [nmos XMNCT [d MNCT] {ct:d VSS:d} {nsu:d}] \
    [ptap] \
    [nmos XMDA [d MA] {VSS:d VSS:d} {VSS:d}] \
    [nmos XMA [d MA] {ca:u ct:d} {vsense:d}] \
    [nmos XMB [d MB] {cb:d y:u} {VREF:d}] \
    [nmos XMDB [d MB] {VSS:d VSS:d} {VSS:d}] \
    [nmos XMNHY [d MNHY] {cb:d ct:d} {yb:u}] \
    [ptap] \
    [nmos XMDTA [d MNTA] {VSS:d VSS:d} {VSS:d}] \
    [nmos XMNTA [d MNTA] {ga:u ts:d} {VREF:d}] \
    [nmos XMNTB [d MNTB] {ts:d VDD:d} {t:d}] \
    [nmos XMDTB [d MNTB] {VSS:d VSS:d} {VSS:d}] \
    [jump t] \
    [nmos XMNTT [d MNTT] {ts:d tf:d} {nsu:d}] \
    [nmos XMNTF [d MNTF] {tf:d VSS:d} {pd_b:u}] \
    [ptap] \
    [nmos XMNTD [d MNTD] {nt:u VSS nt:u VSS nt:u VSS nt:u} {nt:u}] \
    [ptap] [jump yk]]
}

# Comparator load, target mirror between dummies, the park switches of both and the
# comparator's pull-up; nt goes up through the row to the boost sinks
proc target_pmos_row {} {
  row tpmos nwell_low 0 [list [ntap u] \
    [pmos XMPH [d MPH] {l1:d VDD:d} {pd:u}] \
    [pmos XMPCA [d MPCA] {ca:d vc:d} {ca:d}] \
    [pmos XMPCB [d MPCB] {vc:d y:d} {ca:d}] \
    [pmos XMPCH [d MPCH] {vc:d VDD:d} {pd:u}] \
    [ntap u] [skip 1.0] \
    [pmos XMDPA [d MPTA] {VDD:u VDD:u} {VDD:u}] \
    [pmos XMPTA [d MPTA] {ga:d VDD:d} {ga:d}] \
    [pmos XMPTR [d MPTR] {VDD:d t:d} {ga:d}] \
    [pmos XMPTT [d MPTT] {nt:d VDD:d} {ga:d}] \
    [pmos XMDPT [d MPTT] {VDD:u VDD:u} {VDD:u}] \
    [pmos XMPTP [d MPTP] {ga:d VDD:d} {pd_b:u}] \
    [ntap u] [jump nt] \
    [pmos XMPK [d MPK] {yk:d VDD:u} {VSS:d}] \
    [ntap u]]
}

# Boost sinks on the target mirror, with the range switch and the park switch. MNCEH is
# drawn as three parallel parts of three fingers with a substrate tie before each part, so
# that every part of the row's N+ lies within 20 um of a tie (LU.b); LVS merges them.
proc boost_nmos_row {} {
  set part [list [expr {[lindex [d MNCEH] 0] / 3.0}] [lindex [d MNCEH] 1] 3]
  set cols {pb:u ch:d pb:u ch:d}
  row boost {} 0 [list [ptap] \
    [nmos XMNCE [d MNCE] {pb:u cf:d} {nt:d}] \
    [ptap] \
    [nmos XMNCEH1 $part $cols {nt:d}] \
    [ptap] \
    [nmos XMNCEH2 $part $cols {nt:d}] \
    [ptap] \
    [nmos XMNCEH3 $part $cols {nt:d}] \
    [nmos XMNCEHSW [d MNCEHSW] {ch:d cf:d} {rng:u}] \
    [nmos XMNCEF [d MNCEF] {cf:d VSS:d} {pd_b:u}] \
    [ptap]]
}

# Boost source MPB beside its diode MPD, the gp taps between dummies, pc replica and the
# y inverter's pull-up
proc boost_pmos_row {} {
  row bpmos nwell_high 0 [list [ntap d] \
    [pmos XMPD [d MPD] {VDD:u pb:d} {pb:d}] \
    [pmos XMPB [d MPB] {nb:d b1:u} {pb:d}] \
    [pmos XMPSW [d MPSW] {b1:u b0:u} {y:d}] \
    [pmos XMPBH [d MPBH] {b0:u VDD:u} {pd:d}] \
    [ntap u] \
    [pmos XMDTP1 [d MTAP2] {VDD:u VDD:u} {VDD:u}] \
    [pmos XMTAP [d MTAP] {nb:d VDD:u} {gp:d}] \
    [pmos XMTAP2 [d MTAP2] {VDD:u pb:d} {gp:d}] \
    [pmos XMDTP2 [d MTAP2] {VDD:u VDD:u} {VDD:u}] \
    [ntap u] \
    [pmos XMPRM [d MPRM] {VDD:u rx:u} {pc:d}] \
    [pmos XMPRC [d MPRC] {rx:u pc:d} {pc:d}] \
    [pmos XMYP [d MYP] {yb:u VDD:u} {y:d}] \
    [ntap u]]
}

set ports {gp pc nb nsu y yb vsense VREF rng pd pd_b VDD VSS th2 th3 th4 th5 tl2 tl3 tl4 tl5}

set order {VREF VSS vsense pd gp VDD nb pd_b pc rng nsu yb y th2 th3 th4 th5 tl2 tl3 tl4 tl5}

set sensitive {gp pc nb nsu vsense VREF t ga nt ct cb}

trim_row
resistor_row
target_row
target_pmos_row
boost_nmos_row
boost_pmos_row

set lane_ports 1
set cellprefix fb_bias_
draw fb_bias
quit -noprompt
