# fb_pd layout: PD and RANGE inverters and the park switches of framebias on IHP SG13G2.
# Run by `make layout` in build/layout; writes fb_pd_magic.gds and fb_pd.pins there.

# Device sizes in um: {w l nf}
set inverter_p {2 0.3 1}
set inverter_n {0.5 0.13 1}
set park_gp    {2 0.3 1}
set park_p     {1 0.3 1}
set park_n     {0.5 0.13 1}

source [file join [file dirname [info script]] rows.tcl]

# Inverters with each PMOS over its NMOS. The short devices' gates branch away from their
# diffusion, so the gates share the middle channel and each output joins its two halves on
# its lane. The park switches send gp, pc and nd to the VDD channel and nb, nsu and y to
# the VSS channel.
row nmos {} 0 [list [ptap] \
  [nmos XMN1 $inverter_n {pd_b:d VSS:d} {PD:u}] \
  [nmos XMN2 $inverter_n {pdi:d VSS:d} {pd_b:u}] \
  [nmos XMN3 $inverter_n {rng_b:d VSS:d} {RANGE:u}] \
  [nmos XMN4 $inverter_n {rng:d VSS:d} {rng_b:u}] \
  [ptap] \
  [nmos XMN8 $park_n {y:d VSS:d} {pdi:u}] \
  [nmos XMN9 $park_n {nb:d VSS:d} {pdi:u}] \
  [nmos XMN10 $park_n {nsu:d VSS:d} {pdi:u}] \
  [ptap]]

row pmos nwell 0 [list [ntap u] \
  [at XMN1] [pmos XMP1 $inverter_p {pd_b:u VDD:u} {PD:d}] \
  [at XMN2] [pmos XMP2 $inverter_p {pdi:u VDD:u} {pd_b:d}] \
  [at XMN3] [pmos XMP3 $inverter_p {rng_b:u VDD:u} {RANGE:d}] \
  [at XMN4] [pmos XMP4 $inverter_p {rng:u VDD:u} {rng_b:d}] \
  [ntap u] \
  [pmos XMP5 $park_gp {gp:u VDD:u} {pd_b:d}] \
  [pmos XMP6 $park_p {pc:u VDD:u} {pd_b:d}] \
  [pmos XMP7 $park_p {nd:u VDD:u} {pd_b:d}] \
  [ntap u]]

set ports {PD RANGE pdi pd_b rng rng_b gp pc nd y nb nsu VDD VSS}

set order {VDD gp VSS pc PD nd RANGE nb rng nsu pdi y pd_b rng_b}

set sensitive {gp pc nd nb nsu}

set lane_ports 1
set cellprefix fb_pd_
draw fb_pd
quit -noprompt
