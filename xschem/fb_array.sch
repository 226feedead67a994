v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -480 -360 0 0 {name=p1 lab=gp}
C {ipin.sym} -480 60 0 0 {name=p2 lab=pc}
C {opin.sym} 1820 -120 0 0 {name=p3 lab=dref}
C {opin.sym} 1820 -90 0 0 {name=p4 lab=iout1}
C {opin.sym} 1820 -60 0 0 {name=p5 lab=iout2}
C {opin.sym} 1820 -30 0 0 {name=p6 lab=iout3}
C {opin.sym} 1820 0 0 0 {name=p7 lab=iout4}
C {iopin.sym} -480 -540 0 0 {name=p8 lab=VDD}
C {iopin.sym} -480 440 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MR1
l=3.2u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.38e-12
ad=2.38e-12
ps=14.68e-6
pd=14.68e-6}
N 20 -330 20 -310 {lab=sr}
C {lab_pin.sym} 20 -310 0 1 {name=l10 sig_type=std_logic lab=sr}
C {lab_pin.sym} -20 -360 0 0 {name=l11 sig_type=std_logic lab=gp}
N 20 -390 20 -410 {lab=VDD}
C {lab_pin.sym} 20 -410 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 20 -360 100 -360 {lab=VDD}
C {lab_pin.sym} 100 -360 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MR2
l=3.2u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.38e-12
ad=2.38e-12
ps=14.68e-6
pd=14.68e-6}
N 20 -170 20 -150 {lab=sr}
C {lab_pin.sym} 20 -150 0 1 {name=l14 sig_type=std_logic lab=sr}
C {lab_pin.sym} -20 -200 0 0 {name=l15 sig_type=std_logic lab=gp}
N 20 -230 20 -250 {lab=VDD}
C {lab_pin.sym} 20 -250 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 20 -200 100 -200 {lab=VDD}
C {lab_pin.sym} 100 -200 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -360 0 0 {name=M11
l=3.2u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.38e-12
ad=2.38e-12
ps=14.68e-6
pd=14.68e-6}
N 340 -330 340 -310 {lab=s1}
C {lab_pin.sym} 340 -310 0 1 {name=l18 sig_type=std_logic lab=s1}
C {lab_pin.sym} 300 -360 0 0 {name=l19 sig_type=std_logic lab=gp}
N 340 -390 340 -410 {lab=VDD}
C {lab_pin.sym} 340 -410 0 1 {name=l20 sig_type=std_logic lab=VDD}
N 340 -360 420 -360 {lab=VDD}
C {lab_pin.sym} 420 -360 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -200 0 0 {name=M12
l=3.2u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.38e-12
ad=2.38e-12
ps=14.68e-6
pd=14.68e-6}
N 340 -170 340 -150 {lab=s1}
C {lab_pin.sym} 340 -150 0 1 {name=l22 sig_type=std_logic lab=s1}
C {lab_pin.sym} 300 -200 0 0 {name=l23 sig_type=std_logic lab=gp}
N 340 -230 340 -250 {lab=VDD}
C {lab_pin.sym} 340 -250 0 1 {name=l24 sig_type=std_logic lab=VDD}
N 340 -200 420 -200 {lab=VDD}
C {lab_pin.sym} 420 -200 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -360 0 0 {name=M21
l=3.2u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.38e-12
ad=2.38e-12
ps=14.68e-6
pd=14.68e-6}
N 660 -330 660 -310 {lab=s2}
C {lab_pin.sym} 660 -310 0 1 {name=l26 sig_type=std_logic lab=s2}
C {lab_pin.sym} 620 -360 0 0 {name=l27 sig_type=std_logic lab=gp}
N 660 -390 660 -410 {lab=VDD}
C {lab_pin.sym} 660 -410 0 1 {name=l28 sig_type=std_logic lab=VDD}
N 660 -360 740 -360 {lab=VDD}
C {lab_pin.sym} 740 -360 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 0 {name=M22
l=3.2u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.38e-12
ad=2.38e-12
ps=14.68e-6
pd=14.68e-6}
N 660 -170 660 -150 {lab=s2}
C {lab_pin.sym} 660 -150 0 1 {name=l30 sig_type=std_logic lab=s2}
C {lab_pin.sym} 620 -200 0 0 {name=l31 sig_type=std_logic lab=gp}
N 660 -230 660 -250 {lab=VDD}
C {lab_pin.sym} 660 -250 0 1 {name=l32 sig_type=std_logic lab=VDD}
N 660 -200 740 -200 {lab=VDD}
C {lab_pin.sym} 740 -200 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -360 0 0 {name=M31
l=3.2u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.38e-12
ad=2.38e-12
ps=14.68e-6
pd=14.68e-6}
N 980 -330 980 -310 {lab=s3}
C {lab_pin.sym} 980 -310 0 1 {name=l34 sig_type=std_logic lab=s3}
C {lab_pin.sym} 940 -360 0 0 {name=l35 sig_type=std_logic lab=gp}
N 980 -390 980 -410 {lab=VDD}
C {lab_pin.sym} 980 -410 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 980 -360 1060 -360 {lab=VDD}
C {lab_pin.sym} 1060 -360 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=M32
l=3.2u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.38e-12
ad=2.38e-12
ps=14.68e-6
pd=14.68e-6}
N 980 -170 980 -150 {lab=s3}
C {lab_pin.sym} 980 -150 0 1 {name=l38 sig_type=std_logic lab=s3}
C {lab_pin.sym} 940 -200 0 0 {name=l39 sig_type=std_logic lab=gp}
N 980 -230 980 -250 {lab=VDD}
C {lab_pin.sym} 980 -250 0 1 {name=l40 sig_type=std_logic lab=VDD}
N 980 -200 1060 -200 {lab=VDD}
C {lab_pin.sym} 1060 -200 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -360 0 0 {name=M41
l=3.2u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.38e-12
ad=2.38e-12
ps=14.68e-6
pd=14.68e-6}
N 1300 -330 1300 -310 {lab=s4}
C {lab_pin.sym} 1300 -310 0 1 {name=l42 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1260 -360 0 0 {name=l43 sig_type=std_logic lab=gp}
N 1300 -390 1300 -410 {lab=VDD}
C {lab_pin.sym} 1300 -410 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 1300 -360 1380 -360 {lab=VDD}
C {lab_pin.sym} 1380 -360 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -200 0 0 {name=M42
l=3.2u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.38e-12
ad=2.38e-12
ps=14.68e-6
pd=14.68e-6}
N 1300 -170 1300 -150 {lab=s4}
C {lab_pin.sym} 1300 -150 0 1 {name=l46 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1260 -200 0 0 {name=l47 sig_type=std_logic lab=gp}
N 1300 -230 1300 -250 {lab=VDD}
C {lab_pin.sym} 1300 -250 0 1 {name=l48 sig_type=std_logic lab=VDD}
N 1300 -200 1380 -200 {lab=VDD}
C {lab_pin.sym} 1380 -200 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MCR
l=1u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-12
ad=3.8e-12
ps=41.36e-6
pd=20.76e-6}
N 20 90 20 110 {lab=dref}
C {lab_pin.sym} 20 110 0 1 {name=l50 sig_type=std_logic lab=dref}
C {lab_pin.sym} -20 60 0 0 {name=l51 sig_type=std_logic lab=pc}
N 20 30 20 10 {lab=sr}
C {lab_pin.sym} 20 10 0 1 {name=l52 sig_type=std_logic lab=sr}
N 20 60 100 60 {lab=VDD}
C {lab_pin.sym} 100 60 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 60 0 0 {name=MC1
l=1u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-12
ad=3.8e-12
ps=41.36e-6
pd=20.76e-6}
N 340 90 340 110 {lab=iout1}
C {lab_pin.sym} 340 110 0 1 {name=l54 sig_type=std_logic lab=iout1}
C {lab_pin.sym} 300 60 0 0 {name=l55 sig_type=std_logic lab=pc}
N 340 30 340 10 {lab=s1}
C {lab_pin.sym} 340 10 0 1 {name=l56 sig_type=std_logic lab=s1}
N 340 60 420 60 {lab=VDD}
C {lab_pin.sym} 420 60 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 60 0 0 {name=MC2
l=1u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-12
ad=3.8e-12
ps=41.36e-6
pd=20.76e-6}
N 660 90 660 110 {lab=iout2}
C {lab_pin.sym} 660 110 0 1 {name=l58 sig_type=std_logic lab=iout2}
C {lab_pin.sym} 620 60 0 0 {name=l59 sig_type=std_logic lab=pc}
N 660 30 660 10 {lab=s2}
C {lab_pin.sym} 660 10 0 1 {name=l60 sig_type=std_logic lab=s2}
N 660 60 740 60 {lab=VDD}
C {lab_pin.sym} 740 60 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 60 0 0 {name=MC3
l=1u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-12
ad=3.8e-12
ps=41.36e-6
pd=20.76e-6}
N 980 90 980 110 {lab=iout3}
C {lab_pin.sym} 980 110 0 1 {name=l62 sig_type=std_logic lab=iout3}
C {lab_pin.sym} 940 60 0 0 {name=l63 sig_type=std_logic lab=pc}
N 980 30 980 10 {lab=s3}
C {lab_pin.sym} 980 10 0 1 {name=l64 sig_type=std_logic lab=s3}
N 980 60 1060 60 {lab=VDD}
C {lab_pin.sym} 1060 60 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 60 0 0 {name=MC4
l=1u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-12
ad=3.8e-12
ps=41.36e-6
pd=20.76e-6}
N 1300 90 1300 110 {lab=iout4}
C {lab_pin.sym} 1300 110 0 1 {name=l66 sig_type=std_logic lab=iout4}
C {lab_pin.sym} 1260 60 0 0 {name=l67 sig_type=std_logic lab=pc}
N 1300 30 1300 10 {lab=s4}
C {lab_pin.sym} 1300 10 0 1 {name=l68 sig_type=std_logic lab=s4}
N 1300 60 1380 60 {lab=VDD}
C {lab_pin.sym} 1380 60 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -360 0 0 {name=MDM1
l=3.2u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.38e-12
ad=2.38e-12
ps=14.68e-6
pd=14.68e-6}
N -300 -330 -300 -310 {lab=VDD}
C {lab_pin.sym} -300 -310 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -340 -360 0 0 {name=l71 sig_type=std_logic lab=VDD}
N -300 -390 -300 -410 {lab=VDD}
C {lab_pin.sym} -300 -410 0 1 {name=l72 sig_type=std_logic lab=VDD}
N -300 -360 -220 -360 {lab=VDD}
C {lab_pin.sym} -220 -360 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -200 0 0 {name=MDM2
l=3.2u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.38e-12
ad=2.38e-12
ps=14.68e-6
pd=14.68e-6}
N -300 -170 -300 -150 {lab=VDD}
C {lab_pin.sym} -300 -150 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -340 -200 0 0 {name=l75 sig_type=std_logic lab=VDD}
N -300 -230 -300 -250 {lab=VDD}
C {lab_pin.sym} -300 -250 0 1 {name=l76 sig_type=std_logic lab=VDD}
N -300 -200 -220 -200 {lab=VDD}
C {lab_pin.sym} -220 -200 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -360 0 0 {name=MDM3
l=3.2u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.38e-12
ad=2.38e-12
ps=14.68e-6
pd=14.68e-6}
N 1620 -330 1620 -310 {lab=VDD}
C {lab_pin.sym} 1620 -310 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -360 0 0 {name=l79 sig_type=std_logic lab=VDD}
N 1620 -390 1620 -410 {lab=VDD}
C {lab_pin.sym} 1620 -410 0 1 {name=l80 sig_type=std_logic lab=VDD}
N 1620 -360 1700 -360 {lab=VDD}
C {lab_pin.sym} 1700 -360 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MDM4
l=3.2u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.38e-12
ad=2.38e-12
ps=14.68e-6
pd=14.68e-6}
N 1620 -170 1620 -150 {lab=VDD}
C {lab_pin.sym} 1620 -150 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -200 0 0 {name=l83 sig_type=std_logic lab=VDD}
N 1620 -230 1620 -250 {lab=VDD}
C {lab_pin.sym} 1620 -250 0 1 {name=l84 sig_type=std_logic lab=VDD}
N 1620 -200 1700 -200 {lab=VDD}
C {lab_pin.sym} 1700 -200 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 60 0 0 {name=MDC1
l=1u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-12
ad=3.8e-12
ps=41.36e-6
pd=20.76e-6}
N -300 90 -300 110 {lab=VDD}
C {lab_pin.sym} -300 110 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -340 60 0 0 {name=l87 sig_type=std_logic lab=VDD}
N -300 30 -300 10 {lab=VDD}
C {lab_pin.sym} -300 10 0 1 {name=l88 sig_type=std_logic lab=VDD}
N -300 60 -220 60 {lab=VDD}
C {lab_pin.sym} -220 60 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 60 0 0 {name=MDC2
l=1u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=6.8e-12
ad=3.8e-12
ps=41.36e-6
pd=20.76e-6}
N 1620 90 1620 110 {lab=VDD}
C {lab_pin.sym} 1620 110 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 60 0 0 {name=l91 sig_type=std_logic lab=VDD}
N 1620 30 1620 10 {lab=VDD}
C {lab_pin.sym} 1620 10 0 1 {name=l92 sig_type=std_logic lab=VDD}
N 1620 60 1700 60 {lab=VDD}
C {lab_pin.sym} 1700 60 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 80 300 0 0 {name=CW1
model=cparasitic
C=30f
spiceprefix=X}
C {lab_pin.sym} 80 270 0 0 {name=l94 sig_type=std_logic lab=gp}
C {lab_pin.sym} 80 330 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 300 0 0 {name=CW2
model=cparasitic
C=15f
spiceprefix=X}
C {lab_pin.sym} 260 270 0 0 {name=l96 sig_type=std_logic lab=pc}
C {lab_pin.sym} 260 330 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 440 300 0 0 {name=CW3
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l98 sig_type=std_logic lab=dref}
C {lab_pin.sym} 440 330 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 620 300 0 0 {name=CW4
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l100 sig_type=std_logic lab=iout1}
C {lab_pin.sym} 620 330 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=CW5
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l102 sig_type=std_logic lab=iout2}
C {lab_pin.sym} 800 330 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 980 300 0 0 {name=CW6
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=l104 sig_type=std_logic lab=iout3}
C {lab_pin.sym} 980 330 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1160 300 0 0 {name=CW7
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 1160 270 0 0 {name=l106 sig_type=std_logic lab=iout4}
C {lab_pin.sym} 1160 330 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {44.8 um2 a unit: pair sigma 0.66% at ss_cold} -40 -520 0 0 0.3 0.3 {}
T {Halves W/L 7u/3.2u, IC about 4 at 5 uA} -40 -490 0 0 0.3 0.3 {}
T {Cascodes: V_DSsat about 0.1 V at 5 uA} -40 -90 0 0 0.3 0.3 {}
T {Headroom at ss_cold with output at 0.7 V} -40 -60 0 0 0.3 0.3 {}
T {Row-end dummies} -380 -450 0 0 0.3 0.3 {}
T {Row-end dummies} 1540 -450 0 0 0.3 0.3 {}
T {Reference unit (OTA second stage)} -40 -450 0 0 0.3 0.3 {}
T {Unit 1} 280 -450 0 0 0.3 0.3 {}
T {Unit 2} 600 -450 0 0 0.3 0.3 {}
T {Unit 3} 920 -450 0 0 0.3 0.3 {}
T {Unit 4} 1240 -450 0 0 0.3 0.3 {}
T {Wire load estimates: gp and pc cross every unit} -40 380 0 0 0.3 0.3 {}
