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
w=34.2e-6
l=34.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 620 -310 0 0 {name=l45 sig_type=std_logic lab=vref_f}
C {lab_pin.sym} 620 -250 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 -280 0 0 {name=CFL
model=cap_cmim
w=7e-6
l=7e-6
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
C {lab_pin.sym} 1020 -300 0 0 {name=l50 sig_type=std_logic lab=rng_b}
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
C {lab_pin.sym} 1260 -300 0 0 {name=l54 sig_type=std_logic lab=rng}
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
C {lab_pin.sym} 1500 -300 0 0 {name=l58 sig_type=std_logic lab=rng}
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
C {lab_pin.sym} 1740 -300 0 0 {name=l62 sig_type=std_logic lab=rng_b}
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
T {C_fH: the low range's C_L and C_CH, less C_fL} 560 -450 0 0 0.3 0.3 {}
T {C_fL kept at 7 um, its hold is shared with the layout} 560 -425 0 0 0.3 0.3 {}
T {C_fL to vref_f in low range} 980 -450 0 0 0.3 0.3 {}
T {C_F2 on f2: part of C_f behind the bypass in high range} 560 -700 0 0 0.3 0.3 {}
T {In low range it sits behind one unit of ten and adds little} 560 -675 0 0 0.3 0.3 {}
T {C_fL held at VREF in high range} 1460 -450 0 0 0.3 0.3 {}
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
l=20.2e-6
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
T {RZ 30 kOhm: moves the Miller zero into the left half plane} 3300 -640 0 0 0.3 0.3 {}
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
