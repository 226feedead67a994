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
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -80 {}
L 7 -100 -60 -80 -60 {}
T {gp} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=gp dir=in}
L 7 -100 -40 -80 -40 {}
T {pc} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=pc dir=in}
L 7 80 -60 100 -60 {}
T {dref} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=dref dir=out}
L 7 80 -40 100 -40 {}
T {iout1} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=iout1 dir=out}
L 7 80 -20 100 -20 {}
T {iout2} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=iout2 dir=out}
L 7 80 0 100 0 {}
T {iout3} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=iout3 dir=out}
L 7 80 20 100 20 {}
T {iout4} 75 14 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=iout4 dir=out}
L 7 0 -100 0 -80 {}
T {VDD} 5 -78 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 7 0 60 0 80 {}
T {VSS} 5 46 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -80 65 0 0 0.25 0.25 {}
T {@name} -80 -100 0 0 0.25 0.25 {}
