v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -200 0 0 {name=p1 lab=dref}
C {opin.sym} -700 -160 0 0 {name=p2 lab=vsense}
C {ipin.sym} -700 -120 0 0 {name=p3 lab=rng}
C {ipin.sym} -700 -80 0 0 {name=p4 lab=rng_b}
C {iopin.sym} -700 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -700 0 0 0 {name=p6 lab=VSS}
C {iopin.sym} -700 40 0 0 {name=p7 lab=rret}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=R10
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R9
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R8
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R7
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=R6
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R5
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 0 700 0 0 {name=R4
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=R3
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 0 900 0 0 {name=R2
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=R1
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 0 70 0 40 {lab=dref}
C {lab_pin.sym} 0 40 1 0 {name=l7 sig_type=std_logic lab=dref}
N 0 130 0 170 {lab=tap9}
C {lab_pin.sym} 0 170 0 0 {name=l8 sig_type=std_logic lab=tap9}
N 0 230 0 270 {lab=tap8}
C {lab_pin.sym} 0 270 0 0 {name=l9 sig_type=std_logic lab=tap8}
N 0 330 0 370 {lab=tap7}
C {lab_pin.sym} 0 370 0 0 {name=l10 sig_type=std_logic lab=tap7}
N 0 430 0 470 {lab=tap6}
C {lab_pin.sym} 0 470 0 0 {name=l11 sig_type=std_logic lab=tap6}
N 0 530 0 570 {lab=tap5}
C {lab_pin.sym} 0 570 0 0 {name=l12 sig_type=std_logic lab=tap5}
N 0 630 0 670 {lab=tap4}
C {lab_pin.sym} 0 670 0 0 {name=l13 sig_type=std_logic lab=tap4}
N 0 730 0 770 {lab=tap3}
C {lab_pin.sym} 0 770 0 0 {name=l14 sig_type=std_logic lab=tap3}
N 0 830 0 870 {lab=tap2}
C {lab_pin.sym} 0 870 0 0 {name=l15 sig_type=std_logic lab=tap2}
N 0 930 0 970 {lab=tap1}
C {lab_pin.sym} 0 970 0 0 {name=l16 sig_type=std_logic lab=tap1}
N 0 1030 0 1060 {lab=rret}
C {lab_pin.sym} 0 1060 3 0 {name=l17 sig_type=std_logic lab=rret}
C {sg13g2_pr/rhigh.sym} 0 -240 0 0 {name=RD1
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 0 -270 0 -300 {lab=VSS}
C {lab_pin.sym} 0 -300 1 0 {name=l18 sig_type=std_logic lab=VSS}
N 0 -210 0 -180 {lab=VSS}
C {lab_pin.sym} 0 -180 3 0 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 1240 0 0 {name=RD2
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 0 1210 0 1180 {lab=VSS}
C {lab_pin.sym} 0 1180 1 0 {name=l20 sig_type=std_logic lab=VSS}
N 0 1270 0 1300 {lab=VSS}
C {lab_pin.sym} 0 1300 3 0 {name=l21 sig_type=std_logic lab=VSS}
T {Set-resistor return: kept off VSS so that its own current can be read} -700 80 0 0 0.3 0.3 {}
T {Unit w 1u l 81.07u: 120k at tt} -330 520 0 0 0.25 0.25 {}
T {4.4x the area of w 0.5u for the range ratio} -330 540 0 0 0.25 0.25 {}
T {Ten units make 1.2M range} -330 560 0 0 0.25 0.25 {}
T {Dummy: end unit sees neighbours} -330 -250 0 0 0.25 0.25 {}
T {Dummy: end unit sees neighbours} -330 1230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1020 170 1020 140 {lab=dref}
C {lab_pin.sym} 1020 140 1 0 {name=l22 sig_type=std_logic lab=dref}
N 1020 230 1020 260 {lab=tap1}
C {lab_pin.sym} 1020 260 3 0 {name=l23 sig_type=std_logic lab=tap1}
N 980 200 950 200 {lab=rng}
C {lab_pin.sym} 950 200 0 0 {name=l24 sig_type=std_logic lab=rng}
N 1020 200 1130 200 {lab=VSS}
C {lab_pin.sym} 1130 200 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 520 0 0 {name=MP1
l=0.2u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1020 490 1020 460 {lab=dref}
C {lab_pin.sym} 1020 460 1 0 {name=l26 sig_type=std_logic lab=dref}
N 1020 550 1020 580 {lab=tap1}
C {lab_pin.sym} 1020 580 3 0 {name=l27 sig_type=std_logic lab=tap1}
N 980 520 950 520 {lab=rng_b}
C {lab_pin.sym} 950 520 0 0 {name=l28 sig_type=std_logic lab=rng_b}
N 1020 520 1130 520 {lab=VDD}
C {lab_pin.sym} 1130 520 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {L 0.13u: least off leak} 1040 250 0 0 0.2 0.2 {}
T {W 10u L 0.2u: Ron 4.2k at ss} 1040 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1620 170 1620 140 {lab=tap1}
C {lab_pin.sym} 1620 140 1 0 {name=l30 sig_type=std_logic lab=tap1}
N 1620 230 1620 260 {lab=vsense}
C {lab_pin.sym} 1620 260 3 0 {name=l31 sig_type=std_logic lab=vsense}
N 1580 200 1550 200 {lab=rng}
C {lab_pin.sym} 1550 200 0 0 {name=l32 sig_type=std_logic lab=rng}
N 1620 200 1730 200 {lab=VSS}
C {lab_pin.sym} 1730 200 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=MP2
l=0.2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1620 490 1620 460 {lab=tap1}
C {lab_pin.sym} 1620 460 1 0 {name=l34 sig_type=std_logic lab=tap1}
N 1620 550 1620 580 {lab=vsense}
C {lab_pin.sym} 1620 580 3 0 {name=l35 sig_type=std_logic lab=vsense}
N 1580 520 1550 520 {lab=rng_b}
C {lab_pin.sym} 1550 520 0 0 {name=l36 sig_type=std_logic lab=rng_b}
N 1620 520 1730 520 {lab=VDD}
C {lab_pin.sym} 1730 520 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 2220 170 2220 140 {lab=dref}
C {lab_pin.sym} 2220 140 1 0 {name=l38 sig_type=std_logic lab=dref}
N 2220 230 2220 260 {lab=vsense}
C {lab_pin.sym} 2220 260 3 0 {name=l39 sig_type=std_logic lab=vsense}
N 2180 200 2150 200 {lab=rng_b}
C {lab_pin.sym} 2150 200 0 0 {name=l40 sig_type=std_logic lab=rng_b}
N 2220 200 2330 200 {lab=VSS}
C {lab_pin.sym} 2330 200 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 520 0 0 {name=MP3
l=0.2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 2220 490 2220 460 {lab=dref}
C {lab_pin.sym} 2220 460 1 0 {name=l42 sig_type=std_logic lab=dref}
N 2220 550 2220 580 {lab=vsense}
C {lab_pin.sym} 2220 580 3 0 {name=l43 sig_type=std_logic lab=vsense}
N 2180 520 2150 520 {lab=rng}
C {lab_pin.sym} 2150 520 0 0 {name=l44 sig_type=std_logic lab=rng}
N 2220 520 2330 520 {lab=VDD}
C {lab_pin.sym} 2330 520 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {No DC current: low leak} 1640 250 0 0 0.2 0.2 {}
T {Drives only the OTA gate} 1640 570 0 0 0.2 0.2 {}
T {No DC current: low leak} 2240 250 0 0 0.2 0.2 {}
T {Drives only the OTA gate} 2240 570 0 0 0.2 0.2 {}
T {Bypass dref to tap1, on at rng=1} 920 80 0 0 0.25 0.25 {}
T {Sense tap1, on at rng=1} 1520 80 0 0 0.25 0.25 {}
T {Sense dref, on at rng=0} 2120 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 850 0 0 {name=C1
model=cparasitic
C=20f
spiceprefix=X}
N 1000 820 1000 790 {lab=dref}
C {lab_pin.sym} 1000 790 1 0 {name=l46 sig_type=std_logic lab=dref}
N 1000 880 1000 910 {lab=VSS}
C {lab_pin.sym} 1000 910 3 0 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 850 0 0 {name=C2
model=cparasitic
C=5f
spiceprefix=X}
N 1200 820 1200 790 {lab=tap1}
C {lab_pin.sym} 1200 790 1 0 {name=l48 sig_type=std_logic lab=tap1}
N 1200 880 1200 910 {lab=VSS}
C {lab_pin.sym} 1200 910 3 0 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 850 0 0 {name=C3
model=cparasitic
C=10f
spiceprefix=X}
N 1400 820 1400 790 {lab=vsense}
C {lab_pin.sym} 1400 790 1 0 {name=l50 sig_type=std_logic lab=vsense}
N 1400 880 1400 910 {lab=VSS}
C {lab_pin.sym} 1400 910 3 0 {name=l51 sig_type=std_logic lab=VSS}
T {Wire load: dref and vsense run far} 1000 960 0 0 0.2 0.2 {}
