# framebias macro: fb_pd, fb_bias and fb_core side by side, joined in one channel below them.
# Run by `make layout` in build/layout after the three blocks; writes framebias_magic.gds,
# framebias.lef and framebias.pins there.

source [file join [file dirname [info script]] rows.tcl]

# The blocks keep their layers exactly as written, rhigh markers included
gds readonly true
foreach cell {fb_pd fb_bias fb_core} {gds read $cell.gds}

# Every block's pins lie on its bottom edge. The loop closes here (vfb on vsense) and the
# set resistor returns to VSS; the bias tap side sits next to the core's gp lane.
set space 3.0
row blocks {} 0 [list \
  [block XPD fb_pd] [skip $space] \
  [block XBIAS fb_bias] [skip $space] \
  [block XCORE fb_core {vfb vsense rret VSS iout1 IOUT1 iout2 IOUT2 iout3 IOUT3 iout4 IOUT4}]]
set bottomaligned {XPD XBIAS XCORE}

set ports {VDD VSS VREF PD RANGE IOUT1 IOUT2 IOUT3 IOUT4}

set order {VDD VREF VSS PD RANGE IOUT1 IOUT2 IOUT3 IOUT4}

set sensitive {gp nd nb nsu pc vsense VREF}

set edge_ports 1
draw framebias
lef write framebias.lef -hide
quit -noprompt
