v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -420 0 0 {name=p1 lab=gp}
C {iopin.sym} 2760 -260 0 0 {name=p2 lab=pc}
C {iopin.sym} 2760 -230 0 0 {name=p3 lab=nb}
C {iopin.sym} 2760 -200 0 0 {name=p4 lab=nsu}
C {iopin.sym} 2760 -170 0 0 {name=p5 lab=y}
C {opin.sym} 2760 -140 0 0 {name=p14 lab=yb}
C {ipin.sym} -300 -60 0 0 {name=p6 lab=vsense}
C {ipin.sym} -300 -30 0 0 {name=p7 lab=VREF}
C {ipin.sym} -300 20 0 0 {name=p8 lab=rng}
C {ipin.sym} -300 80 0 0 {name=p10 lab=pd}
C {ipin.sym} -300 110 0 0 {name=p11 lab=pd_b}
C {iopin.sym} -300 -640 0 0 {name=p12 lab=VDD}
C {iopin.sym} -300 540 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 0 {name=MTAP
l=3.2u
w=2.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.952e-12
ad=0.952e-12
ps=6.28e-6
pd=6.28e-6}
N 20 -390 20 -370 {lab=nb}
C {lab_pin.sym} 20 -370 0 1 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 -420 0 0 {name=l15 sig_type=std_logic lab=gp}
N 20 -450 20 -470 {lab=VDD}
C {lab_pin.sym} 20 -470 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 20 -420 100 -420 {lab=VDD}
C {lab_pin.sym} 100 -420 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MND
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.68e-12
ad=0.68e-12
ps=4.68e-6
pd=4.68e-6}
N 20 90 20 70 {lab=nb}
C {lab_pin.sym} 20 70 0 1 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 120 0 0 {name=l19 sig_type=std_logic lab=nb}
N 20 150 20 170 {lab=VSS}
C {lab_pin.sym} 20 170 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 20 120 100 120 {lab=VSS}
C {lab_pin.sym} 100 120 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 40 0 0 {name=MNR
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.68e-12
ad=0.68e-12
ps=4.68e-6
pd=4.68e-6}
N 400 10 400 -10 {lab=pc}
C {lab_pin.sym} 400 -10 0 1 {name=l22 sig_type=std_logic lab=pc}
C {lab_pin.sym} 360 40 0 0 {name=l23 sig_type=std_logic lab=nb}
N 400 70 400 90 {lab=rf}
C {lab_pin.sym} 400 90 0 1 {name=l24 sig_type=std_logic lab=rf}
N 400 40 480 40 {lab=VSS}
C {lab_pin.sym} 480 40 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 240 0 0 {name=MNRF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.34e-12
ad=0.34e-12
ps=2.68e-6
pd=2.68e-6}
N 400 210 400 190 {lab=rf}
C {lab_pin.sym} 400 190 0 1 {name=l26 sig_type=std_logic lab=rf}
C {lab_pin.sym} 360 240 0 0 {name=l27 sig_type=std_logic lab=pd_b}
N 400 270 400 290 {lab=VSS}
C {lab_pin.sym} 400 290 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 400 240 480 240 {lab=VSS}
C {lab_pin.sym} 480 240 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -220 0 0 {name=MPRC
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12
ad=1.36e-12
ps=8.68e-6
pd=8.68e-6}
N 400 -190 400 -170 {lab=pc}
C {lab_pin.sym} 400 -170 0 1 {name=l30 sig_type=std_logic lab=pc}
C {lab_pin.sym} 360 -220 0 0 {name=l31 sig_type=std_logic lab=pc}
N 400 -250 400 -270 {lab=rx}
C {lab_pin.sym} 400 -270 0 1 {name=l32 sig_type=std_logic lab=rx}
N 400 -220 480 -220 {lab=VDD}
C {lab_pin.sym} 480 -220 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -420 0 0 {name=MPRM
l=3.2u
w=0.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.238e-12
ad=0.238e-12
ps=2.08e-6
pd=2.08e-6}
N 400 -390 400 -370 {lab=rx}
C {lab_pin.sym} 400 -370 0 1 {name=l34 sig_type=std_logic lab=rx}
C {lab_pin.sym} 360 -420 0 0 {name=l35 sig_type=std_logic lab=pc}
N 400 -450 400 -470 {lab=VDD}
C {lab_pin.sym} 400 -470 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 400 -420 480 -420 {lab=VDD}
C {lab_pin.sym} 480 -420 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -420 0 0 {name=MPSW
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.34e-12
ad=0.34e-12
ps=2.68e-6
pd=2.68e-6}
N 820 -390 820 -370 {lab=b1}
C {lab_pin.sym} 820 -370 0 1 {name=l38 sig_type=std_logic lab=b1}
C {lab_pin.sym} 780 -420 0 0 {name=l39 sig_type=std_logic lab=y}
N 820 -450 820 -470 {lab=b0}
C {lab_pin.sym} 820 -470 0 1 {name=l40 sig_type=std_logic lab=b0}
N 820 -420 900 -420 {lab=VDD}
C {lab_pin.sym} 900 -420 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -420 0 0 {name=MPH
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.34e-12
ad=0.34e-12
ps=2.68e-6
pd=2.68e-6}
N 1520 -390 1520 -370 {lab=l1}
C {lab_pin.sym} 1520 -370 0 1 {name=l54 sig_type=std_logic lab=l1}
C {lab_pin.sym} 1480 -420 0 0 {name=l55 sig_type=std_logic lab=pd}
N 1520 -450 1520 -470 {lab=VDD}
C {lab_pin.sym} 1520 -470 0 1 {name=l56 sig_type=std_logic lab=VDD}
N 1520 -420 1600 -420 {lab=VDD}
C {lab_pin.sym} 1600 -420 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rhigh.sym} 1480 -200 0 0 {name=RL1
w=0.5e-6
l=45e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1480 -230 0 0 {name=lrl1a sig_type=std_logic lab=l1}
C {lab_pin.sym} 1480 -170 0 0 {name=lrl1b sig_type=std_logic lab=rl1}
C {sg13g2_pr/rhigh.sym} 1560 -200 0 0 {name=RL2
w=0.5e-6
l=45e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1560 -230 0 0 {name=lrl2a sig_type=std_logic lab=rl2}
C {lab_pin.sym} 1560 -170 0 0 {name=lrl2b sig_type=std_logic lab=rl1}
C {sg13g2_pr/rhigh.sym} 1640 -200 0 0 {name=RL3
w=0.5e-6
l=45e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1640 -230 0 0 {name=lrl3a sig_type=std_logic lab=rl2}
C {lab_pin.sym} 1640 -170 0 0 {name=lrl3b sig_type=std_logic lab=rl3}
C {sg13g2_pr/rhigh.sym} 1720 -200 0 0 {name=RL4
w=0.5e-6
l=45e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1720 -230 0 0 {name=lrl4a sig_type=std_logic lab=rl4}
C {lab_pin.sym} 1720 -170 0 0 {name=lrl4b sig_type=std_logic lab=rl3}
C {sg13g2_pr/rhigh.sym} 1800 -200 0 0 {name=RL5
w=0.5e-6
l=45e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 -230 0 0 {name=lrl5a sig_type=std_logic lab=rl4}
C {lab_pin.sym} 1800 -170 0 0 {name=lrl5b sig_type=std_logic lab=rl5}
C {sg13g2_pr/rhigh.sym} 1880 -200 0 0 {name=RL6
w=0.5e-6
l=45e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1880 -230 0 0 {name=lrl6a sig_type=std_logic lab=nsu}
C {lab_pin.sym} 1880 -170 0 0 {name=lrl6b sig_type=std_logic lab=rl5}
T {RL: six series segments of 45u, 270u in all,} 1440 -140 0 0 0.2 0.2 {}
T {folded in the layout with a dummy at each end of the group} 1440 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=MNS
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.68e-12
ad=0.68e-12
ps=4.68e-6
pd=4.68e-6}
N 1520 90 1520 70 {lab=nsu}
C {lab_pin.sym} 1520 70 0 1 {name=l60 sig_type=std_logic lab=nsu}
C {lab_pin.sym} 1480 120 0 0 {name=l61 sig_type=std_logic lab=nsu}
N 1520 150 1520 170 {lab=VSS}
C {lab_pin.sym} 1520 170 0 1 {name=l62 sig_type=std_logic lab=VSS}
N 1520 120 1600 120 {lab=VSS}
C {lab_pin.sym} 1600 120 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 240 0 0 {name=MNCT
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.68e-12
ad=0.68e-12
ps=4.68e-6
pd=4.68e-6}
N 2160 210 2160 190 {lab=ct}
C {lab_pin.sym} 2160 190 0 1 {name=l64 sig_type=std_logic lab=ct}
C {lab_pin.sym} 2120 240 0 0 {name=l65 sig_type=std_logic lab=nsu}
N 2160 270 2160 290 {lab=VSS}
C {lab_pin.sym} 2160 290 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 2160 240 2240 240 {lab=VSS}
C {lab_pin.sym} 2240 240 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 0 0 0 {name=MA
l=1u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.02e-12
ad=1.02e-12
ps=6.68e-6
pd=6.68e-6}
N 1880 -30 1880 -50 {lab=ca}
C {lab_pin.sym} 1880 -50 0 1 {name=l68 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1840 0 0 0 {name=l69 sig_type=std_logic lab=vsense}
N 1880 30 1880 50 {lab=ct}
C {lab_pin.sym} 1880 50 0 1 {name=l70 sig_type=std_logic lab=ct}
N 1880 0 1960 0 {lab=VSS}
C {lab_pin.sym} 1960 0 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 0 0 0 {name=MB
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.34e-12
ad=0.34e-12
ps=2.68e-6
pd=2.68e-6}
N 2440 -30 2440 -50 {lab=y}
C {lab_pin.sym} 2440 -50 0 1 {name=l72 sig_type=std_logic lab=y}
C {lab_pin.sym} 2400 0 0 0 {name=l73 sig_type=std_logic lab=VREF}
N 2440 30 2440 50 {lab=cb}
C {lab_pin.sym} 2440 50 0 1 {name=l74 sig_type=std_logic lab=cb}
N 2440 0 2520 0 {lab=VSS}
C {lab_pin.sym} 2520 0 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -420 0 0 {name=MPCA
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.34e-12
ad=0.34e-12
ps=2.68e-6
pd=2.68e-6}
N 1880 -390 1880 -370 {lab=ca}
C {lab_pin.sym} 1880 -370 0 1 {name=l76 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1840 -420 0 0 {name=l77 sig_type=std_logic lab=ca}
N 1880 -450 1880 -470 {lab=vc}
C {lab_pin.sym} 1880 -470 0 1 {name=l78 sig_type=std_logic lab=vc}
N 1880 -420 1960 -420 {lab=VDD}
C {lab_pin.sym} 1960 -420 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -420 0 0 {name=MPCB
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.34e-12
ad=0.34e-12
ps=2.68e-6
pd=2.68e-6}
N 2440 -390 2440 -370 {lab=y}
C {lab_pin.sym} 2440 -370 0 1 {name=l80 sig_type=std_logic lab=y}
C {lab_pin.sym} 2400 -420 0 0 {name=l81 sig_type=std_logic lab=ca}
N 2440 -450 2440 -470 {lab=vc}
C {lab_pin.sym} 2440 -470 0 1 {name=l82 sig_type=std_logic lab=vc}
N 2440 -420 2520 -420 {lab=VDD}
C {lab_pin.sym} 2520 -420 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {Tap W 2.8u L 3.2u: 1/5 of an array unit} -120 -560 0 0 0.3 0.3 {}
T {1 uA or 0.1 uA} -120 -530 0 0 0.3 0.3 {}
T {nb diode W 2u L 2u} -120 220 0 0 0.3 0.3 {}
T {Copied 1:1 by tail and replica sink} -120 245 0 0 0.3 0.3 {}
T {Replica sink as nb diode, short-L footer} 300 330 0 0 0.3 0.3 {}
T {pc replica: 1/5 cascode over 1/20 main} 300 -560 0 0 0.3 0.3 {}
T {Sets the array main-device V_SD near 0.25 V} 300 -530 0 0 0.3 0.3 {}
T {Boost leg: regulated current into nb while y is low} 720 -560 0 0 0.3 0.3 {}
T {Comparator bias: rhigh leg, about 1 uA} 1420 -560 0 0 0.3 0.3 {}
T {Loop-independent, so boost starts from zero current} 1420 -530 0 0 0.3 0.3 {}
T {3:1 pair in weak inversion} 1780 -120 0 0 0.3 0.3 {}
T {Ends the boost near 0.9 VREF, where the normal tail} 1780 -95 0 0 0.3 0.3 {}
T {has only the last few percent to slew} 1780 -95 0 0 0.3 0.3 {}
T {Tail copies the bias leg} 2060 340 0 0 0.3 0.3 {}
T {Wire load estimates} 760 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 240 0 0 {name=MYP
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13
ad=3.4e-13
ps=2.68e-06
pd=2.68e-06}
N 3220 210 3220 190 {lab=VDD}
C {lab_pin.sym} 3220 190 0 1 {name=le9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 240 0 0 {name=le10 sig_type=std_logic lab=y}
N 3220 270 3220 290 {lab=yb}
C {lab_pin.sym} 3220 290 0 1 {name=le11 sig_type=std_logic lab=yb}
N 3220 240 3300 240 {lab=VDD}
C {lab_pin.sym} 3300 240 0 1 {name=le12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 380 0 0 {name=MYN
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
N 3220 350 3220 330 {lab=yb}
C {lab_pin.sym} 3220 330 0 1 {name=le13 sig_type=std_logic lab=yb}
C {lab_pin.sym} 3180 380 0 0 {name=le14 sig_type=std_logic lab=y}
N 3220 410 3220 430 {lab=VSS}
C {lab_pin.sym} 3220 430 0 1 {name=le15 sig_type=std_logic lab=VSS}
N 3220 380 3300 380 {lab=VSS}
C {lab_pin.sym} 3300 380 0 1 {name=le16 sig_type=std_logic lab=VSS}
T {yb: the boost-time tail limit in fb_ota} 3080 470 0 0 0.3 0.3 {}
T {Long Lp: off leak at ff} 3080 495 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=MPBH
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13
ad=6.8e-13
ps=4.68e-06
pd=4.68e-06}
N 820 -730 820 -750 {lab=VDD}
C {lab_pin.sym} 820 -750 0 1 {name=le5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -700 0 0 {name=le6 sig_type=std_logic lab=pd}
N 820 -670 820 -650 {lab=b0}
C {lab_pin.sym} 820 -650 0 1 {name=le7 sig_type=std_logic lab=b0}
N 820 -700 900 -700 {lab=VDD}
C {lab_pin.sym} 900 -700 0 1 {name=le8 sig_type=std_logic lab=VDD}
T {Boost header: PD cuts the leg while y parks low} 600 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -700 0 0 {name=MPCH
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-13
ad=6.8e-13
ps=4.68e-06
pd=4.68e-06}
N 2160 -730 2160 -750 {lab=VDD}
C {lab_pin.sym} 2160 -750 0 1 {name=le1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -700 0 0 {name=le2 sig_type=std_logic lab=pd}
N 2160 -670 2160 -650 {lab=vc}
C {lab_pin.sym} 2160 -650 0 1 {name=le3 sig_type=std_logic lab=vc}
N 2160 -700 2240 -700 {lab=VDD}
C {lab_pin.sym} 2240 -700 0 1 {name=le4 sig_type=std_logic lab=VDD}
T {Comparator load header: PD cuts the path} 2000 -820 0 0 0.3 0.3 {}
T {from VDD into y while y parks low} 2000 -795 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPB
l=1u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-12
ad=6.8e-12
ps=40.68e-6
pd=40.68e-6}
N 820 -170 820 -150 {lab=nb}
C {lab_pin.sym} 820 -150 0 1 {name=lr1 sig_type=std_logic lab=nb}
C {lab_pin.sym} 780 -200 0 0 {name=lr2 sig_type=std_logic lab=pb}
N 820 -230 820 -250 {lab=b1}
C {lab_pin.sym} 820 -250 0 1 {name=lr3 sig_type=std_logic lab=b1}
N 820 -200 900 -200 {lab=VDD}
C {lab_pin.sym} 900 -200 0 1 {name=lr4 sig_type=std_logic lab=VDD}
T {Boost source W 20u L 1u: 20 times MPD} 700 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -420 0 0 {name=MTAP2
l=3.2u
w=2.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=9.52e-13
ad=9.52e-13
ps=6.28e-06
pd=6.28e-06}
N 3720 -390 3720 -370 {lab=pb}
C {lab_pin.sym} 3720 -370 0 1 {name=lr5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 3680 -420 0 0 {name=lr6 sig_type=std_logic lab=gp}
N 3720 -450 3720 -470 {lab=VDD}
C {lab_pin.sym} 3720 -470 0 1 {name=lr7 sig_type=std_logic lab=VDD}
N 3720 -420 3800 -420 {lab=VDD}
C {lab_pin.sym} 3800 -420 0 1 {name=lr8 sig_type=std_logic lab=VDD}
T {Current sense W 2.8u L 3.2u: 1/5 of an array unit} 3600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -420 0 0 {name=MPD
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.34e-12
ad=0.34e-12
ps=2.68e-6
pd=2.68e-6}
N 4320 -390 4320 -370 {lab=pb}
C {lab_pin.sym} 4320 -370 0 1 {name=lr9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 4280 -420 0 0 {name=lr10 sig_type=std_logic lab=pb}
N 4320 -450 4320 -470 {lab=VDD}
C {lab_pin.sym} 4320 -470 0 1 {name=lr11 sig_type=std_logic lab=VDD}
N 4320 -420 4400 -420 {lab=VDD}
C {lab_pin.sym} 4400 -420 0 1 {name=lr12 sig_type=std_logic lab=VDD}
T {Regulator diode W 1u L 1u} 4200 -560 0 0 0.3 0.3 {}
T {MPB is 20 of it, so the output holds near its target} 4200 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 0 0 0 {name=MNCE
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.34e-12
ad=0.34e-12
ps=2.68e-6
pd=2.68e-6}
N 3720 -30 3720 -50 {lab=pb}
C {lab_pin.sym} 3720 -50 0 1 {name=lr13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 3680 0 0 0 {name=lr14 sig_type=std_logic lab=nt}
N 3720 30 3720 50 {lab=cf}
C {lab_pin.sym} 3720 50 0 1 {name=lr15 sig_type=std_logic lab=cf}
N 3720 0 3800 0 {lab=VSS}
C {lab_pin.sym} 3800 0 0 1 {name=lr16 sig_type=std_logic lab=VSS}
T {Target: one unit of MNTD, W 1u L 8u} 3600 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 0 0 0 {name=MNCEH
l=8u
w=9u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=3.06e-12
ad=3.06e-12
ps=18.68e-6
pd=18.68e-6}
N 4320 -30 4320 -50 {lab=pb}
C {lab_pin.sym} 4320 -50 0 1 {name=lr17 sig_type=std_logic lab=pb}
C {lab_pin.sym} 4280 0 0 0 {name=lr18 sig_type=std_logic lab=nt}
N 4320 30 4320 50 {lab=ch}
C {lab_pin.sym} 4320 50 0 1 {name=lr19 sig_type=std_logic lab=ch}
N 4320 0 4400 0 {lab=VSS}
C {lab_pin.sym} 4400 0 0 1 {name=lr20 sig_type=std_logic lab=VSS}
T {High-range target: nine units, so ten in all} 4200 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 240 0 0 {name=MNCEHSW
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13
ad=3.4e-13
ps=2.68e-06
pd=2.68e-06}
N 4320 210 4320 190 {lab=ch}
C {lab_pin.sym} 4320 190 0 1 {name=lr21 sig_type=std_logic lab=ch}
C {lab_pin.sym} 4280 240 0 0 {name=lr22 sig_type=std_logic lab=rng}
N 4320 270 4320 290 {lab=cf}
C {lab_pin.sym} 4320 290 0 1 {name=lr23 sig_type=std_logic lab=cf}
N 4320 240 4400 240 {lab=VSS}
C {lab_pin.sym} 4400 240 0 1 {name=lr24 sig_type=std_logic lab=VSS}
T {Range switch} 4200 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 240 0 0 {name=MNCEF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13
ad=3.4e-13
ps=2.68e-06
pd=2.68e-06}
N 3720 210 3720 190 {lab=cf}
C {lab_pin.sym} 3720 190 0 1 {name=lr25 sig_type=std_logic lab=cf}
C {lab_pin.sym} 3680 240 0 0 {name=lr26 sig_type=std_logic lab=pd_b}
N 3720 270 3720 290 {lab=VSS}
C {lab_pin.sym} 3720 290 0 1 {name=lr27 sig_type=std_logic lab=VSS}
N 3720 240 3800 240 {lab=VSS}
C {lab_pin.sym} 3800 240 0 1 {name=lr28 sig_type=std_logic lab=VSS}
T {Footer: no path in power-down} 3600 330 0 0 0.3 0.3 {}
T {Boost regulator: MPB sources 20 (I_target - I_MTAP2) while y is low,} 3600 -660 0 0 0.3 0.3 {}
T {so the outputs stop near 1.5 times final however strong the boost} 3600 -635 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2700 160 0 0 {name=RD1
w=0.5e-6
l=37e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2700 130 0 0 {name=lrd1a sig_type=std_logic lab=cb}
C {lab_pin.sym} 2700 190 0 0 {name=lrd1b sig_type=std_logic lab=rd1}
C {sg13g2_pr/rhigh.sym} 2780 160 0 0 {name=RD2
w=0.5e-6
l=37e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2780 130 0 0 {name=lrd2a sig_type=std_logic lab=rd2}
C {lab_pin.sym} 2780 190 0 0 {name=lrd2b sig_type=std_logic lab=rd1}
C {sg13g2_pr/rhigh.sym} 2860 160 0 0 {name=RD3
w=0.5e-6
l=37e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2860 130 0 0 {name=lrd3a sig_type=std_logic lab=rd2}
C {lab_pin.sym} 2860 190 0 0 {name=lrd3b sig_type=std_logic lab=rd3}
C {sg13g2_pr/rhigh.sym} 2940 160 0 0 {name=RD4
w=0.5e-6
l=37e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2940 130 0 0 {name=lrd4a sig_type=std_logic lab=ct}
C {lab_pin.sym} 2940 190 0 0 {name=lrd4b sig_type=std_logic lab=rd3}
T {RD: four series segments of 37u, 148u in all,} 2660 220 0 0 0.2 0.2 {}
T {folded in the layout with a dummy at each end of the group} 2660 240 0 0 0.2 0.2 {}
T {RD about 480k: with y high the boost} 2600 240 0 0 0.3 0.3 {}
T {re-fires only below 0.4 to 0.6 VREF} 2600 265 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 160 0 0 {name=MNHY
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13
ad=3.4e-13
ps=2.68e-06
pd=2.68e-06}
N 2920 130 2920 110 {lab=cb}
C {lab_pin.sym} 2920 110 0 1 {name=lr31 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2880 160 0 0 {name=lr32 sig_type=std_logic lab=yb}
N 2920 190 2920 210 {lab=ct}
C {lab_pin.sym} 2920 210 0 1 {name=lr33 sig_type=std_logic lab=ct}
N 2920 160 3000 160 {lab=VSS}
C {lab_pin.sym} 3000 160 0 1 {name=lr34 sig_type=std_logic lab=VSS}
T {Shorts RD while the boost runs} 2820 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -700 0 0 {name=MPK
l=20u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.02e-13
ad=1.02e-13
ps=1.28e-06
pd=1.28e-06}
N 1320 -670 1320 -650 {lab=yk}
C {lab_pin.sym} 1320 -650 0 1 {name=lk101 sig_type=std_logic lab=yk}
C {lab_pin.sym} 1280 -700 0 0 {name=lk102 sig_type=std_logic lab=VSS}
N 1320 -730 1320 -750 {lab=VDD}
C {lab_pin.sym} 1320 -750 0 1 {name=lk103 sig_type=std_logic lab=VDD}
N 1320 -700 1400 -700 {lab=VDD}
C {lab_pin.sym} 1400 -700 0 1 {name=lk104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=MNK
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12
ad=1.36e-12
ps=8.68e-06
pd=8.68e-06}
N 1320 -130 1320 -150 {lab=yk}
C {lab_pin.sym} 1320 -150 0 1 {name=lk105 sig_type=std_logic lab=yk}
C {lab_pin.sym} 1280 -100 0 0 {name=lk106 sig_type=std_logic lab=nsu}
N 1320 -70 1320 -50 {lab=kf}
C {lab_pin.sym} 1320 -50 0 1 {name=lk107 sig_type=std_logic lab=kf}
N 1320 -100 1400 -100 {lab=VSS}
C {lab_pin.sym} 1400 -100 0 1 {name=lk108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 140 0 0 {name=MNKF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13
ad=3.4e-13
ps=2.68e-06
pd=2.68e-06}
N 1320 110 1320 90 {lab=kf}
C {lab_pin.sym} 1320 90 0 1 {name=lk109 sig_type=std_logic lab=kf}
C {lab_pin.sym} 1280 140 0 0 {name=lk110 sig_type=std_logic lab=pd_b}
N 1320 170 1320 190 {lab=VSS}
C {lab_pin.sym} 1320 190 0 1 {name=lk111 sig_type=std_logic lab=VSS}
N 1320 140 1400 140 {lab=VSS}
C {lab_pin.sym} 1400 140 0 1 {name=lk112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 380 0 0 {name=MNY
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-13
ad=3.4e-13
ps=2.68e-06
pd=2.68e-06}
N 1020 350 1020 330 {lab=y}
C {lab_pin.sym} 1020 330 0 1 {name=lk113 sig_type=std_logic lab=y}
C {lab_pin.sym} 980 380 0 0 {name=lk114 sig_type=std_logic lab=yk}
N 1020 410 1020 430 {lab=VSS}
C {lab_pin.sym} 1020 430 0 1 {name=lk115 sig_type=std_logic lab=VSS}
N 1020 380 1100 380 {lab=VSS}
C {lab_pin.sym} 1100 380 0 1 {name=lk116 sig_type=std_logic lab=VSS}
T {Holds y low until the comparator has its tail:} 1100 -840 0 0 0.3 0.3 {}
T {MPK W 0.3u L 20u sources 0.4 to 0.7 uA, MNK W 4u L 2u} 1100 -815 0 0 0.3 0.3 {}
T {sinks twice the nsu leg, so yk falls once nsu is up} 1100 -790 0 0 0.3 0.3 {}
T {MNKF: footer in power-down; MNY W 1u: outpulls MPCB} 900 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -700 0 0 {name=MPTH
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.68e-12
ad=0.68e-12
ps=4.68e-6
pd=4.68e-6}
N 5020 -670 5020 -650 {lab=vt}
C {lab_pin.sym} 5020 -650 0 1 {name=lt1 sig_type=std_logic lab=vt}
C {lab_pin.sym} 4980 -700 0 0 {name=lt2 sig_type=std_logic lab=pd}
N 5020 -730 5020 -750 {lab=VDD}
C {lab_pin.sym} 5020 -750 0 1 {name=lt3 sig_type=std_logic lab=VDD}
N 5020 -700 5100 -700 {lab=VDD}
C {lab_pin.sym} 5100 -700 0 1 {name=lt4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -420 0 0 {name=MPTA
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.68e-12
ad=0.68e-12
ps=4.68e-6
pd=4.68e-6}
N 5020 -390 5020 -370 {lab=ga}
C {lab_pin.sym} 5020 -370 0 1 {name=lt5 sig_type=std_logic lab=ga}
C {lab_pin.sym} 4980 -420 0 0 {name=lt6 sig_type=std_logic lab=ga}
N 5020 -450 5020 -470 {lab=vt}
C {lab_pin.sym} 5020 -470 0 1 {name=lt7 sig_type=std_logic lab=vt}
N 5020 -420 5100 -420 {lab=VDD}
C {lab_pin.sym} 5100 -420 0 1 {name=lt8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -420 0 0 {name=MPTR
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12
ad=1.36e-12
ps=8.68e-6
pd=8.68e-6}
N 5420 -390 5420 -370 {lab=t}
C {lab_pin.sym} 5420 -370 0 1 {name=lt9 sig_type=std_logic lab=t}
C {lab_pin.sym} 5380 -420 0 0 {name=lt10 sig_type=std_logic lab=ga}
N 5420 -450 5420 -470 {lab=vt}
C {lab_pin.sym} 5420 -470 0 1 {name=lt11 sig_type=std_logic lab=vt}
N 5420 -420 5500 -420 {lab=VDD}
C {lab_pin.sym} 5500 -420 0 1 {name=lt12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -420 0 0 {name=MPTT
l=4u
w=3.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.224e-12
ad=1.224e-12
ps=7.88e-6
pd=7.88e-6}
N 5820 -390 5820 -370 {lab=nt}
C {lab_pin.sym} 5820 -370 0 1 {name=lt13 sig_type=std_logic lab=nt}
C {lab_pin.sym} 5780 -420 0 0 {name=lt14 sig_type=std_logic lab=ga}
N 5820 -450 5820 -470 {lab=vt}
C {lab_pin.sym} 5820 -470 0 1 {name=lt15 sig_type=std_logic lab=vt}
N 5820 -420 5900 -420 {lab=VDD}
C {lab_pin.sym} 5900 -420 0 1 {name=lt16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rhigh.sym} 5400 -160 0 0 {name=RT1
w=0.5e-6
l=37e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 5400 -190 0 0 {name=lrt1a sig_type=std_logic lab=t}
C {lab_pin.sym} 5400 -130 0 0 {name=lrt1b sig_type=std_logic lab=rt1}
C {sg13g2_pr/rhigh.sym} 5480 -160 0 0 {name=RT2
w=0.5e-6
l=37e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 5480 -190 0 0 {name=lrt2a sig_type=std_logic lab=rt2}
C {lab_pin.sym} 5480 -130 0 0 {name=lrt2b sig_type=std_logic lab=rt1}
C {sg13g2_pr/rhigh.sym} 5560 -160 0 0 {name=RT3
w=0.5e-6
l=37e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 5560 -190 0 0 {name=lrt3a sig_type=std_logic lab=rt2}
C {lab_pin.sym} 5560 -130 0 0 {name=lrt3b sig_type=std_logic lab=rt3}
C {sg13g2_pr/rhigh.sym} 5640 -160 0 0 {name=RT4
w=0.5e-6
l=37e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 5640 -190 0 0 {name=lrt4a sig_type=std_logic lab=rt4}
C {lab_pin.sym} 5640 -130 0 0 {name=lrt4b sig_type=std_logic lab=rt3}
C {sg13g2_pr/rhigh.sym} 5720 -160 0 0 {name=RT5
w=0.5e-6
l=37e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 5720 -190 0 0 {name=lrt5a sig_type=std_logic lab=rt4}
C {lab_pin.sym} 5720 -130 0 0 {name=lrt5b sig_type=std_logic lab=VSS}
T {RT: five series segments of 37u, 185u in all,} 5360 -100 0 0 0.2 0.2 {}
T {folded in the layout with a dummy at each end of the group} 5360 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5550 -160 0 0 {name=CT
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 5550 -190 0 0 {name=lt19 sig_type=std_logic lab=t}
C {lab_pin.sym} 5550 -130 0 0 {name=lt20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -160 0 0 {name=MNTA
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12
ad=1.36e-12
ps=8.68e-6
pd=8.68e-6}
N 5020 -130 5020 -110 {lab=ts}
C {lab_pin.sym} 5020 -110 0 1 {name=lt21 sig_type=std_logic lab=ts}
C {lab_pin.sym} 4980 -160 0 0 {name=lt22 sig_type=std_logic lab=VREF}
N 5020 -190 5020 -210 {lab=ga}
C {lab_pin.sym} 5020 -210 0 1 {name=lt23 sig_type=std_logic lab=ga}
N 5020 -160 5100 -160 {lab=VSS}
C {lab_pin.sym} 5100 -160 0 1 {name=lt24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 80 0 0 {name=MNTB
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.36e-12
ad=1.36e-12
ps=8.68e-6
pd=8.68e-6}
N 5020 110 5020 130 {lab=ts}
C {lab_pin.sym} 5020 130 0 1 {name=lt25 sig_type=std_logic lab=ts}
C {lab_pin.sym} 4980 80 0 0 {name=lt26 sig_type=std_logic lab=t}
N 5020 50 5020 30 {lab=vt}
C {lab_pin.sym} 5020 30 0 1 {name=lt27 sig_type=std_logic lab=vt}
N 5020 80 5100 80 {lab=VSS}
C {lab_pin.sym} 5100 80 0 1 {name=lt28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 320 0 0 {name=MNTT
l=2u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.02e-12
ad=1.02e-12
ps=6.68e-6
pd=6.68e-6}
N 5020 350 5020 370 {lab=tf}
C {lab_pin.sym} 5020 370 0 1 {name=lt29 sig_type=std_logic lab=tf}
C {lab_pin.sym} 4980 320 0 0 {name=lt30 sig_type=std_logic lab=nsu}
N 5020 290 5020 270 {lab=ts}
C {lab_pin.sym} 5020 270 0 1 {name=lt31 sig_type=std_logic lab=ts}
N 5020 320 5100 320 {lab=VSS}
C {lab_pin.sym} 5100 320 0 1 {name=lt32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 560 0 0 {name=MNTF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.34e-12
ad=0.34e-12
ps=2.68e-6
pd=2.68e-6}
N 5020 590 5020 610 {lab=VSS}
C {lab_pin.sym} 5020 610 0 1 {name=lt33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4980 560 0 0 {name=lt34 sig_type=std_logic lab=pd_b}
N 5020 530 5020 510 {lab=tf}
C {lab_pin.sym} 5020 510 0 1 {name=lt35 sig_type=std_logic lab=tf}
N 5020 560 5100 560 {lab=VSS}
C {lab_pin.sym} 5100 560 0 1 {name=lt36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 -160 0 0 {name=MNTD
l=8u
w=6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.04e-12
ad=2.04e-12
ps=12.68e-6
pd=12.68e-6}
N 5820 -130 5820 -110 {lab=VSS}
C {lab_pin.sym} 5820 -110 0 1 {name=lt37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5780 -160 0 0 {name=lt38 sig_type=std_logic lab=nt}
N 5820 -190 5820 -210 {lab=nt}
C {lab_pin.sym} 5820 -210 0 1 {name=lt39 sig_type=std_logic lab=nt}
N 5820 -160 5900 -160 {lab=VSS}
C {lab_pin.sym} 5900 -160 0 1 {name=lt40 sig_type=std_logic lab=VSS}
T {Boost target: VREF across RT, copied to nt} 4900 -860 0 0 0.3 0.3 {}
T {The pair holds t at VREF, so the target goes as VREF/R like the outputs} 4900 -835 0 0 0.3 0.3 {}
T {and not as VDD. Its tail comes from nsu and only sets the pair's balance.} 4900 -810 0 0 0.3 0.3 {}
T {Header: no path in power-down} 4900 -640 0 0 0.3 0.3 {}
T {Mirror W 2u L 4u} 4900 -330 0 0 0.3 0.3 {}
T {Set leg W 4u L 4u, twice MPTA} 5300 -330 0 0 0.3 0.3 {}
T {Target copy W 3.6u L 4u} 5700 -330 0 0 0.3 0.3 {}
T {0.9 of the set leg} 5700 -310 0 0 0.3 0.3 {}
T {RT about 600k, 1 uA at tt} 5300 -60 0 0 0.3 0.3 {}
T {CT 50 fF damps the pair loop} 5300 -35 0 0 0.3 0.3 {}
T {Pair W 4u L 1u} 4900 -60 0 0 0.3 0.3 {}
T {Tail 1.5 times the nsu leg, 2 to 3 times MNTA} 4900 410 0 0 0.3 0.3 {}
T {Footer: no path in power-down} 4900 650 0 0 0.3 0.3 {}
T {Target diode: six units W 1u L 8u} 5700 -60 0 0 0.3 0.3 {}
T {Unit fingers, because the kit's model depends on the finger width} 5700 -35 0 0 0.3 0.3 {}
