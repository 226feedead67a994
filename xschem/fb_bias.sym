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
L 4 80 -100 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -100 {}
L 7 -100 -80 -80 -80 {}
T {gp} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=gp dir=in}
L 7 80 -80 100 -80 {}
T {pc} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=pc dir=inout}
L 7 80 -60 100 -60 {}
T {nb} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=nb dir=inout}
L 7 80 -40 100 -40 {}
T {nsu} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=nsu dir=inout}
L 7 80 -20 100 -20 {}
T {y} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=y dir=inout}
L 7 80 0 100 0 {}
T {yb} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=yb dir=out}
L 7 -100 -60 -80 -60 {}
T {vsense} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vsense dir=in}
L 7 -100 -40 -80 -40 {}
T {VREF} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VREF dir=in}
L 7 -100 -20 -80 -20 {}
T {rng} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=rng dir=in}
L 7 -100 0 -80 0 {}
T {pd} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pd dir=in}
L 7 -100 20 -80 20 {}
T {pd_b} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=pd_b dir=in}
L 7 0 -120 0 -100 {}
T {VDD} 5 -98 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 7 0 200 0 220 {}
T {VSS} 5 186 0 0 0.2 0.2 {}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
T {@symname} -80 205 0 0 0.25 0.25 {}
T {@name} -80 -120 0 0 0.25 0.25 {}
L 7 -100 40 -80 40 {}
T {th2} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=th2 dir=in}
L 7 -100 60 -80 60 {}
T {th3} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=th3 dir=in}
L 7 -100 80 -80 80 {}
T {th4} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=th4 dir=in}
L 7 -100 100 -80 100 {}
T {th5} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=th5 dir=in}
L 7 -100 120 -80 120 {}
T {tl2} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=tl2 dir=in}
L 7 -100 140 -80 140 {}
T {tl3} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=tl3 dir=in}
L 7 -100 160 -80 160 {}
T {tl4} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=tl4 dir=in}
L 7 -100 180 -80 180 {}
T {tl5} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=tl5 dir=in}
