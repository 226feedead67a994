v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -180 -100 -180 {}
T {PD} -95 -186 0 0 0.2 0.2 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=PD dir=in}
L 4 -120 -140 -100 -140 {}
T {RANGE} -95 -146 0 0 0.2 0.2 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=RANGE dir=in}
L 4 100 -180 120 -180 {}
T {pdi} 95 -186 0 1 0.2 0.2 {}
B 5 117.5 -182.5 122.5 -177.5 {name=pdi dir=out}
L 4 100 -140 120 -140 {}
T {pd_b} 95 -146 0 1 0.2 0.2 {}
B 5 117.5 -142.5 122.5 -137.5 {name=pd_b dir=out}
L 4 100 -100 120 -100 {}
T {rng} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=rng dir=out}
L 4 100 -60 120 -60 {}
T {rng_b} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=rng_b dir=out}
L 4 100 -20 120 -20 {}
T {gp} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=gp dir=inout}
L 4 100 20 120 20 {}
T {pc} 95 14 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=pc dir=inout}
L 4 100 60 120 60 {}
T {nd} 95 54 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=nd dir=inout}
L 4 100 100 120 100 {}
T {y} 95 94 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=y dir=inout}
L 4 100 140 120 140 {}
T {nb} 95 134 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=nb dir=inout}
L 4 100 180 120 180 {}
T {nsu} 95 174 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=nsu dir=inout}
L 4 0 -240 0 -220 {}
T {VDD} 4 -218 0 0 0.2 0.2 {}
B 5 -2.5 -242.5 2.5 -237.5 {name=VDD dir=inout}
L 4 0 220 0 240 {}
T {VSS} 4 206 0 0 0.2 0.2 {}
B 5 -2.5 237.5 2.5 242.5 {name=VSS dir=inout}
L 4 -100 -220 100 -220 {}
L 4 100 -220 100 220 {}
L 4 100 220 -100 220 {}
L 4 -100 220 -100 -220 {}
T {@symname} -90 245 0 0 0.3 0.3 {}
T {@name} -100 -250 0 0 0.25 0.25 {}
