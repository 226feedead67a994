v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 220 {}
L 4 80 220 -80 220 {}
L 4 -80 220 -80 -100 {}
L 7 -100 -80 -80 -80 {}
T {VREF} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VREF dir=in}
L 7 -100 -60 -80 -60 {}
T {vfb} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vfb dir=in}
L 7 80 -80 100 -80 {}
T {gp} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=gp dir=out}
L 7 80 -60 100 -60 {}
T {dref} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=dref dir=inout}
L 7 80 -40 100 -40 {}
T {nd} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=nd dir=inout}
L 7 -100 -40 -80 -40 {}
T {nb} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=nb dir=in}
L 7 -100 20 -80 20 {}
T {nsu} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=nsu dir=in}
L 7 -100 80 -80 80 {}
T {y} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=y dir=in}
L 7 -100 60 -80 60 {}
T {yb} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=yb dir=in}
L 7 -100 -20 -80 -20 {}
T {rng} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=rng dir=in}
L 7 -100 0 -80 0 {}
T {rng_b} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=rng_b dir=in}
L 7 -100 40 -80 40 {}
T {pd_b} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=pd_b dir=in}
L 7 0 -120 0 -100 {}
T {VDD} 5 -98 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 7 0 220 0 240 {}
T {VSS} 5 206 0 0 0.2 0.2 {}
B 5 -2.5 237.5 2.5 242.5 {name=VSS dir=inout}
T {@symname} -80 225 0 0 0.25 0.25 {}
T {@name} -80 -120 0 0 0.25 0.25 {}
L 4 80 -20 100 -20 {}
T {th0} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=th0 dir=in}
L 4 80 0 100 0 {}
T {th1} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=th1 dir=in}
L 4 80 20 100 20 {}
T {th2} 75 14 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=th2 dir=in}
L 4 80 40 100 40 {}
T {th3} 75 34 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=th3 dir=in}
L 4 80 60 100 60 {}
T {th4} 75 54 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=th4 dir=in}
L 4 80 80 100 80 {}
T {th5} 75 74 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=th5 dir=in}
L 4 80 100 100 100 {}
T {tl0} 75 94 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=tl0 dir=in}
L 4 80 120 100 120 {}
T {tl1} 75 114 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=tl1 dir=in}
L 4 80 140 100 140 {}
T {tl2} 75 134 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=tl2 dir=in}
L 4 80 160 100 160 {}
T {tl3} 75 154 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=tl3 dir=in}
L 4 80 180 100 180 {}
T {tl4} 75 174 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=tl4 dir=in}
L 4 80 200 100 200 {}
T {tl5} 75 194 0 1 0.2 0.2 {}
B 5 97.5 197.5 102.5 202.5 {name=tl5 dir=in}
L 4 -100 100 -80 100 {}
T {uh5} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=uh5 dir=out}
L 4 -100 120 -80 120 {}
T {ul5} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ul5 dir=out}
