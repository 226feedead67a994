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
l=49.22e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R9
w=1e-6
l=49.22e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R8
w=1e-6
l=49.22e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R7
w=1e-6
l=49.22e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=R6
w=1e-6
l=49.22e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R5
w=1e-6
l=49.22e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 0 700 0 0 {name=R4
w=1e-6
l=49.22e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=R3
w=1e-6
l=49.22e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 0 900 0 0 {name=R2
w=1e-6
l=49.22e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=R1
w=1e-6
l=49.22e-6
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
N 0 930 0 950 {lab=l6}
C {lab_pin.sym} 0 950 0 1 {name=lt2000 sig_type=std_logic lab=l6}
C {lab_pin.sym} 0 970 0 0 {name=l16 sig_type=std_logic lab=tap1}
N 0 1030 0 1060 {lab=h6}
C {lab_pin.sym} 0 1060 3 0 {name=l17 sig_type=std_logic lab=h6}
C {sg13g2_pr/rhigh.sym} 0 -240 0 0 {name=RD1
w=1e-6
l=49.22e-6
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
l=49.22e-6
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
T {Unit w 1u l 49.22u: 73k at tt, the design value less the trim} -330 520 0 0 0.25 0.25 {}
T {4.4x the area of w 0.5u for the range ratio} -330 540 0 0 0.25 0.25 {}
T {Ten units and the 0.5 uA trim make the 1.2M range} -330 560 0 0 0.25 0.25 {}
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
C {ipin.sym} -700 120 0 0 {name=p100 lab=th0}
C {ipin.sym} -700 160 0 0 {name=p101 lab=th1}
C {ipin.sym} -700 200 0 0 {name=p102 lab=th2}
C {ipin.sym} -700 240 0 0 {name=p103 lab=th3}
C {ipin.sym} -700 280 0 0 {name=p104 lab=th4}
C {ipin.sym} -700 320 0 0 {name=p105 lab=th5}
C {ipin.sym} -700 360 0 0 {name=p106 lab=tl0}
C {ipin.sym} -700 400 0 0 {name=p107 lab=tl1}
C {ipin.sym} -700 440 0 0 {name=p108 lab=tl2}
C {ipin.sym} -700 480 0 0 {name=p109 lab=tl3}
C {ipin.sym} -700 520 0 0 {name=p110 lab=tl4}
C {ipin.sym} -700 560 0 0 {name=p111 lab=tl5}
T {5 uA trim: 1485 ohm steps, LSB at the grounded end} 2900 -400 0 0 0.3 0.3 {}
T {Bits 0 to 2 from a 3.91u piece, so their ends scale as the string} 2900 -370 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 3000 -200 0 0 {name=RH0A
w=1e-6
l=3.91e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 3000 -230 3000 -250 {lab=rret}
C {lab_pin.sym} 3000 -250 0 1 {name=lt1000 sig_type=std_logic lab=rret}
N 3000 -170 3000 -150 {lab=h1}
C {lab_pin.sym} 3000 -150 0 1 {name=lt1001 sig_type=std_logic lab=h1}
T {Bit 0: four pieces in parallel} 2960 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3200 -200 0 0 {name=RH0B
w=1e-6
l=3.91e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 3200 -230 3200 -250 {lab=rret}
C {lab_pin.sym} 3200 -250 0 1 {name=lt1002 sig_type=std_logic lab=rret}
N 3200 -170 3200 -150 {lab=h1}
C {lab_pin.sym} 3200 -150 0 1 {name=lt1003 sig_type=std_logic lab=h1}
C {sg13g2_pr/rhigh.sym} 3400 -200 0 0 {name=RH0C
w=1e-6
l=3.91e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 3400 -230 3400 -250 {lab=rret}
C {lab_pin.sym} 3400 -250 0 1 {name=lt1004 sig_type=std_logic lab=rret}
N 3400 -170 3400 -150 {lab=h1}
C {lab_pin.sym} 3400 -150 0 1 {name=lt1005 sig_type=std_logic lab=h1}
C {sg13g2_pr/rhigh.sym} 3600 -200 0 0 {name=RH0D
w=1e-6
l=3.91e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 3600 -230 3600 -250 {lab=rret}
C {lab_pin.sym} 3600 -250 0 1 {name=lt1006 sig_type=std_logic lab=rret}
N 3600 -170 3600 -150 {lab=h1}
C {lab_pin.sym} 3600 -150 0 1 {name=lt1007 sig_type=std_logic lab=h1}
C {sg13g2_pr/rhigh.sym} 3800 -200 0 0 {name=RH1A
w=1e-6
l=3.91e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 3800 -230 3800 -250 {lab=h1}
C {lab_pin.sym} 3800 -250 0 1 {name=lt1008 sig_type=std_logic lab=h1}
N 3800 -170 3800 -150 {lab=h2}
C {lab_pin.sym} 3800 -150 0 1 {name=lt1009 sig_type=std_logic lab=h2}
T {Bit 1: two pieces in parallel} 3760 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4000 -200 0 0 {name=RH1B
w=1e-6
l=3.91e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 4000 -230 4000 -250 {lab=h1}
C {lab_pin.sym} 4000 -250 0 1 {name=lt1010 sig_type=std_logic lab=h1}
N 4000 -170 4000 -150 {lab=h2}
C {lab_pin.sym} 4000 -150 0 1 {name=lt1011 sig_type=std_logic lab=h2}
C {sg13g2_pr/rhigh.sym} 4200 -200 0 0 {name=RH2
w=1e-6
l=3.91e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 4200 -230 4200 -250 {lab=h2}
C {lab_pin.sym} 4200 -250 0 1 {name=lt1012 sig_type=std_logic lab=h2}
N 4200 -170 4200 -150 {lab=h3}
C {lab_pin.sym} 4200 -150 0 1 {name=lt1013 sig_type=std_logic lab=h3}
T {Bit 2: one piece} 4160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4400 -200 0 0 {name=RH3
w=1e-6
l=7.93e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 4400 -230 4400 -250 {lab=h3}
C {lab_pin.sym} 4400 -250 0 1 {name=lt1014 sig_type=std_logic lab=h3}
N 4400 -170 4400 -150 {lab=h4}
C {lab_pin.sym} 4400 -150 0 1 {name=lt1015 sig_type=std_logic lab=h4}
T {Bit 3: 8 steps} 4360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4600 -200 0 0 {name=RH4
w=1e-6
l=15.96e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 4600 -230 4600 -250 {lab=h4}
C {lab_pin.sym} 4600 -250 0 1 {name=lt1016 sig_type=std_logic lab=h4}
N 4600 -170 4600 -150 {lab=h5}
C {lab_pin.sym} 4600 -150 0 1 {name=lt1017 sig_type=std_logic lab=h5}
T {Bit 4: 16 steps} 4560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4800 -200 0 0 {name=RH5
w=1e-6
l=31.64e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 4800 -230 4800 -250 {lab=h5}
C {lab_pin.sym} 4800 -250 0 1 {name=lt1018 sig_type=std_logic lab=h5}
N 4800 -170 4800 -150 {lab=h6}
C {lab_pin.sym} 4800 -150 0 1 {name=lt1019 sig_type=std_logic lab=h6}
T {Bit 5: 31.6 steps, 0.4 short to ease the top steps} 4760 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=MSH0
l=0.13u
w=48u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
as=9.18p
ad=9.18p
ps=96.68u
pd=96.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 3020 70 3020 50 {lab=h1}
C {lab_pin.sym} 3020 50 0 1 {name=lt1020 sig_type=std_logic lab=h1}
N 3020 130 3020 150 {lab=rret}
C {lab_pin.sym} 3020 150 0 1 {name=lt1021 sig_type=std_logic lab=rret}
C {lab_pin.sym} 2980 100 0 0 {name=lt1022 sig_type=std_logic lab=sh0}
N 3020 100 3060 100 {lab=VSS}
C {lab_pin.sym} 3060 100 0 1 {name=lt1023 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 100 0 0 {name=MSH1
l=0.13u
w=48u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
as=9.18p
ad=9.18p
ps=96.68u
pd=96.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 3320 70 3320 50 {lab=h2}
C {lab_pin.sym} 3320 50 0 1 {name=lt1024 sig_type=std_logic lab=h2}
N 3320 130 3320 150 {lab=h1}
C {lab_pin.sym} 3320 150 0 1 {name=lt1025 sig_type=std_logic lab=h1}
C {lab_pin.sym} 3280 100 0 0 {name=lt1026 sig_type=std_logic lab=sh1}
N 3320 100 3360 100 {lab=VSS}
C {lab_pin.sym} 3360 100 0 1 {name=lt1027 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 100 0 0 {name=MSH2
l=0.13u
w=48u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
as=9.18p
ad=9.18p
ps=96.68u
pd=96.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 3620 70 3620 50 {lab=h3}
C {lab_pin.sym} 3620 50 0 1 {name=lt1028 sig_type=std_logic lab=h3}
N 3620 130 3620 150 {lab=h2}
C {lab_pin.sym} 3620 150 0 1 {name=lt1029 sig_type=std_logic lab=h2}
C {lab_pin.sym} 3580 100 0 0 {name=lt1030 sig_type=std_logic lab=sh2}
N 3620 100 3660 100 {lab=VSS}
C {lab_pin.sym} 3660 100 0 1 {name=lt1031 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 100 0 0 {name=MSH3
l=0.13u
w=48u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
as=9.18p
ad=9.18p
ps=96.68u
pd=96.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 3920 70 3920 50 {lab=h4}
C {lab_pin.sym} 3920 50 0 1 {name=lt1032 sig_type=std_logic lab=h4}
N 3920 130 3920 150 {lab=h3}
C {lab_pin.sym} 3920 150 0 1 {name=lt1033 sig_type=std_logic lab=h3}
C {lab_pin.sym} 3880 100 0 0 {name=lt1034 sig_type=std_logic lab=sh3}
N 3920 100 3960 100 {lab=VSS}
C {lab_pin.sym} 3960 100 0 1 {name=lt1035 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 100 0 0 {name=MSH4
l=0.13u
w=48u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
as=9.18p
ad=9.18p
ps=96.68u
pd=96.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 4220 70 4220 50 {lab=h5}
C {lab_pin.sym} 4220 50 0 1 {name=lt1036 sig_type=std_logic lab=h5}
N 4220 130 4220 150 {lab=h4}
C {lab_pin.sym} 4220 150 0 1 {name=lt1037 sig_type=std_logic lab=h4}
C {lab_pin.sym} 4180 100 0 0 {name=lt1038 sig_type=std_logic lab=sh4}
N 4220 100 4260 100 {lab=VSS}
C {lab_pin.sym} 4260 100 0 1 {name=lt1039 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 100 0 0 {name=MSH5
l=0.13u
w=48u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
as=9.18p
ad=9.18p
ps=96.68u
pd=96.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 4520 70 4520 50 {lab=h6}
C {lab_pin.sym} 4520 50 0 1 {name=lt1040 sig_type=std_logic lab=h6}
N 4520 130 4520 150 {lab=h5}
C {lab_pin.sym} 4520 150 0 1 {name=lt1041 sig_type=std_logic lab=h5}
C {lab_pin.sym} 4480 100 0 0 {name=lt1042 sig_type=std_logic lab=th5}
N 4520 100 4560 100 {lab=VSS}
C {lab_pin.sym} 4560 100 0 1 {name=lt1043 sig_type=std_logic lab=VSS}
T {W 48u: six in the path at code -32 stay under 0.3% of R at ss_cold_bcs} 2900 200 0 0 0.25 0.25 {}
T {MSH5 takes TRIMH5 itself: the sign bit is the MSB inverted} 2900 225 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 100 0 0 {name=MSBH
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 4920 70 4920 50 {lab=h6}
C {lab_pin.sym} 4920 50 0 1 {name=lt1044 sig_type=std_logic lab=h6}
N 4920 130 4920 150 {lab=rret}
C {lab_pin.sym} 4920 150 0 1 {name=lt1045 sig_type=std_logic lab=rret}
C {lab_pin.sym} 4880 100 0 0 {name=lt1046 sig_type=std_logic lab=rng_b}
N 4920 100 4960 100 {lab=VSS}
C {lab_pin.sym} 4960 100 0 1 {name=lt1047 sig_type=std_logic lab=VSS}
T {Shorts the 5 uA trim in the 0.5 uA range, so equal codes keep the ratio} 4860 200 0 0 0.25 0.25 {}
T {0.5 uA trim: ten times the 5 uA steps, bits 0 to 4 0.4% long for the span at ff}
T {Between the upper units and tap1, so the 5 uA range bypass at dref leaves it out: no switch of its own} 2900 330 0 0 0.25 0.25 {}
T {to leak across it there, as a wide bypass at rret did at 85 C} 2900 355 0 0 0.25 0.25 {} 2900 300 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 3000 500 0 0 {name=RL0
w=1e-6
l=9.98e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 3000 470 3000 450 {lab=tap1}
C {lab_pin.sym} 3000 450 0 1 {name=lt1048 sig_type=std_logic lab=tap1}
N 3000 530 3000 550 {lab=l1}
C {lab_pin.sym} 3000 550 0 1 {name=lt1049 sig_type=std_logic lab=l1}
C {sg13g2_pr/rhigh.sym} 3200 500 0 0 {name=RL1
w=1e-6
l=20.06e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 3200 470 3200 450 {lab=l1}
C {lab_pin.sym} 3200 450 0 1 {name=lt1050 sig_type=std_logic lab=l1}
N 3200 530 3200 550 {lab=l2}
C {lab_pin.sym} 3200 550 0 1 {name=lt1051 sig_type=std_logic lab=l2}
C {sg13g2_pr/rhigh.sym} 3400 500 0 0 {name=RL2
w=1e-6
l=40.23e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 3400 470 3400 450 {lab=l2}
C {lab_pin.sym} 3400 450 0 1 {name=lt1052 sig_type=std_logic lab=l2}
N 3400 530 3400 550 {lab=l3}
C {lab_pin.sym} 3400 550 0 1 {name=lt1053 sig_type=std_logic lab=l3}
C {sg13g2_pr/rhigh.sym} 3600 500 0 0 {name=RL3
w=1e-6
l=80.58e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 3600 470 3600 450 {lab=l3}
C {lab_pin.sym} 3600 450 0 1 {name=lt1054 sig_type=std_logic lab=l3}
N 3600 530 3600 550 {lab=l4}
C {lab_pin.sym} 3600 550 0 1 {name=lt1055 sig_type=std_logic lab=l4}
C {sg13g2_pr/rhigh.sym} 3800 500 0 0 {name=RL4A
w=1e-6
l=80.58e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 3800 470 3800 450 {lab=l4}
C {lab_pin.sym} 3800 450 0 1 {name=lt1056 sig_type=std_logic lab=l4}
N 3800 530 3800 550 {lab=l4a}
C {lab_pin.sym} 3800 550 0 1 {name=lt1057 sig_type=std_logic lab=l4a}
C {sg13g2_pr/rhigh.sym} 4000 500 0 0 {name=RL4B
w=1e-6
l=80.58e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 4000 470 4000 450 {lab=l4a}
C {lab_pin.sym} 4000 450 0 1 {name=lt1058 sig_type=std_logic lab=l4a}
N 4000 530 4000 550 {lab=l5}
C {lab_pin.sym} 4000 550 0 1 {name=lt1059 sig_type=std_logic lab=l5}
C {sg13g2_pr/rhigh.sym} 4200 500 0 0 {name=RL5A
w=1e-6
l=79.26e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 4200 470 4200 450 {lab=l5}
C {lab_pin.sym} 4200 450 0 1 {name=lt1060 sig_type=std_logic lab=l5}
N 4200 530 4200 550 {lab=l5a}
C {lab_pin.sym} 4200 550 0 1 {name=lt1061 sig_type=std_logic lab=l5a}
C {sg13g2_pr/rhigh.sym} 4400 500 0 0 {name=RL5B
w=1e-6
l=79.26e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 4400 470 4400 450 {lab=l5a}
C {lab_pin.sym} 4400 450 0 1 {name=lt1062 sig_type=std_logic lab=l5a}
N 4400 530 4400 550 {lab=l5b}
C {lab_pin.sym} 4400 550 0 1 {name=lt1063 sig_type=std_logic lab=l5b}
C {sg13g2_pr/rhigh.sym} 4600 500 0 0 {name=RL5C
w=1e-6
l=79.26e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 4600 470 4600 450 {lab=l5b}
C {lab_pin.sym} 4600 450 0 1 {name=lt1064 sig_type=std_logic lab=l5b}
N 4600 530 4600 550 {lab=l5c}
C {lab_pin.sym} 4600 550 0 1 {name=lt1065 sig_type=std_logic lab=l5c}
C {sg13g2_pr/rhigh.sym} 4800 500 0 0 {name=RL5D
w=1e-6
l=79.26e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
N 4800 470 4800 450 {lab=l5c}
C {lab_pin.sym} 4800 450 0 1 {name=lt1066 sig_type=std_logic lab=l5c}
N 4800 530 4800 550 {lab=l6}
C {lab_pin.sym} 4800 550 0 1 {name=lt1067 sig_type=std_logic lab=l6}
T {Bit 5: four 79.26u pieces, 0.4 LSB short as RH5} 4160 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=MSL0
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 3020 770 3020 750 {lab=l1}
C {lab_pin.sym} 3020 750 0 1 {name=lt1068 sig_type=std_logic lab=l1}
N 3020 830 3020 850 {lab=tap1}
C {lab_pin.sym} 3020 850 0 1 {name=lt1069 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 2980 800 0 0 {name=lt1070 sig_type=std_logic lab=sl0}
N 3020 800 3060 800 {lab=VSS}
C {lab_pin.sym} 3060 800 0 1 {name=lt1071 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 800 0 0 {name=MSL1
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 3320 770 3320 750 {lab=l2}
C {lab_pin.sym} 3320 750 0 1 {name=lt1072 sig_type=std_logic lab=l2}
N 3320 830 3320 850 {lab=l1}
C {lab_pin.sym} 3320 850 0 1 {name=lt1073 sig_type=std_logic lab=l1}
C {lab_pin.sym} 3280 800 0 0 {name=lt1074 sig_type=std_logic lab=sl1}
N 3320 800 3360 800 {lab=VSS}
C {lab_pin.sym} 3360 800 0 1 {name=lt1075 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 800 0 0 {name=MSL2
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 3620 770 3620 750 {lab=l3}
C {lab_pin.sym} 3620 750 0 1 {name=lt1076 sig_type=std_logic lab=l3}
N 3620 830 3620 850 {lab=l2}
C {lab_pin.sym} 3620 850 0 1 {name=lt1077 sig_type=std_logic lab=l2}
C {lab_pin.sym} 3580 800 0 0 {name=lt1078 sig_type=std_logic lab=sl2}
N 3620 800 3660 800 {lab=VSS}
C {lab_pin.sym} 3660 800 0 1 {name=lt1079 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 800 0 0 {name=MSL3
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 3920 770 3920 750 {lab=l4}
C {lab_pin.sym} 3920 750 0 1 {name=lt1080 sig_type=std_logic lab=l4}
N 3920 830 3920 850 {lab=l3}
C {lab_pin.sym} 3920 850 0 1 {name=lt1081 sig_type=std_logic lab=l3}
C {lab_pin.sym} 3880 800 0 0 {name=lt1082 sig_type=std_logic lab=sl3}
N 3920 800 3960 800 {lab=VSS}
C {lab_pin.sym} 3960 800 0 1 {name=lt1083 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 800 0 0 {name=MSL4
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 4220 770 4220 750 {lab=l5}
C {lab_pin.sym} 4220 750 0 1 {name=lt1084 sig_type=std_logic lab=l5}
N 4220 830 4220 850 {lab=l4}
C {lab_pin.sym} 4220 850 0 1 {name=lt1085 sig_type=std_logic lab=l4}
C {lab_pin.sym} 4180 800 0 0 {name=lt1086 sig_type=std_logic lab=sl4}
N 4220 800 4260 800 {lab=VSS}
C {lab_pin.sym} 4260 800 0 1 {name=lt1087 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 800 0 0 {name=MSL5
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 4520 770 4520 750 {lab=l6}
C {lab_pin.sym} 4520 750 0 1 {name=lt1088 sig_type=std_logic lab=l6}
N 4520 830 4520 850 {lab=l5}
C {lab_pin.sym} 4520 850 0 1 {name=lt1089 sig_type=std_logic lab=l5}
C {lab_pin.sym} 4480 800 0 0 {name=lt1090 sig_type=std_logic lab=tl5}
N 4520 800 4560 800 {lab=VSS}
C {lab_pin.sym} 4560 800 0 1 {name=lt1091 sig_type=std_logic lab=VSS}
T {W 6u: seven in the path at code -32 stay under 0.3% of R at ss_cold_bcs} 2900 900 0 0 0.25 0.25 {}
T {Switch gates: bit inverted for bits 0 to 4, minimum inverters} 2900 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1280 0 0 {name=MIHN0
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
N 3020 1250 3020 1230 {lab=sh0}
C {lab_pin.sym} 3020 1230 0 1 {name=lt1096 sig_type=std_logic lab=sh0}
N 3020 1310 3020 1330 {lab=VSS}
C {lab_pin.sym} 3020 1330 0 1 {name=lt1097 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 1280 0 0 {name=lt1098 sig_type=std_logic lab=th0}
N 3020 1280 3060 1280 {lab=VSS}
C {lab_pin.sym} 3060 1280 0 1 {name=lt1099 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1160 0 0 {name=MIHP0
l=0.13u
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
N 3020 1130 3020 1110 {lab=VDD}
C {lab_pin.sym} 3020 1110 0 1 {name=lt1100 sig_type=std_logic lab=VDD}
N 3020 1190 3020 1210 {lab=sh0}
C {lab_pin.sym} 3020 1210 0 1 {name=lt1101 sig_type=std_logic lab=sh0}
C {lab_pin.sym} 2980 1160 0 0 {name=lt1102 sig_type=std_logic lab=th0}
N 3020 1160 3060 1160 {lab=VDD}
C {lab_pin.sym} 3060 1160 0 1 {name=lt1103 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1280 0 0 {name=MIHN1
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
N 3320 1250 3320 1230 {lab=sh1}
C {lab_pin.sym} 3320 1230 0 1 {name=lt1104 sig_type=std_logic lab=sh1}
N 3320 1310 3320 1330 {lab=VSS}
C {lab_pin.sym} 3320 1330 0 1 {name=lt1105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3280 1280 0 0 {name=lt1106 sig_type=std_logic lab=th1}
N 3320 1280 3360 1280 {lab=VSS}
C {lab_pin.sym} 3360 1280 0 1 {name=lt1107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1160 0 0 {name=MIHP1
l=0.13u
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
N 3320 1130 3320 1110 {lab=VDD}
C {lab_pin.sym} 3320 1110 0 1 {name=lt1108 sig_type=std_logic lab=VDD}
N 3320 1190 3320 1210 {lab=sh1}
C {lab_pin.sym} 3320 1210 0 1 {name=lt1109 sig_type=std_logic lab=sh1}
C {lab_pin.sym} 3280 1160 0 0 {name=lt1110 sig_type=std_logic lab=th1}
N 3320 1160 3360 1160 {lab=VDD}
C {lab_pin.sym} 3360 1160 0 1 {name=lt1111 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1280 0 0 {name=MIHN2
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
N 3620 1250 3620 1230 {lab=sh2}
C {lab_pin.sym} 3620 1230 0 1 {name=lt1112 sig_type=std_logic lab=sh2}
N 3620 1310 3620 1330 {lab=VSS}
C {lab_pin.sym} 3620 1330 0 1 {name=lt1113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3580 1280 0 0 {name=lt1114 sig_type=std_logic lab=th2}
N 3620 1280 3660 1280 {lab=VSS}
C {lab_pin.sym} 3660 1280 0 1 {name=lt1115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1160 0 0 {name=MIHP2
l=0.13u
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
N 3620 1130 3620 1110 {lab=VDD}
C {lab_pin.sym} 3620 1110 0 1 {name=lt1116 sig_type=std_logic lab=VDD}
N 3620 1190 3620 1210 {lab=sh2}
C {lab_pin.sym} 3620 1210 0 1 {name=lt1117 sig_type=std_logic lab=sh2}
C {lab_pin.sym} 3580 1160 0 0 {name=lt1118 sig_type=std_logic lab=th2}
N 3620 1160 3660 1160 {lab=VDD}
C {lab_pin.sym} 3660 1160 0 1 {name=lt1119 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1280 0 0 {name=MIHN3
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
N 3920 1250 3920 1230 {lab=sh3}
C {lab_pin.sym} 3920 1230 0 1 {name=lt1120 sig_type=std_logic lab=sh3}
N 3920 1310 3920 1330 {lab=VSS}
C {lab_pin.sym} 3920 1330 0 1 {name=lt1121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3880 1280 0 0 {name=lt1122 sig_type=std_logic lab=th3}
N 3920 1280 3960 1280 {lab=VSS}
C {lab_pin.sym} 3960 1280 0 1 {name=lt1123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 1160 0 0 {name=MIHP3
l=0.13u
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
N 3920 1130 3920 1110 {lab=VDD}
C {lab_pin.sym} 3920 1110 0 1 {name=lt1124 sig_type=std_logic lab=VDD}
N 3920 1190 3920 1210 {lab=sh3}
C {lab_pin.sym} 3920 1210 0 1 {name=lt1125 sig_type=std_logic lab=sh3}
C {lab_pin.sym} 3880 1160 0 0 {name=lt1126 sig_type=std_logic lab=th3}
N 3920 1160 3960 1160 {lab=VDD}
C {lab_pin.sym} 3960 1160 0 1 {name=lt1127 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1280 0 0 {name=MIHN4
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
N 4220 1250 4220 1230 {lab=sh4}
C {lab_pin.sym} 4220 1230 0 1 {name=lt1128 sig_type=std_logic lab=sh4}
N 4220 1310 4220 1330 {lab=VSS}
C {lab_pin.sym} 4220 1330 0 1 {name=lt1129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 1280 0 0 {name=lt1130 sig_type=std_logic lab=th4}
N 4220 1280 4260 1280 {lab=VSS}
C {lab_pin.sym} 4260 1280 0 1 {name=lt1131 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1160 0 0 {name=MIHP4
l=0.13u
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
N 4220 1130 4220 1110 {lab=VDD}
C {lab_pin.sym} 4220 1110 0 1 {name=lt1132 sig_type=std_logic lab=VDD}
N 4220 1190 4220 1210 {lab=sh4}
C {lab_pin.sym} 4220 1210 0 1 {name=lt1133 sig_type=std_logic lab=sh4}
C {lab_pin.sym} 4180 1160 0 0 {name=lt1134 sig_type=std_logic lab=th4}
N 4220 1160 4260 1160 {lab=VDD}
C {lab_pin.sym} 4260 1160 0 1 {name=lt1135 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1580 0 0 {name=MILN0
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
N 3020 1550 3020 1530 {lab=sl0}
C {lab_pin.sym} 3020 1530 0 1 {name=lt1136 sig_type=std_logic lab=sl0}
N 3020 1610 3020 1630 {lab=VSS}
C {lab_pin.sym} 3020 1630 0 1 {name=lt1137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 1580 0 0 {name=lt1138 sig_type=std_logic lab=tl0}
N 3020 1580 3060 1580 {lab=VSS}
C {lab_pin.sym} 3060 1580 0 1 {name=lt1139 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1460 0 0 {name=MILP0
l=0.13u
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
N 3020 1430 3020 1410 {lab=VDD}
C {lab_pin.sym} 3020 1410 0 1 {name=lt1140 sig_type=std_logic lab=VDD}
N 3020 1490 3020 1510 {lab=sl0}
C {lab_pin.sym} 3020 1510 0 1 {name=lt1141 sig_type=std_logic lab=sl0}
C {lab_pin.sym} 2980 1460 0 0 {name=lt1142 sig_type=std_logic lab=tl0}
N 3020 1460 3060 1460 {lab=VDD}
C {lab_pin.sym} 3060 1460 0 1 {name=lt1143 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1580 0 0 {name=MILN1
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
N 3320 1550 3320 1530 {lab=sl1}
C {lab_pin.sym} 3320 1530 0 1 {name=lt1144 sig_type=std_logic lab=sl1}
N 3320 1610 3320 1630 {lab=VSS}
C {lab_pin.sym} 3320 1630 0 1 {name=lt1145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3280 1580 0 0 {name=lt1146 sig_type=std_logic lab=tl1}
N 3320 1580 3360 1580 {lab=VSS}
C {lab_pin.sym} 3360 1580 0 1 {name=lt1147 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1460 0 0 {name=MILP1
l=0.13u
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
N 3320 1430 3320 1410 {lab=VDD}
C {lab_pin.sym} 3320 1410 0 1 {name=lt1148 sig_type=std_logic lab=VDD}
N 3320 1490 3320 1510 {lab=sl1}
C {lab_pin.sym} 3320 1510 0 1 {name=lt1149 sig_type=std_logic lab=sl1}
C {lab_pin.sym} 3280 1460 0 0 {name=lt1150 sig_type=std_logic lab=tl1}
N 3320 1460 3360 1460 {lab=VDD}
C {lab_pin.sym} 3360 1460 0 1 {name=lt1151 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1580 0 0 {name=MILN2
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
N 3620 1550 3620 1530 {lab=sl2}
C {lab_pin.sym} 3620 1530 0 1 {name=lt1152 sig_type=std_logic lab=sl2}
N 3620 1610 3620 1630 {lab=VSS}
C {lab_pin.sym} 3620 1630 0 1 {name=lt1153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3580 1580 0 0 {name=lt1154 sig_type=std_logic lab=tl2}
N 3620 1580 3660 1580 {lab=VSS}
C {lab_pin.sym} 3660 1580 0 1 {name=lt1155 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1460 0 0 {name=MILP2
l=0.13u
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
N 3620 1430 3620 1410 {lab=VDD}
C {lab_pin.sym} 3620 1410 0 1 {name=lt1156 sig_type=std_logic lab=VDD}
N 3620 1490 3620 1510 {lab=sl2}
C {lab_pin.sym} 3620 1510 0 1 {name=lt1157 sig_type=std_logic lab=sl2}
C {lab_pin.sym} 3580 1460 0 0 {name=lt1158 sig_type=std_logic lab=tl2}
N 3620 1460 3660 1460 {lab=VDD}
C {lab_pin.sym} 3660 1460 0 1 {name=lt1159 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1580 0 0 {name=MILN3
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
N 3920 1550 3920 1530 {lab=sl3}
C {lab_pin.sym} 3920 1530 0 1 {name=lt1160 sig_type=std_logic lab=sl3}
N 3920 1610 3920 1630 {lab=VSS}
C {lab_pin.sym} 3920 1630 0 1 {name=lt1161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3880 1580 0 0 {name=lt1162 sig_type=std_logic lab=tl3}
N 3920 1580 3960 1580 {lab=VSS}
C {lab_pin.sym} 3960 1580 0 1 {name=lt1163 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 1460 0 0 {name=MILP3
l=0.13u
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
N 3920 1430 3920 1410 {lab=VDD}
C {lab_pin.sym} 3920 1410 0 1 {name=lt1164 sig_type=std_logic lab=VDD}
N 3920 1490 3920 1510 {lab=sl3}
C {lab_pin.sym} 3920 1510 0 1 {name=lt1165 sig_type=std_logic lab=sl3}
C {lab_pin.sym} 3880 1460 0 0 {name=lt1166 sig_type=std_logic lab=tl3}
N 3920 1460 3960 1460 {lab=VDD}
C {lab_pin.sym} 3960 1460 0 1 {name=lt1167 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1580 0 0 {name=MILN4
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
N 4220 1550 4220 1530 {lab=sl4}
C {lab_pin.sym} 4220 1530 0 1 {name=lt1168 sig_type=std_logic lab=sl4}
N 4220 1610 4220 1630 {lab=VSS}
C {lab_pin.sym} 4220 1630 0 1 {name=lt1169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 1580 0 0 {name=lt1170 sig_type=std_logic lab=tl4}
N 4220 1580 4260 1580 {lab=VSS}
C {lab_pin.sym} 4260 1580 0 1 {name=lt1171 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1460 0 0 {name=MILP4
l=0.13u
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
N 4220 1430 4220 1410 {lab=VDD}
C {lab_pin.sym} 4220 1410 0 1 {name=lt1172 sig_type=std_logic lab=VDD}
N 4220 1490 4220 1510 {lab=sl4}
C {lab_pin.sym} 4220 1510 0 1 {name=lt1173 sig_type=std_logic lab=sl4}
C {lab_pin.sym} 4180 1460 0 0 {name=lt1174 sig_type=std_logic lab=tl4}
N 4220 1460 4260 1460 {lab=VDD}
C {lab_pin.sym} 4260 1460 0 1 {name=lt1175 sig_type=std_logic lab=VDD}
