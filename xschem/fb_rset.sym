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
L 4 0 60 0 80 {}
T {VSS} 4 46 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 100 40 120 40 {}
T {rret} 95 34 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=rret dir=inout}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
T {@symname} -90 85 0 0 0.3 0.3 {}
T {@name} -100 -90 0 0 0.25 0.25 {}
