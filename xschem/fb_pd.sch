v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -100 0 0 {name=p1 lab=PD}
C {ipin.sym} -500 -60 0 0 {name=p2 lab=RANGE}
C {opin.sym} -500 -20 0 0 {name=p3 lab=pdi}
C {opin.sym} -500 20 0 0 {name=p4 lab=pd_b}
C {opin.sym} -500 60 0 0 {name=p5 lab=rng}
C {opin.sym} -500 100 0 0 {name=p6 lab=rng_b}
C {iopin.sym} -500 140 0 0 {name=p7 lab=gp}
C {iopin.sym} -500 180 0 0 {name=p8 lab=pc}
C {iopin.sym} -500 220 0 0 {name=p9 lab=nd}
C {iopin.sym} -500 260 0 0 {name=p10 lab=y}
C {iopin.sym} -500 300 0 0 {name=p11 lab=nb}
C {iopin.sym} -500 340 0 0 {name=p12 lab=nsu}
C {iopin.sym} -500 380 0 0 {name=p13 lab=VDD}
C {iopin.sym} -500 420 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 20 0 130 0 {lab=VDD}
C {lab_pin.sym} 130 0 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN1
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
N 20 120 130 120 {lab=VSS}
C {lab_pin.sym} 130 120 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 20 -30 20 -60 {lab=VDD}
C {lab_pin.sym} 20 -60 1 0 {name=l17 sig_type=std_logic lab=VDD}
N 20 150 20 180 {lab=VSS}
C {lab_pin.sym} 20 180 3 0 {name=l18 sig_type=std_logic lab=VSS}
N -20 0 -20 60 {lab=PD}
N -20 60 -20 120 {lab=PD}
N -20 60 -60 60 {lab=PD}
C {lab_pin.sym} -60 60 0 0 {name=l19 sig_type=std_logic lab=PD}
N 20 30 20 60 {lab=pd_b}
N 20 60 20 90 {lab=pd_b}
N 20 60 220 60 {lab=pd_b}
N 220 60 320 60 {lab=pd_b}
C {lab_pin.sym} 320 60 0 1 {name=l20 sig_type=std_logic lab=pd_b}
T {Wn 0.5u: fall 3.6 ns into 0.3p} -60 220 0 0 0.2 0.2 {}
T {Wp 2u L 0.3u: rise 3.5 ns} -60 250 0 0 0.2 0.2 {}
T {Long Lp: leak 0.9 nA at ff} -60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 0 0 0 {name=MP2
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 570 0 680 0 {lab=VDD}
C {lab_pin.sym} 680 0 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 120 0 0 {name=MN2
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
N 570 120 680 120 {lab=VSS}
C {lab_pin.sym} 680 120 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 570 -30 570 -60 {lab=VDD}
C {lab_pin.sym} 570 -60 1 0 {name=l24 sig_type=std_logic lab=VDD}
N 570 150 570 180 {lab=VSS}
C {lab_pin.sym} 570 180 3 0 {name=l25 sig_type=std_logic lab=VSS}
N 530 0 530 60 {lab=pd_b}
N 530 60 530 120 {lab=pd_b}
N 530 60 490 60 {lab=pd_b}
C {lab_pin.sym} 490 60 0 0 {name=l26 sig_type=std_logic lab=pd_b}
N 570 30 570 60 {lab=pdi}
N 570 60 570 90 {lab=pdi}
N 570 60 770 60 {lab=pdi}
N 770 60 870 60 {lab=pdi}
C {lab_pin.sym} 870 60 0 1 {name=l27 sig_type=std_logic lab=pdi}
T {Wn 0.5u: fall 3.6 ns into 0.3p} 490 220 0 0 0.2 0.2 {}
T {Wp 2u L 0.3u: rise 3.5 ns} 490 250 0 0 0.2 0.2 {}
T {Long Lp: leak 0.9 nA at ff} 490 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MP3
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1120 0 1230 0 {lab=VDD}
C {lab_pin.sym} 1230 0 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=MN3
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
N 1120 120 1230 120 {lab=VSS}
C {lab_pin.sym} 1230 120 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 1120 -30 1120 -60 {lab=VDD}
C {lab_pin.sym} 1120 -60 1 0 {name=l31 sig_type=std_logic lab=VDD}
N 1120 150 1120 180 {lab=VSS}
C {lab_pin.sym} 1120 180 3 0 {name=l32 sig_type=std_logic lab=VSS}
N 1080 0 1080 60 {lab=RANGE}
N 1080 60 1080 120 {lab=RANGE}
N 1080 60 1040 60 {lab=RANGE}
C {lab_pin.sym} 1040 60 0 0 {name=l33 sig_type=std_logic lab=RANGE}
N 1120 30 1120 60 {lab=rng_b}
N 1120 60 1120 90 {lab=rng_b}
N 1120 60 1320 60 {lab=rng_b}
N 1320 60 1420 60 {lab=rng_b}
C {lab_pin.sym} 1420 60 0 1 {name=l34 sig_type=std_logic lab=rng_b}
T {Wn 0.5u: fall 3.6 ns into 0.3p} 1040 220 0 0 0.2 0.2 {}
T {Wp 2u L 0.3u: rise 3.5 ns} 1040 250 0 0 0.2 0.2 {}
T {Long Lp: leak 0.9 nA at ff} 1040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 0 0 0 {name=MP4
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 1670 0 1780 0 {lab=VDD}
C {lab_pin.sym} 1780 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 120 0 0 {name=MN4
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
N 1670 120 1780 120 {lab=VSS}
C {lab_pin.sym} 1780 120 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 1670 -30 1670 -60 {lab=VDD}
C {lab_pin.sym} 1670 -60 1 0 {name=l38 sig_type=std_logic lab=VDD}
N 1670 150 1670 180 {lab=VSS}
C {lab_pin.sym} 1670 180 3 0 {name=l39 sig_type=std_logic lab=VSS}
N 1630 0 1630 60 {lab=rng_b}
N 1630 60 1630 120 {lab=rng_b}
N 1630 60 1590 60 {lab=rng_b}
C {lab_pin.sym} 1590 60 0 0 {name=l40 sig_type=std_logic lab=rng_b}
N 1670 30 1670 60 {lab=rng}
N 1670 60 1670 90 {lab=rng}
N 1670 60 1870 60 {lab=rng}
N 1870 60 1970 60 {lab=rng}
C {lab_pin.sym} 1970 60 0 1 {name=l41 sig_type=std_logic lab=rng}
T {Wn 0.5u: fall 3.6 ns into 0.3p} 1590 220 0 0 0.2 0.2 {}
T {Wp 2u L 0.3u: rise 3.5 ns} 1590 250 0 0 0.2 0.2 {}
T {Long Lp: leak 0.9 nA at ff} 1590 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP5
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 20 490 20 460 {lab=VDD}
C {lab_pin.sym} 20 460 1 0 {name=l43 sig_type=std_logic lab=VDD}
N 20 550 20 580 {lab=gp}
C {lab_pin.sym} 20 580 3 0 {name=l44 sig_type=std_logic lab=gp}
N -20 520 -50 520 {lab=pd_b}
C {lab_pin.sym} -50 520 0 0 {name=l45 sig_type=std_logic lab=pd_b}
N 20 520 130 520 {lab=VDD}
C {lab_pin.sym} 130 520 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {W 2u: 4p parked in 67 ns} -60 640 0 0 0.2 0.2 {}
T {L 0.3u: off leak 0.9 nA at ff} -60 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=MP6
l=0.3u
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
N 420 490 420 460 {lab=VDD}
C {lab_pin.sym} 420 460 1 0 {name=l47 sig_type=std_logic lab=VDD}
N 420 550 420 580 {lab=pc}
C {lab_pin.sym} 420 580 3 0 {name=l48 sig_type=std_logic lab=pc}
N 380 520 350 520 {lab=pd_b}
C {lab_pin.sym} 350 520 0 0 {name=l49 sig_type=std_logic lab=pd_b}
N 420 520 530 520 {lab=VDD}
C {lab_pin.sym} 530 520 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {W 1u L 0.3u: off leak 0.5 nA} 340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=MP7
l=0.3u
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
N 820 490 820 460 {lab=VDD}
C {lab_pin.sym} 820 460 1 0 {name=l51 sig_type=std_logic lab=VDD}
N 820 550 820 580 {lab=nd}
C {lab_pin.sym} 820 580 3 0 {name=l52 sig_type=std_logic lab=nd}
N 780 520 750 520 {lab=pd_b}
C {lab_pin.sym} 750 520 0 0 {name=l53 sig_type=std_logic lab=pd_b}
N 820 520 930 520 {lab=VDD}
C {lab_pin.sym} 930 520 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {W 1u L 0.3u: off leak 0.5 nA} 740 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MN8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.7e-13
ad=1.7e-13
ps=1.68e-06
pd=1.68e-06}
N 1220 490 1220 470 {lab=y}
C {lab_pin.sym} 1220 470 0 1 {name=le1 sig_type=std_logic lab=y}
C {lab_pin.sym} 1180 520 0 0 {name=le2 sig_type=std_logic lab=pdi}
N 1220 550 1220 570 {lab=VSS}
C {lab_pin.sym} 1220 570 0 1 {name=le3 sig_type=std_logic lab=VSS}
N 1220 520 1300 520 {lab=VSS}
C {lab_pin.sym} 1300 520 0 1 {name=le4 sig_type=std_logic lab=VSS}
T {y parks low: boost ready at release} 1140 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=MN9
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
N 1620 490 1620 460 {lab=nb}
C {lab_pin.sym} 1620 460 1 0 {name=l59 sig_type=std_logic lab=nb}
N 1620 550 1620 580 {lab=VSS}
C {lab_pin.sym} 1620 580 3 0 {name=l60 sig_type=std_logic lab=VSS}
N 1580 520 1550 520 {lab=pdi}
C {lab_pin.sym} 1550 520 0 0 {name=l61 sig_type=std_logic lab=pdi}
N 1620 520 1730 520 {lab=VSS}
C {lab_pin.sym} 1730 520 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {W 0.5u: off leak 0.9 nA at ff} 1540 640 0 0 0.2 0.2 {}
T {L 0.13u: halo makes it leak least} 1540 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 520 0 0 {name=MN10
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
N 2020 490 2020 460 {lab=nsu}
C {lab_pin.sym} 2020 460 1 0 {name=l63 sig_type=std_logic lab=nsu}
N 2020 550 2020 580 {lab=VSS}
C {lab_pin.sym} 2020 580 3 0 {name=l64 sig_type=std_logic lab=VSS}
N 1980 520 1950 520 {lab=pdi}
C {lab_pin.sym} 1950 520 0 0 {name=l65 sig_type=std_logic lab=pdi}
N 2020 520 2130 520 {lab=VSS}
C {lab_pin.sym} 2130 520 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {W 0.5u: off leak 0.9 nA at ff} 1940 640 0 0 0.2 0.2 {}
T {L 0.13u: halo makes it leak least} 1940 670 0 0 0.2 0.2 {}
