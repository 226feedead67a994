v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -860 0 0 {name=p1 lab=VREF}
C {ipin.sym} -300 -200 0 0 {name=p2 lab=vfb}
C {opin.sym} 3500 -320 0 0 {name=p3 lab=gp}
C {iopin.sym} 3500 -290 0 0 {name=p4 lab=dref}
C {iopin.sym} 3500 -260 0 0 {name=p5 lab=nd}
C {opin.sym} 3500 -230 0 0 {name=p15 lab=uh5}
C {opin.sym} 3500 -200 0 0 {name=p16 lab=ul5}
C {ipin.sym} -300 -170 0 0 {name=p6 lab=nb}
C {ipin.sym} -300 -140 0 0 {name=p9 lab=nsu}
C {ipin.sym} -300 -60 0 0 {name=p14 lab=y}
C {ipin.sym} -300 -110 0 0 {name=p13 lab=yb}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=rng}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=rng_b}
C {ipin.sym} -300 -30 0 0 {name=p10 lab=pd_b}
C {iopin.sym} -300 -1080 0 0 {name=p11 lab=VDD}
C {iopin.sym} -300 460 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/rhigh.sym} 150 -860 0 0 {name=RF1
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 150 -890 0 0 {name=l13 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 150 -830 0 0 {name=l14 sig_type=std_logic lab=f2}
C {sg13g2_pr/rhigh.sym} 300 -860 0 0 {name=RF2
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 -890 0 0 {name=l15 sig_type=std_logic lab=f2}
C {lab_pin.sym} 300 -830 0 0 {name=l16 sig_type=std_logic lab=f3}
C {sg13g2_pr/rhigh.sym} 450 -860 0 0 {name=RF3
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 450 -890 0 0 {name=l17 sig_type=std_logic lab=f3}
C {lab_pin.sym} 450 -830 0 0 {name=l18 sig_type=std_logic lab=f4}
C {sg13g2_pr/rhigh.sym} 600 -860 0 0 {name=RF4
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 -890 0 0 {name=l19 sig_type=std_logic lab=f4}
C {lab_pin.sym} 600 -830 0 0 {name=l20 sig_type=std_logic lab=f5}
C {sg13g2_pr/rhigh.sym} 750 -860 0 0 {name=RF5
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 750 -890 0 0 {name=l21 sig_type=std_logic lab=f5}
C {lab_pin.sym} 750 -830 0 0 {name=l22 sig_type=std_logic lab=f6}
C {sg13g2_pr/rhigh.sym} 900 -860 0 0 {name=RF6
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 -890 0 0 {name=l23 sig_type=std_logic lab=f6}
C {lab_pin.sym} 900 -830 0 0 {name=l24 sig_type=std_logic lab=f7}
C {sg13g2_pr/rhigh.sym} 1050 -860 0 0 {name=RF7
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1050 -890 0 0 {name=l25 sig_type=std_logic lab=f7}
C {lab_pin.sym} 1050 -830 0 0 {name=l26 sig_type=std_logic lab=f8}
C {sg13g2_pr/rhigh.sym} 1200 -860 0 0 {name=RF8
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 -890 0 0 {name=l27 sig_type=std_logic lab=f8}
C {lab_pin.sym} 1200 -830 0 0 {name=l28 sig_type=std_logic lab=f9}
C {sg13g2_pr/rhigh.sym} 1350 -860 0 0 {name=RF9
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1350 -890 0 0 {name=l29 sig_type=std_logic lab=f9}
C {lab_pin.sym} 1350 -830 0 0 {name=l30 sig_type=std_logic lab=f10}
C {sg13g2_pr/rhigh.sym} 1500 -860 0 0 {name=RF10
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 -890 0 0 {name=l31 sig_type=std_logic lab=f10}
C {lab_pin.sym} 1500 -830 0 0 {name=l32 sig_type=std_logic lab=vref_f}
C {sg13g2_pr/rhigh.sym} 0 -860 0 0 {name=RFD1
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -890 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -830 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1650 -860 0 0 {name=RFD2
w=1e-6
l=81.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1650 -890 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1650 -830 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -300 0 0 {name=MFBYPN
l=0.13u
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
N 80 -330 80 -350 {lab=f2}
C {lab_pin.sym} 80 -350 0 1 {name=l37 sig_type=std_logic lab=f2}
C {lab_pin.sym} 40 -300 0 0 {name=l38 sig_type=std_logic lab=rng}
N 80 -270 80 -250 {lab=vref_f}
C {lab_pin.sym} 80 -250 0 1 {name=l39 sig_type=std_logic lab=vref_f}
N 80 -300 160 -300 {lab=VSS}
C {lab_pin.sym} 160 -300 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MFBYPP
l=0.2u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-12
ad=1.9e-12
ps=21.36e-6
pd=10.76e-6}
N 320 -270 320 -250 {lab=f2}
C {lab_pin.sym} 320 -250 0 1 {name=l41 sig_type=std_logic lab=f2}
C {lab_pin.sym} 280 -300 0 0 {name=l42 sig_type=std_logic lab=rng_b}
N 320 -330 320 -350 {lab=vref_f}
C {lab_pin.sym} 320 -350 0 1 {name=l43 sig_type=std_logic lab=vref_f}
N 320 -300 400 -300 {lab=VDD}
C {lab_pin.sym} 400 -300 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 620 -280 0 0 {name=CFH
model=cap_cmim
w=23.49e-6
l=23.49e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 620 -310 0 0 {name=l45 sig_type=std_logic lab=vref_f}
C {lab_pin.sym} 620 -250 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 -280 0 0 {name=CFL
model=cap_cmim
w=13.16e-6
l=13.16e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 800 -310 0 0 {name=l47 sig_type=std_logic lab=cf2}
C {lab_pin.sym} 800 -250 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 620 -580 0 0 {name=CF2
model=cap_cmim
w=20.2e-6
l=20.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 620 -610 0 0 {name=lf1 sig_type=std_logic lab=f2}
C {lab_pin.sym} 620 -550 0 0 {name=lf2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -300 0 0 {name=MCFSWN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12
ad=0.17e-12
ps=1.68e-6
pd=1.68e-6}
N 1060 -330 1060 -350 {lab=cf2}
C {lab_pin.sym} 1060 -350 0 1 {name=l49 sig_type=std_logic lab=cf2}
C {lab_pin.sym} 1020 -300 0 0 {name=l50 sig_type=std_logic lab=VDD}
N 1060 -270 1060 -250 {lab=vref_f}
C {lab_pin.sym} 1060 -250 0 1 {name=l51 sig_type=std_logic lab=vref_f}
N 1060 -300 1140 -300 {lab=VSS}
C {lab_pin.sym} 1140 -300 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -300 0 0 {name=MCFSWP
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
N 1300 -270 1300 -250 {lab=cf2}
C {lab_pin.sym} 1300 -250 0 1 {name=l53 sig_type=std_logic lab=cf2}
C {lab_pin.sym} 1260 -300 0 0 {name=l54 sig_type=std_logic lab=VSS}
N 1300 -330 1300 -350 {lab=vref_f}
C {lab_pin.sym} 1300 -350 0 1 {name=l55 sig_type=std_logic lab=vref_f}
N 1300 -300 1380 -300 {lab=VDD}
C {lab_pin.sym} 1380 -300 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -300 0 0 {name=MCFHOLDN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12
ad=0.17e-12
ps=1.68e-6
pd=1.68e-6}
N 1540 -330 1540 -350 {lab=cf2}
C {lab_pin.sym} 1540 -350 0 1 {name=l57 sig_type=std_logic lab=cf2}
C {lab_pin.sym} 1500 -300 0 0 {name=l58 sig_type=std_logic lab=VSS}
N 1540 -270 1540 -250 {lab=VREF}
C {lab_pin.sym} 1540 -250 0 1 {name=l59 sig_type=std_logic lab=VREF}
N 1540 -300 1620 -300 {lab=VSS}
C {lab_pin.sym} 1620 -300 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -300 0 0 {name=MCFHOLDP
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
N 1780 -270 1780 -250 {lab=cf2}
C {lab_pin.sym} 1780 -250 0 1 {name=l61 sig_type=std_logic lab=cf2}
C {lab_pin.sym} 1740 -300 0 0 {name=l62 sig_type=std_logic lab=VDD}
N 1780 -330 1780 -350 {lab=VREF}
C {lab_pin.sym} 1780 -350 0 1 {name=l63 sig_type=std_logic lab=VREF}
N 1780 -300 1860 -300 {lab=VDD}
C {lab_pin.sym} 1860 -300 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -320 0 0 {name=M1
l=0.35u
w=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=5.44e-12
ad=5.44e-12
ps=32.68e-6
pd=32.68e-6}
N 2180 -350 2180 -370 {lab=nd}
C {lab_pin.sym} 2180 -370 0 1 {name=l65 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2140 -320 0 0 {name=l66 sig_type=std_logic lab=vfb}
N 2180 -290 2180 -270 {lab=stack1}
C {lab_pin.sym} 2180 -270 0 1 {name=l67 sig_type=std_logic lab=stack1}
N 2180 -320 2260 -320 {lab=VSS}
C {lab_pin.sym} 2260 -320 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -320 0 0 {name=M2
l=0.35u
w=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=5.44e-12
ad=5.44e-12
ps=32.68e-6
pd=32.68e-6}
N 2540 -350 2540 -370 {lab=gp}
C {lab_pin.sym} 2540 -370 0 1 {name=l69 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2500 -320 0 0 {name=l70 sig_type=std_logic lab=vref_f}
N 2540 -290 2540 -270 {lab=stack2}
C {lab_pin.sym} 2540 -270 0 1 {name=l71 sig_type=std_logic lab=stack2}
N 2540 -320 2620 -320 {lab=VSS}
C {lab_pin.sym} 2620 -320 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -560 0 0 {name=MP1
l=3.2u
w=1.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.493e-12
ad=0.493e-12
ps=3.58e-6
pd=3.58e-6}
N 2180 -530 2180 -510 {lab=nd}
C {lab_pin.sym} 2180 -510 0 1 {name=l73 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2140 -560 0 0 {name=l74 sig_type=std_logic lab=nd}
N 2180 -590 2180 -610 {lab=VDD}
C {lab_pin.sym} 2180 -610 0 1 {name=l75 sig_type=std_logic lab=VDD}
N 2180 -560 2260 -560 {lab=VDD}
C {lab_pin.sym} 2260 -560 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -560 0 0 {name=MP2
l=3.2u
w=1.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.493e-12
ad=0.493e-12
ps=3.58e-6
pd=3.58e-6}
N 2540 -530 2540 -510 {lab=gp}
C {lab_pin.sym} 2540 -510 0 1 {name=l77 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2500 -560 0 0 {name=l78 sig_type=std_logic lab=nd}
N 2540 -590 2540 -610 {lab=VDD}
C {lab_pin.sym} 2540 -610 0 1 {name=l79 sig_type=std_logic lab=VDD}
N 2540 -560 2620 -560 {lab=VDD}
C {lab_pin.sym} 2620 -560 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -80 0 0 {name=MT1
l=2u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.816e-12
ad=0.816e-12
ps=5.48e-6
pd=5.48e-6}
N 2180 -110 2180 -130 {lab=tail}
C {lab_pin.sym} 2180 -130 0 1 {name=l81 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2140 -80 0 0 {name=l82 sig_type=std_logic lab=nb}
N 2180 -50 2180 -30 {lab=ft}
C {lab_pin.sym} 2180 -30 0 1 {name=l83 sig_type=std_logic lab=ft}
N 2180 -80 2260 -80 {lab=VSS}
C {lab_pin.sym} 2260 -80 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -80 0 0 {name=MT2
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.102e-12
ad=0.102e-12
ps=1.28e-6
pd=1.28e-6}
N 2540 -110 2540 -130 {lab=tail}
C {lab_pin.sym} 2540 -130 0 1 {name=l85 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2500 -80 0 0 {name=l86 sig_type=std_logic lab=nb}
N 2540 -50 2540 -30 {lab=t2s}
C {lab_pin.sym} 2540 -30 0 1 {name=l87 sig_type=std_logic lab=t2s}
N 2540 -80 2620 -80 {lab=VSS}
C {lab_pin.sym} 2620 -80 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 120 0 0 {name=MT2SW
l=0.13u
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
N 2540 90 2540 70 {lab=t2s}
C {lab_pin.sym} 2540 70 0 1 {name=l89 sig_type=std_logic lab=t2s}
C {lab_pin.sym} 2500 120 0 0 {name=l90 sig_type=std_logic lab=rng}
N 2540 150 2540 170 {lab=ft}
C {lab_pin.sym} 2540 170 0 1 {name=l91 sig_type=std_logic lab=ft}
N 2540 120 2620 120 {lab=VSS}
C {lab_pin.sym} 2620 120 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 160 0 0 {name=MLIM
l=2u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=3.4e-12
ad=3.4e-12
ps=20.68e-6
pd=20.68e-6}
N 2180 130 2180 110 {lab=ft}
C {lab_pin.sym} 2180 110 0 1 {name=l200 sig_type=std_logic lab=ft}
C {lab_pin.sym} 2140 160 0 0 {name=l201 sig_type=std_logic lab=nsu}
N 2180 190 2180 210 {lab=fl}
C {lab_pin.sym} 2180 210 0 1 {name=l202 sig_type=std_logic lab=fl}
N 2180 160 2260 160 {lab=VSS}
C {lab_pin.sym} 2260 160 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 300 0 0 {name=MFT
l=0.13u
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
N 2180 270 2180 250 {lab=fl}
C {lab_pin.sym} 2180 250 0 1 {name=l93 sig_type=std_logic lab=fl}
C {lab_pin.sym} 2140 300 0 0 {name=l94 sig_type=std_logic lab=pd_b}
N 2180 330 2180 350 {lab=VSS}
C {lab_pin.sym} 2180 350 0 1 {name=l95 sig_type=std_logic lab=VSS}
N 2180 300 2260 300 {lab=VSS}
C {lab_pin.sym} 2260 300 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3000 -540 0 0 {name=CCH
model=cap_cmim
w=33.1e-6
l=33.1e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 3000 -570 0 0 {name=l97 sig_type=std_logic lab=dref}
C {lab_pin.sym} 3000 -510 0 0 {name=l98 sig_type=std_logic lab=gpc}
C {sg13g2_pr/cap_cmim.sym} 3200 -540 0 0 {name=CCL
model=cap_cmim
w=15.2e-6
l=15.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 3200 -570 0 0 {name=l99 sig_type=std_logic lab=cc2}
C {lab_pin.sym} 3200 -510 0 0 {name=l100 sig_type=std_logic lab=gpc}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 -320 0 0 {name=MCCSWN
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
N 2980 -350 2980 -370 {lab=cc2}
C {lab_pin.sym} 2980 -370 0 1 {name=l101 sig_type=std_logic lab=cc2}
C {lab_pin.sym} 2940 -320 0 0 {name=l102 sig_type=std_logic lab=rng}
N 2980 -290 2980 -270 {lab=dref}
C {lab_pin.sym} 2980 -270 0 1 {name=l103 sig_type=std_logic lab=dref}
N 2980 -320 3060 -320 {lab=VSS}
C {lab_pin.sym} 3060 -320 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -320 0 0 {name=MCCSWP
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
N 3220 -290 3220 -270 {lab=cc2}
C {lab_pin.sym} 3220 -270 0 1 {name=l105 sig_type=std_logic lab=cc2}
C {lab_pin.sym} 3180 -320 0 0 {name=l106 sig_type=std_logic lab=rng_b}
N 3220 -350 3220 -370 {lab=dref}
C {lab_pin.sym} 3220 -370 0 1 {name=l107 sig_type=std_logic lab=dref}
N 3220 -320 3300 -320 {lab=VDD}
C {lab_pin.sym} 3300 -320 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 -80 0 0 {name=MCCHOLDN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.17e-12
ad=0.17e-12
ps=1.68e-6
pd=1.68e-6}
N 2980 -110 2980 -130 {lab=cc2}
C {lab_pin.sym} 2980 -130 0 1 {name=l109 sig_type=std_logic lab=cc2}
C {lab_pin.sym} 2940 -80 0 0 {name=l110 sig_type=std_logic lab=rng_b}
N 2980 -50 2980 -30 {lab=gpc}
C {lab_pin.sym} 2980 -30 0 1 {name=l111 sig_type=std_logic lab=gpc}
N 2980 -80 3060 -80 {lab=VSS}
C {lab_pin.sym} 3060 -80 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -80 0 0 {name=MCCHOLDP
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
N 3220 -50 3220 -30 {lab=cc2}
C {lab_pin.sym} 3220 -30 0 1 {name=l113 sig_type=std_logic lab=cc2}
C {lab_pin.sym} 3180 -80 0 0 {name=l114 sig_type=std_logic lab=rng}
N 3220 -110 3220 -130 {lab=gpc}
C {lab_pin.sym} 3220 -130 0 1 {name=l115 sig_type=std_logic lab=gpc}
N 3220 -80 3300 -80 {lab=VDD}
C {lab_pin.sym} 3300 -80 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 120 40 0 0 {name=CW1
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 120 10 0 0 {name=l117 sig_type=std_logic lab=gp}
C {lab_pin.sym} 120 70 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 40 0 0 {name=CW2
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 300 10 0 0 {name=l119 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 300 70 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 40 0 0 {name=CW3
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 480 10 0 0 {name=l121 sig_type=std_logic lab=nb}
C {lab_pin.sym} 480 70 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 660 40 0 0 {name=CW4
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 660 10 0 0 {name=l123 sig_type=std_logic lab=vref_f}
C {lab_pin.sym} 660 70 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {VREF filter: fb_rset copy, unit w 1u l 81.07u, 120 kOhm} -40 -1020 0 0 0.3 0.3 {}
T {Rf Cf = R (C_L + C_C) in each range, 5 to 10% slow at tt} -40 -990 0 0 0.3 0.3 {}
T {Cancels the output zero; never fast, or the outputs overshoot} -40 -960 0 0 0.3 0.3 {}
T {End dummy} -80 -790 0 0 0.3 0.3 {}
T {End dummy} 1580 -790 0 0 0.3 0.3 {}
T {Shorts the nine upper units in high range} 0 -450 0 0 0.3 0.3 {}
T {Sized as the fb_rset bypass so that Ron tracks} 0 -425 0 0 0.3 0.3 {}
T {C_fH: the filter at the least-R code, shared by both ranges} 560 -450 0 0 0.3 0.3 {}
T {C_fL: what the 0.5 uA range needs beyond C_fH and C_F2/10} 560 -425 0 0 0.3 0.3 {}
T {C_fL on vref_f in both ranges: in the 5 uA range it carries the 0.5 uA string,}
T {which that range's bypass puts on dref. Its switch stays on and its hold off} 980 -400 0 0 0.3 0.3 {} 980 -450 0 0 0.3 0.3 {}
T {C_F2 on f2: part of C_f behind the bypass in high range, 28 x 20.2 um: it also carries}
T {the capacitance of the 0.5 uA string, which the 5 uA bypass puts on dref} 560 -650 0 0 0.3 0.3 {} 560 -700 0 0 0.3 0.3 {}
T {In low range it sits behind one unit of ten and adds little} 560 -675 0 0 0.3 0.3 {}
T {Hold off: C_fL stays on vref_f} 1460 -450 0 0 0.3 0.3 {}
T {PMOS load W 1.45u: the array unit's current density} 1980 -710 0 0 0.3 0.3 {}
T {at 0.26 and 0.33 of I_ref, so gp sits near nd} 1980 -685 0 0 0.3 0.3 {}
T {Input pair: two W 16u L 0.35u in series a side} 1980 -470 0 0 0.3 0.3 {}
T {L 0.35u keeps Vth near 0.3 V, 4x area for offset} 1980 -445 0 0 0.3 0.3 {}
T {MT1 W 2.4u: 0.33 of I_ref in low range} 1980 -230 0 0 0.3 0.3 {}
T {MT1 + MT2: 0.26 of I_ref in high range} 1980 -205 0 0 0.3 0.3 {}
T {MT2 switch, on in high range} 2660 60 0 0 0.3 0.3 {}
T {Short-L footer cuts the tail in power-down} 1980 380 0 0 0.3 0.3 {}
T {Tail limit: 5x the comparator leg (nsu)} 1700 120 0 0 0.3 0.3 {}
T {removes the DC state with the pair in triode} 1700 145 0 0 0.3 0.3 {}
T {15x more while the boost runs (yb high), 20x in all} 1460 500 0 0 0.3 0.3 {}
T {Miller bank: C_CH 1.65 pF always in} 2900 -710 0 0 0.3 0.3 {}
T {C_CL 0.35 pF added in high range} 2900 -685 0 0 0.3 0.3 {}
T {C_CL plate to dref in high range} 2900 -470 0 0 0.3 0.3 {}
T {C_CL shorted to gpc in low range} 2900 -230 0 0 0.3 0.3 {}
T {Not held at vref_f: the fall of gp at release would pull vref_f through it} 2900 -205 0 0 0.3 0.3 {}
T {Wire load estimates} 60 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 420 0 0 {name=MLIM2
l=2u
w=30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.02e-11
ad=1.02e-11
ps=6.068e-05
pd=6.068e-05}
N 1580 390 1580 370 {lab=ft}
C {lab_pin.sym} 1580 370 0 1 {name=le1 sig_type=std_logic lab=ft}
C {lab_pin.sym} 1540 420 0 0 {name=le2 sig_type=std_logic lab=nsu}
N 1580 450 1580 470 {lab=fl2}
C {lab_pin.sym} 1580 470 0 1 {name=le3 sig_type=std_logic lab=fl2}
N 1580 420 1660 420 {lab=VSS}
C {lab_pin.sym} 1660 420 0 1 {name=le4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 560 0 0 {name=MLSW
l=0.13u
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
N 1580 530 1580 510 {lab=fl2}
C {lab_pin.sym} 1580 510 0 1 {name=le5 sig_type=std_logic lab=fl2}
C {lab_pin.sym} 1540 560 0 0 {name=le6 sig_type=std_logic lab=yb}
N 1580 590 1580 610 {lab=fl}
C {lab_pin.sym} 1580 610 0 1 {name=le7 sig_type=std_logic lab=fl}
N 1580 560 1660 560 {lab=VSS}
C {lab_pin.sym} 1660 560 0 1 {name=le8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -860 0 0 {name=M1B
l=0.35u
w=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=5.44e-12
ad=5.44e-12
ps=32.68e-6
pd=32.68e-6}
N 2180 -890 2180 -910 {lab=stack1}
C {lab_pin.sym} 2180 -910 0 1 {name=ls1 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 2140 -860 0 0 {name=ls2 sig_type=std_logic lab=vfb}
N 2180 -830 2180 -810 {lab=tail}
C {lab_pin.sym} 2180 -810 0 1 {name=ls3 sig_type=std_logic lab=tail}
N 2180 -860 2260 -860 {lab=VSS}
C {lab_pin.sym} 2260 -860 0 1 {name=ls4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -860 0 0 {name=M2B
l=0.35u
w=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=5.44e-12
ad=5.44e-12
ps=32.68e-6
pd=32.68e-6}
N 2540 -890 2540 -910 {lab=stack2}
C {lab_pin.sym} 2540 -910 0 1 {name=ls5 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 2500 -860 0 0 {name=ls6 sig_type=std_logic lab=vref_f}
N 2540 -830 2540 -810 {lab=tail}
C {lab_pin.sym} 2540 -810 0 1 {name=ls7 sig_type=std_logic lab=tail}
N 2540 -860 2620 -860 {lab=VSS}
C {lab_pin.sym} 2620 -860 0 1 {name=ls8 sig_type=std_logic lab=VSS}
T {Lower halves of the input pair stacks} 1980 -990 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 3400 -540 0 0 {name=RZ
w=1e-6
l=23.0e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 3400 -570 0 0 {name=lz1 sig_type=std_logic lab=gp}
C {sg13g2_pr/cap_cmim.sym} 3600 -540 0 0 {name=CGP
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 3600 -570 0 0 {name=lg1 sig_type=std_logic lab=gp}
C {lab_pin.sym} 3600 -510 0 0 {name=lg2 sig_type=std_logic lab=VDD}
T {C_GP 1 pF: more C_C at the same Q, for phase margin in the 0.5 uA range} 3300 -440 0 0 0.3 0.3 {}
T {A MIM like C_C, so the Q spread over the cap corners shrinks} 3300 -415 0 0 0.3 0.3 {}
C {lab_pin.sym} 3400 -510 0 0 {name=lz2 sig_type=std_logic lab=gpc}
T {RZ 34 kOhm: Miller zero in the left half plane, holds Q under 0.707 at ss_cold_bcs} 3300 -640 0 0 0.3 0.3 {}
T {above 1/g_mo at every corner of the 5 uA range} 3300 -615 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -650 0 0 {name=MFBYPBN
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
N 80 -680 80 -700 {lab=f2}
C {lab_pin.sym} 80 -700 0 1 {name=lb1 sig_type=std_logic lab=f2}
C {lab_pin.sym} 40 -650 0 0 {name=lb2 sig_type=std_logic lab=yb}
N 80 -620 80 -600 {lab=vref_f}
C {lab_pin.sym} 80 -600 0 1 {name=lb3 sig_type=std_logic lab=vref_f}
N 80 -650 160 -650 {lab=VSS}
C {lab_pin.sym} 160 -650 0 1 {name=lb4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -650 0 0 {name=MFBYPBP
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
N 320 -680 320 -700 {lab=vref_f}
C {lab_pin.sym} 320 -700 0 1 {name=lp1 sig_type=std_logic lab=vref_f}
C {lab_pin.sym} 280 -650 0 0 {name=lp2 sig_type=std_logic lab=y}
N 320 -620 320 -600 {lab=f2}
C {lab_pin.sym} 320 -600 0 1 {name=lp3 sig_type=std_logic lab=f2}
N 320 -650 400 -650 {lab=VDD}
C {lab_pin.sym} 400 -650 0 1 {name=lp4 sig_type=std_logic lab=VDD}
T {Boost bypass (y low): R_f is one unit until the trip,} 460 -700 0 0 0.3 0.3 {}
T {so a late VREF reaches vref_f in the wake's time} 460 -675 0 0 0.3 0.3 {}
T {W 1u and 2u: far below one unit when on} 460 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 220 0 0 {name=MDCL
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
N 2980 190 2980 170 {lab=pd_b}
C {lab_pin.sym} 2980 170 0 1 {name=lc1 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2940 220 0 0 {name=lc2 sig_type=std_logic lab=nsu}
N 2980 250 2980 270 {lab=dref}
C {lab_pin.sym} 2980 270 0 1 {name=lc3 sig_type=std_logic lab=dref}
N 2980 220 3060 220 {lab=VSS}
C {lab_pin.sym} 3060 220 0 1 {name=lc4 sig_type=std_logic lab=VSS}
T {dref clamp W 3u L 1u, three times the W/L of the nsu diode:} 2900 305 0 0 0.3 0.3 {}
T {holds dref near 0 V while gp falls at release,} 2900 330 0 0 0.3 0.3 {}
T {off by 0.6 V at regulation; fed from pd_b, not VDD,} 2900 355 0 0 0.3 0.3 {}
T {because from VDD it leaked 37 nA in power-down at ff_hot} 2900 380 0 0 0.3 0.3 {}
C {ipin.sym} -700 1000 0 0 {name=p200 lab=th0}
C {ipin.sym} -700 1040 0 0 {name=p201 lab=th1}
C {ipin.sym} -700 1080 0 0 {name=p202 lab=th2}
C {ipin.sym} -700 1120 0 0 {name=p203 lab=th3}
C {ipin.sym} -700 1160 0 0 {name=p204 lab=th4}
C {ipin.sym} -700 1200 0 0 {name=p205 lab=th5}
C {ipin.sym} -700 1240 0 0 {name=p206 lab=tl0}
C {ipin.sym} -700 1280 0 0 {name=p207 lab=tl1}
C {ipin.sym} -700 1320 0 0 {name=p208 lab=tl2}
C {ipin.sym} -700 1360 0 0 {name=p209 lab=tl3}
C {ipin.sym} -700 1400 0 0 {name=p210 lab=tl4}
C {ipin.sym} -700 1440 0 0 {name=p211 lab=tl5}
T {Filter trim: R_f C_f follows the trimmed R in each range} 3900 -1000 0 0 0.3 0.3 {}
T {Binary banks on vref_f, bottom plates switched to VSS at the grounded end} 3900 -970 0 0 0.3 0.3 {}
T {An off plate floats and keeps its charge, so a code change does not kick vref_f} 3900 -940 0 0 0.3 0.3 {}
T {5 uA bank: LSB 29.3 fF, 1.24% of that range's C_f; bit 5 is 31.6 LSB as in the string} 3900 -830 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4000 -700 0 0 {name=CTH0
model=cap_cmim
w=4.37e-6
l=4.37e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 4000 -730 0 0 {name=lt1000 sig_type=std_logic lab=vref_f}
C {lab_pin.sym} 4000 -670 0 0 {name=lt1001 sig_type=std_logic lab=cbh0}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 -550 0 0 {name=MCH0R
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 4040 -580 4040 -600 {lab=cbh0}
C {lab_pin.sym} 4040 -600 0 1 {name=lt1002 sig_type=std_logic lab=cbh0}
N 4040 -520 4040 -500 {lab=ch0}
C {lab_pin.sym} 4040 -500 0 1 {name=lt1003 sig_type=std_logic lab=ch0}
C {lab_pin.sym} 4000 -550 0 0 {name=lt1004 sig_type=std_logic lab=rng}
N 4040 -550 4080 -550 {lab=VSS}
C {lab_pin.sym} 4080 -550 0 1 {name=lt1005 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 -400 0 0 {name=MCH0S
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 4040 -430 4040 -450 {lab=ch0}
C {lab_pin.sym} 4040 -450 0 1 {name=lt1006 sig_type=std_logic lab=ch0}
N 4040 -370 4040 -350 {lab=VSS}
C {lab_pin.sym} 4040 -350 0 1 {name=lt1007 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4000 -400 0 0 {name=lt1008 sig_type=std_logic lab=th0}
N 4040 -400 4080 -400 {lab=VSS}
C {lab_pin.sym} 4080 -400 0 1 {name=lt1009 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4300 -700 0 0 {name=CTH1
model=cap_cmim
w=6.21e-6
l=6.21e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 4300 -730 0 0 {name=lt1010 sig_type=std_logic lab=vref_f}
C {lab_pin.sym} 4300 -670 0 0 {name=lt1011 sig_type=std_logic lab=cbh1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 -550 0 0 {name=MCH1R
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 4340 -580 4340 -600 {lab=cbh1}
C {lab_pin.sym} 4340 -600 0 1 {name=lt1012 sig_type=std_logic lab=cbh1}
N 4340 -520 4340 -500 {lab=ch1}
C {lab_pin.sym} 4340 -500 0 1 {name=lt1013 sig_type=std_logic lab=ch1}
C {lab_pin.sym} 4300 -550 0 0 {name=lt1014 sig_type=std_logic lab=rng}
N 4340 -550 4380 -550 {lab=VSS}
C {lab_pin.sym} 4380 -550 0 1 {name=lt1015 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 -400 0 0 {name=MCH1S
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 4340 -430 4340 -450 {lab=ch1}
C {lab_pin.sym} 4340 -450 0 1 {name=lt1016 sig_type=std_logic lab=ch1}
N 4340 -370 4340 -350 {lab=VSS}
C {lab_pin.sym} 4340 -350 0 1 {name=lt1017 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4300 -400 0 0 {name=lt1018 sig_type=std_logic lab=th1}
N 4340 -400 4380 -400 {lab=VSS}
C {lab_pin.sym} 4380 -400 0 1 {name=lt1019 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4600 -700 0 0 {name=CTH2
model=cap_cmim
w=8.8e-6
l=8.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 4600 -730 0 0 {name=lt1020 sig_type=std_logic lab=vref_f}
C {lab_pin.sym} 4600 -670 0 0 {name=lt1021 sig_type=std_logic lab=cbh2}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 -550 0 0 {name=MCH2R
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 4640 -580 4640 -600 {lab=cbh2}
C {lab_pin.sym} 4640 -600 0 1 {name=lt1022 sig_type=std_logic lab=cbh2}
N 4640 -520 4640 -500 {lab=ch2}
C {lab_pin.sym} 4640 -500 0 1 {name=lt1023 sig_type=std_logic lab=ch2}
C {lab_pin.sym} 4600 -550 0 0 {name=lt1024 sig_type=std_logic lab=rng}
N 4640 -550 4680 -550 {lab=VSS}
C {lab_pin.sym} 4680 -550 0 1 {name=lt1025 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 -400 0 0 {name=MCH2S
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 4640 -430 4640 -450 {lab=ch2}
C {lab_pin.sym} 4640 -450 0 1 {name=lt1026 sig_type=std_logic lab=ch2}
N 4640 -370 4640 -350 {lab=VSS}
C {lab_pin.sym} 4640 -350 0 1 {name=lt1027 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4600 -400 0 0 {name=lt1028 sig_type=std_logic lab=th2}
N 4640 -400 4680 -400 {lab=VSS}
C {lab_pin.sym} 4680 -400 0 1 {name=lt1029 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4900 -700 0 0 {name=CTH3
model=cap_cmim
w=12.47e-6
l=12.47e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 4900 -730 0 0 {name=lt1030 sig_type=std_logic lab=vref_f}
C {lab_pin.sym} 4900 -670 0 0 {name=lt1031 sig_type=std_logic lab=cbh3}
C {sg13g2_pr/sg13_lv_nmos.sym} 4920 -550 0 0 {name=MCH3R
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 4940 -580 4940 -600 {lab=cbh3}
C {lab_pin.sym} 4940 -600 0 1 {name=lt1032 sig_type=std_logic lab=cbh3}
N 4940 -520 4940 -500 {lab=ch3}
C {lab_pin.sym} 4940 -500 0 1 {name=lt1033 sig_type=std_logic lab=ch3}
C {lab_pin.sym} 4900 -550 0 0 {name=lt1034 sig_type=std_logic lab=rng}
N 4940 -550 4980 -550 {lab=VSS}
C {lab_pin.sym} 4980 -550 0 1 {name=lt1035 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4920 -400 0 0 {name=MCH3S
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 4940 -430 4940 -450 {lab=ch3}
C {lab_pin.sym} 4940 -450 0 1 {name=lt1036 sig_type=std_logic lab=ch3}
N 4940 -370 4940 -350 {lab=VSS}
C {lab_pin.sym} 4940 -350 0 1 {name=lt1037 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4900 -400 0 0 {name=lt1038 sig_type=std_logic lab=th3}
N 4940 -400 4980 -400 {lab=VSS}
C {lab_pin.sym} 4980 -400 0 1 {name=lt1039 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5200 -700 0 0 {name=CTH4
model=cap_cmim
w=17.65e-6
l=17.65e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 5200 -730 0 0 {name=lt1040 sig_type=std_logic lab=vref_f}
C {lab_pin.sym} 5200 -670 0 0 {name=lt1041 sig_type=std_logic lab=cbh4}
C {sg13g2_pr/sg13_lv_nmos.sym} 5220 -550 0 0 {name=MCH4R
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 5240 -580 5240 -600 {lab=cbh4}
C {lab_pin.sym} 5240 -600 0 1 {name=lt1042 sig_type=std_logic lab=cbh4}
N 5240 -520 5240 -500 {lab=ch4}
C {lab_pin.sym} 5240 -500 0 1 {name=lt1043 sig_type=std_logic lab=ch4}
C {lab_pin.sym} 5200 -550 0 0 {name=lt1044 sig_type=std_logic lab=rng}
N 5240 -550 5280 -550 {lab=VSS}
C {lab_pin.sym} 5280 -550 0 1 {name=lt1045 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5220 -400 0 0 {name=MCH4S
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 5240 -430 5240 -450 {lab=ch4}
C {lab_pin.sym} 5240 -450 0 1 {name=lt1046 sig_type=std_logic lab=ch4}
N 5240 -370 5240 -350 {lab=VSS}
C {lab_pin.sym} 5240 -350 0 1 {name=lt1047 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5200 -400 0 0 {name=lt1048 sig_type=std_logic lab=th4}
N 5240 -400 5280 -400 {lab=VSS}
C {lab_pin.sym} 5280 -400 0 1 {name=lt1049 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5500 -700 0 0 {name=CTH5
model=cap_cmim
w=24.83e-6
l=24.83e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 5500 -730 0 0 {name=lt1050 sig_type=std_logic lab=vref_f}
C {lab_pin.sym} 5500 -670 0 0 {name=lt1051 sig_type=std_logic lab=cbh5}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 -550 0 0 {name=MCH5R
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 5540 -580 5540 -600 {lab=cbh5}
C {lab_pin.sym} 5540 -600 0 1 {name=lt1052 sig_type=std_logic lab=cbh5}
N 5540 -520 5540 -500 {lab=ch5}
C {lab_pin.sym} 5540 -500 0 1 {name=lt1053 sig_type=std_logic lab=ch5}
C {lab_pin.sym} 5500 -550 0 0 {name=lt1054 sig_type=std_logic lab=rng}
N 5540 -550 5580 -550 {lab=VSS}
C {lab_pin.sym} 5580 -550 0 1 {name=lt1055 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 -400 0 0 {name=MCH5S
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 5540 -430 5540 -450 {lab=ch5}
C {lab_pin.sym} 5540 -450 0 1 {name=lt1056 sig_type=std_logic lab=ch5}
N 5540 -370 5540 -350 {lab=VSS}
C {lab_pin.sym} 5540 -350 0 1 {name=lt1057 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5500 -400 0 0 {name=lt1058 sig_type=std_logic lab=uh5}
N 5540 -400 5580 -400 {lab=VSS}
C {lab_pin.sym} 5580 -400 0 1 {name=lt1059 sig_type=std_logic lab=VSS}
T {Switch pair W 1u: range and bit in series; RC under 2 ns on the largest plate} 3900 -300 0 0 0.25 0.25 {}
T {0.5 uA bank: LSB 23.4 fF, 1.24% of that range's C_f; bit 5 is 31.6 LSB as in the string} 3900 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4000 0 0 0 {name=CTL0
model=cap_cmim
w=3.9e-6
l=3.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=lt1060 sig_type=std_logic lab=vref_f}
C {lab_pin.sym} 4000 30 0 0 {name=lt1061 sig_type=std_logic lab=cbl0}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 150 0 0 {name=MCL0R
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 4040 120 4040 100 {lab=cbl0}
C {lab_pin.sym} 4040 100 0 1 {name=lt1062 sig_type=std_logic lab=cbl0}
N 4040 180 4040 200 {lab=cl0}
C {lab_pin.sym} 4040 200 0 1 {name=lt1063 sig_type=std_logic lab=cl0}
C {lab_pin.sym} 4000 150 0 0 {name=lt1064 sig_type=std_logic lab=rng_b}
N 4040 150 4080 150 {lab=VSS}
C {lab_pin.sym} 4080 150 0 1 {name=lt1065 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 300 0 0 {name=MCL0S
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 4040 270 4040 250 {lab=cl0}
C {lab_pin.sym} 4040 250 0 1 {name=lt1066 sig_type=std_logic lab=cl0}
N 4040 330 4040 350 {lab=VSS}
C {lab_pin.sym} 4040 350 0 1 {name=lt1067 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4000 300 0 0 {name=lt1068 sig_type=std_logic lab=tl0}
N 4040 300 4080 300 {lab=VSS}
C {lab_pin.sym} 4080 300 0 1 {name=lt1069 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4300 0 0 0 {name=CTL1
model=cap_cmim
w=5.54e-6
l=5.54e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 4300 -30 0 0 {name=lt1070 sig_type=std_logic lab=vref_f}
C {lab_pin.sym} 4300 30 0 0 {name=lt1071 sig_type=std_logic lab=cbl1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 150 0 0 {name=MCL1R
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 4340 120 4340 100 {lab=cbl1}
C {lab_pin.sym} 4340 100 0 1 {name=lt1072 sig_type=std_logic lab=cbl1}
N 4340 180 4340 200 {lab=cl1}
C {lab_pin.sym} 4340 200 0 1 {name=lt1073 sig_type=std_logic lab=cl1}
C {lab_pin.sym} 4300 150 0 0 {name=lt1074 sig_type=std_logic lab=rng_b}
N 4340 150 4380 150 {lab=VSS}
C {lab_pin.sym} 4380 150 0 1 {name=lt1075 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 300 0 0 {name=MCL1S
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 4340 270 4340 250 {lab=cl1}
C {lab_pin.sym} 4340 250 0 1 {name=lt1076 sig_type=std_logic lab=cl1}
N 4340 330 4340 350 {lab=VSS}
C {lab_pin.sym} 4340 350 0 1 {name=lt1077 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4300 300 0 0 {name=lt1078 sig_type=std_logic lab=tl1}
N 4340 300 4380 300 {lab=VSS}
C {lab_pin.sym} 4380 300 0 1 {name=lt1079 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4600 0 0 0 {name=CTL2
model=cap_cmim
w=7.86e-6
l=7.86e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 4600 -30 0 0 {name=lt1080 sig_type=std_logic lab=vref_f}
C {lab_pin.sym} 4600 30 0 0 {name=lt1081 sig_type=std_logic lab=cbl2}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 150 0 0 {name=MCL2R
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 4640 120 4640 100 {lab=cbl2}
C {lab_pin.sym} 4640 100 0 1 {name=lt1082 sig_type=std_logic lab=cbl2}
N 4640 180 4640 200 {lab=cl2}
C {lab_pin.sym} 4640 200 0 1 {name=lt1083 sig_type=std_logic lab=cl2}
C {lab_pin.sym} 4600 150 0 0 {name=lt1084 sig_type=std_logic lab=rng_b}
N 4640 150 4680 150 {lab=VSS}
C {lab_pin.sym} 4680 150 0 1 {name=lt1085 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 300 0 0 {name=MCL2S
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 4640 270 4640 250 {lab=cl2}
C {lab_pin.sym} 4640 250 0 1 {name=lt1086 sig_type=std_logic lab=cl2}
N 4640 330 4640 350 {lab=VSS}
C {lab_pin.sym} 4640 350 0 1 {name=lt1087 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4600 300 0 0 {name=lt1088 sig_type=std_logic lab=tl2}
N 4640 300 4680 300 {lab=VSS}
C {lab_pin.sym} 4680 300 0 1 {name=lt1089 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4900 0 0 0 {name=CTL3
model=cap_cmim
w=11.13e-6
l=11.13e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 4900 -30 0 0 {name=lt1090 sig_type=std_logic lab=vref_f}
C {lab_pin.sym} 4900 30 0 0 {name=lt1091 sig_type=std_logic lab=cbl3}
C {sg13g2_pr/sg13_lv_nmos.sym} 4920 150 0 0 {name=MCL3R
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 4940 120 4940 100 {lab=cbl3}
C {lab_pin.sym} 4940 100 0 1 {name=lt1092 sig_type=std_logic lab=cbl3}
N 4940 180 4940 200 {lab=cl3}
C {lab_pin.sym} 4940 200 0 1 {name=lt1093 sig_type=std_logic lab=cl3}
C {lab_pin.sym} 4900 150 0 0 {name=lt1094 sig_type=std_logic lab=rng_b}
N 4940 150 4980 150 {lab=VSS}
C {lab_pin.sym} 4980 150 0 1 {name=lt1095 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4920 300 0 0 {name=MCL3S
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 4940 270 4940 250 {lab=cl3}
C {lab_pin.sym} 4940 250 0 1 {name=lt1096 sig_type=std_logic lab=cl3}
N 4940 330 4940 350 {lab=VSS}
C {lab_pin.sym} 4940 350 0 1 {name=lt1097 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4900 300 0 0 {name=lt1098 sig_type=std_logic lab=tl3}
N 4940 300 4980 300 {lab=VSS}
C {lab_pin.sym} 4980 300 0 1 {name=lt1099 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5200 0 0 0 {name=CTL4
model=cap_cmim
w=15.77e-6
l=15.77e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 5200 -30 0 0 {name=lt1100 sig_type=std_logic lab=vref_f}
C {lab_pin.sym} 5200 30 0 0 {name=lt1101 sig_type=std_logic lab=cbl4}
C {sg13g2_pr/sg13_lv_nmos.sym} 5220 150 0 0 {name=MCL4R
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 5240 120 5240 100 {lab=cbl4}
C {lab_pin.sym} 5240 100 0 1 {name=lt1102 sig_type=std_logic lab=cbl4}
N 5240 180 5240 200 {lab=cl4}
C {lab_pin.sym} 5240 200 0 1 {name=lt1103 sig_type=std_logic lab=cl4}
C {lab_pin.sym} 5200 150 0 0 {name=lt1104 sig_type=std_logic lab=rng_b}
N 5240 150 5280 150 {lab=VSS}
C {lab_pin.sym} 5280 150 0 1 {name=lt1105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5220 300 0 0 {name=MCL4S
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 5240 270 5240 250 {lab=cl4}
C {lab_pin.sym} 5240 250 0 1 {name=lt1106 sig_type=std_logic lab=cl4}
N 5240 330 5240 350 {lab=VSS}
C {lab_pin.sym} 5240 350 0 1 {name=lt1107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5200 300 0 0 {name=lt1108 sig_type=std_logic lab=tl4}
N 5240 300 5280 300 {lab=VSS}
C {lab_pin.sym} 5280 300 0 1 {name=lt1109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5500 0 0 0 {name=CTL5
model=cap_cmim
w=22.18e-6
l=22.18e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 5500 -30 0 0 {name=lt1110 sig_type=std_logic lab=vref_f}
C {lab_pin.sym} 5500 30 0 0 {name=lt1111 sig_type=std_logic lab=cbl5}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 150 0 0 {name=MCL5R
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 5540 120 5540 100 {lab=cbl5}
C {lab_pin.sym} 5540 100 0 1 {name=lt1112 sig_type=std_logic lab=cbl5}
N 5540 180 5540 200 {lab=cl5}
C {lab_pin.sym} 5540 200 0 1 {name=lt1113 sig_type=std_logic lab=cl5}
C {lab_pin.sym} 5500 150 0 0 {name=lt1114 sig_type=std_logic lab=rng_b}
N 5540 150 5580 150 {lab=VSS}
C {lab_pin.sym} 5580 150 0 1 {name=lt1115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 300 0 0 {name=MCL5S
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
N 5540 270 5540 250 {lab=cl5}
C {lab_pin.sym} 5540 250 0 1 {name=lt1116 sig_type=std_logic lab=cl5}
N 5540 330 5540 350 {lab=VSS}
C {lab_pin.sym} 5540 350 0 1 {name=lt1117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5500 300 0 0 {name=lt1118 sig_type=std_logic lab=ul5}
N 5540 300 5580 300 {lab=VSS}
C {lab_pin.sym} 5580 300 0 1 {name=lt1119 sig_type=std_logic lab=VSS}
T {Switch pair W 1u: range and bit in series; RC under 2 ns on the largest plate} 3900 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -520 0 0 {name=MIUHN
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
N 6020 -550 6020 -570 {lab=uh5}
C {lab_pin.sym} 6020 -570 0 1 {name=lt1120 sig_type=std_logic lab=uh5}
N 6020 -490 6020 -470 {lab=VSS}
C {lab_pin.sym} 6020 -470 0 1 {name=lt1121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5980 -520 0 0 {name=lt1122 sig_type=std_logic lab=th5}
N 6020 -520 6060 -520 {lab=VSS}
C {lab_pin.sym} 6060 -520 0 1 {name=lt1123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 -640 0 0 {name=MIUHP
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
N 6020 -670 6020 -690 {lab=VDD}
C {lab_pin.sym} 6020 -690 0 1 {name=lt1124 sig_type=std_logic lab=VDD}
N 6020 -610 6020 -590 {lab=uh5}
C {lab_pin.sym} 6020 -590 0 1 {name=lt1125 sig_type=std_logic lab=uh5}
C {lab_pin.sym} 5980 -640 0 0 {name=lt1126 sig_type=std_logic lab=th5}
N 6020 -640 6060 -640 {lab=VDD}
C {lab_pin.sym} 6060 -640 0 1 {name=lt1127 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -20 0 0 {name=MIULN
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
N 6020 -50 6020 -70 {lab=ul5}
C {lab_pin.sym} 6020 -70 0 1 {name=lt1128 sig_type=std_logic lab=ul5}
N 6020 10 6020 30 {lab=VSS}
C {lab_pin.sym} 6020 30 0 1 {name=lt1129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5980 -20 0 0 {name=lt1130 sig_type=std_logic lab=tl5}
N 6020 -20 6060 -20 {lab=VSS}
C {lab_pin.sym} 6060 -20 0 1 {name=lt1131 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 -140 0 0 {name=MIULP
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
N 6020 -170 6020 -190 {lab=VDD}
C {lab_pin.sym} 6020 -190 0 1 {name=lt1132 sig_type=std_logic lab=VDD}
N 6020 -110 6020 -90 {lab=ul5}
C {lab_pin.sym} 6020 -90 0 1 {name=lt1133 sig_type=std_logic lab=ul5}
C {lab_pin.sym} 5980 -140 0 0 {name=lt1134 sig_type=std_logic lab=tl5}
N 6020 -140 6060 -140 {lab=VDD}
C {lab_pin.sym} 6060 -140 0 1 {name=lt1135 sig_type=std_logic lab=VDD}
T {Sign bit inverted: bit 5 of the offset code} 5950 -800 0 0 0.25 0.25 {}
