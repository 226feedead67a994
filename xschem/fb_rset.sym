v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 100 -20 120 -20 {}
T {dref} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=dref dir=inout}
L 4 100 20 120 20 {}
T {vsense} 95 14 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vsense dir=out}
L 4 -120 -20 -100 -20 {}
T {rng} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=rng dir=in}
L 4 -120 20 -100 20 {}
T {rng_b} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=rng_b dir=in}
L 4 0 -80 0 -60 {}
T {VDD} 4 -58 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 320 0 340 {}
T {VSS} 4 306 0 0 0.2 0.2 {}
B 5 -2.5 337.5 2.5 342.5 {name=VSS dir=inout}
L 4 100 40 120 40 {}
T {rret} 95 34 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=rret dir=inout}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 320 {}
L 4 100 320 -100 320 {}
L 4 -100 320 -100 -60 {}
T {@symname} -90 345 0 0 0.3 0.3 {}
T {@name} -100 -90 0 0 0.25 0.25 {}
L 4 -120 80 -100 80 {}
T {th0} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=th0 dir=in}
L 4 -120 100 -100 100 {}
T {th1} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=th1 dir=in}
L 4 -120 120 -100 120 {}
T {th2} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=th2 dir=in}
L 4 -120 140 -100 140 {}
T {th3} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=th3 dir=in}
L 4 -120 160 -100 160 {}
T {th4} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=th4 dir=in}
L 4 -120 180 -100 180 {}
T {th5} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=th5 dir=in}
L 4 -120 200 -100 200 {}
T {tl0} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=tl0 dir=in}
L 4 -120 220 -100 220 {}
T {tl1} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=tl1 dir=in}
L 4 -120 240 -100 240 {}
T {tl2} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=tl2 dir=in}
L 4 -120 260 -100 260 {}
T {tl3} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=tl3 dir=in}
L 4 -120 280 -100 280 {}
T {tl4} -95 274 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=tl4 dir=in}
L 4 -120 300 -100 300 {}
T {tl5} -95 294 0 0 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=tl5 dir=in}
L 4 100 60 120 60 {}
T {pd_b} 95 54 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=pd_b dir=in}
L 4 100 80 120 80 {}
T {uh5} 95 74 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=uh5 dir=in}
L 4 100 100 120 100 {}
T {ul5} 95 94 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=ul5 dir=in}
