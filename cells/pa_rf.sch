v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q1 AND BALLAST} 100 -440 0 0 0.4 0.4 {}
T {Q2 SENSE} 100 200 0 0 0.4 0.4 {}
T {CASCODE} 100 860 0 0 0.4 0.4 {}
T {STABILISER} 100 1300 0 0 0.4 0.4 {}
T {Rb1 to Rb8 are 0.5u x 40u (about 20 kohm),
large beside the base's RF impedance, with their
shunt loss to the bypassed vb keeping K above 1} 100 -340 0 0 0.25 0.25 {}
T {C1 to C8 are 25u x 25u (about 0.94 pF), ten times the
base capacitance, top plate on the base so that the
bottom plate's substrate capacitance loads rfin instead} 900 -340 0 0 0.25 0.25 {}
T {eight Nx=5 units, 40 emitters, 0.25 mA a unit
at idle, one ballast and one coupling cap a unit} 1500 -340 0 0 0.25 0.25 {}
T {five Rb units in series, the
inverse of Q2's 1/5 area
against a Q1 unit} 280 400 0 0 0.25 0.25 {}
T {11.2u x 11.2u, 1/5 of a unit's,
so Q2 sees Q1's base drive} 440 500 0 0 0.25 0.25 {}
T {Nx=1, 1/40 of Q1,
collector on q} 700 680 0 0 0.25 0.25 {}
T {ten 150u/0.45u units of five 30 um fingers, 1.5 mm in all,
so Vgs rises about 0.4 V to the P1dB peak; few wide fingers
keep the extracted core quick to simulate} 280 940 0 0 0.25 0.25 {}
T {M1's gate is bypassed to vdd in pa_gate,
because a bypass to vss returns through the
ground inductance and makes the cascode unstable} 2700 920 0 0 0.25 0.25 {}
T {about 1 kohm with 2 pF lowers S22
enough for K above 1 and costs
about 0.3 dB of gain} 400 1460 0 0 0.25 0.25 {}
N 150 -70 150 0 {lab=b1}
N 150 0 240 0 {lab=b1}
N 240 -70 240 0 {lab=b1}
N 240 0 280 0 {lab=b1}
N 320 0 360 0 {lab=vss}
N 360 0 360 30 {lab=vss}
N 450 -70 450 0 {lab=b2}
N 450 0 540 0 {lab=b2}
N 540 -70 540 0 {lab=b2}
N 540 0 580 0 {lab=b2}
N 620 0 660 0 {lab=vss}
N 660 0 660 30 {lab=vss}
N 750 -70 750 0 {lab=b3}
N 750 0 840 0 {lab=b3}
N 840 -70 840 0 {lab=b3}
N 840 0 880 0 {lab=b3}
N 920 0 960 0 {lab=vss}
N 960 0 960 30 {lab=vss}
N 1050 -70 1050 0 {lab=b4}
N 1050 0 1140 0 {lab=b4}
N 1140 -70 1140 0 {lab=b4}
N 1140 0 1180 0 {lab=b4}
N 1220 0 1260 0 {lab=vss}
N 1260 0 1260 30 {lab=vss}
N 1350 -70 1350 0 {lab=b5}
N 1350 0 1440 0 {lab=b5}
N 1440 -70 1440 0 {lab=b5}
N 1440 0 1480 0 {lab=b5}
N 1520 0 1560 0 {lab=vss}
N 1560 0 1560 30 {lab=vss}
N 1650 -70 1650 0 {lab=b6}
N 1650 0 1740 0 {lab=b6}
N 1740 -70 1740 0 {lab=b6}
N 1740 0 1780 0 {lab=b6}
N 1820 0 1860 0 {lab=vss}
N 1860 0 1860 30 {lab=vss}
N 1950 -70 1950 0 {lab=b7}
N 1950 0 2040 0 {lab=b7}
N 2040 -70 2040 0 {lab=b7}
N 2040 0 2080 0 {lab=b7}
N 2120 0 2160 0 {lab=vss}
N 2160 0 2160 30 {lab=vss}
N 2250 -70 2250 0 {lab=b8}
N 2250 0 2340 0 {lab=b8}
N 2340 -70 2340 0 {lab=b8}
N 2340 0 2380 0 {lab=b8}
N 2420 0 2460 0 {lab=vss}
N 2460 0 2460 30 {lab=vss}
N 200 670 200 700 {lab=bs}
N 200 700 400 700 {lab=bs}
N 400 670 400 700 {lab=bs}
N 400 700 540 700 {lab=bs}
N 580 700 620 700 {lab=vss}
N 620 700 620 730 {lab=vss}
N 320 1100 410 1100 {lab=vss}
N 570 1100 660 1100 {lab=vss}
N 820 1100 910 1100 {lab=vss}
N 1070 1100 1160 1100 {lab=vss}
N 1320 1100 1410 1100 {lab=vss}
N 1570 1100 1660 1100 {lab=vss}
N 1820 1100 1910 1100 {lab=vss}
N 2070 1100 2160 1100 {lab=vss}
N 2320 1100 2410 1100 {lab=vss}
N 2570 1100 2660 1100 {lab=vss}
N 300 1500 300 1520 {lab=st}
N 300 1520 300 1540 {lab=st}
C {ipin.sym} -200 -440 0 0 {name=p1 lab=rfin sim_pinnumber=1}
C {opin.sym} -200 -410 0 0 {name=p2 lab=rfout sim_pinnumber=2}
C {ipin.sym} -200 -380 0 0 {name=p3 lab=vb sim_pinnumber=3}
C {iopin.sym} -200 -350 0 0 {name=p4 lab=q sim_pinnumber=4}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=cg sim_pinnumber=5}
C {iopin.sym} -200 -290 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/rppd.sym} 150 -100 0 0 {name=Rb1
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=5.2k
}
C {sg13g2_pr/cap_cmim.sym} 240 -100 2 0 {name=C1
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1a
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 150 -130 1 0 {name=l1 lab=vb}
C {lab_pin.sym} 240 -130 1 0 {name=l2 lab=rfin}
C {lab_pin.sym} 150 0 0 0 {name=l3 lab=b1}
C {lab_pin.sym} 320 -30 1 0 {name=l4 lab=x}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=e1}
C {sg13g2_pr/rppd.sym} 450 -100 0 0 {name=Rb2
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=5.2k
}
C {sg13g2_pr/cap_cmim.sym} 540 -100 2 0 {name=C2
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1b
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 450 -130 1 0 {name=l6 lab=vb}
C {lab_pin.sym} 540 -130 1 0 {name=l7 lab=rfin}
C {lab_pin.sym} 450 0 0 0 {name=l8 lab=b2}
C {lab_pin.sym} 620 -30 1 0 {name=l9 lab=x}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=e2}
C {sg13g2_pr/rppd.sym} 750 -100 0 0 {name=Rb3
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=5.2k
}
C {sg13g2_pr/cap_cmim.sym} 840 -100 2 0 {name=C3
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q1c
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 750 -130 1 0 {name=l11 lab=vb}
C {lab_pin.sym} 840 -130 1 0 {name=l12 lab=rfin}
C {lab_pin.sym} 750 0 0 0 {name=l13 lab=b3}
C {lab_pin.sym} 920 -30 1 0 {name=l14 lab=x}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=e3}
C {sg13g2_pr/rppd.sym} 1050 -100 0 0 {name=Rb4
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=5.2k
}
C {sg13g2_pr/cap_cmim.sym} 1140 -100 2 0 {name=C4
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q1d
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 1050 -130 1 0 {name=l16 lab=vb}
C {lab_pin.sym} 1140 -130 1 0 {name=l17 lab=rfin}
C {lab_pin.sym} 1050 0 0 0 {name=l18 lab=b4}
C {lab_pin.sym} 1220 -30 1 0 {name=l19 lab=x}
C {lab_pin.sym} 1220 30 0 1 {name=l20 lab=e4}
C {sg13g2_pr/rppd.sym} 1350 -100 0 0 {name=Rb5
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=5.2k
}
C {sg13g2_pr/cap_cmim.sym} 1440 -100 2 0 {name=C5
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q1e
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 1350 -130 1 0 {name=l21 lab=vb}
C {lab_pin.sym} 1440 -130 1 0 {name=l22 lab=rfin}
C {lab_pin.sym} 1350 0 0 0 {name=l23 lab=b5}
C {lab_pin.sym} 1520 -30 1 0 {name=l24 lab=x}
C {lab_pin.sym} 1520 30 0 1 {name=l25 lab=e5}
C {sg13g2_pr/rppd.sym} 1650 -100 0 0 {name=Rb6
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=5.2k
}
C {sg13g2_pr/cap_cmim.sym} 1740 -100 2 0 {name=C6
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Q1f
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 1650 -130 1 0 {name=l26 lab=vb}
C {lab_pin.sym} 1740 -130 1 0 {name=l27 lab=rfin}
C {lab_pin.sym} 1650 0 0 0 {name=l28 lab=b6}
C {lab_pin.sym} 1820 -30 1 0 {name=l29 lab=x}
C {lab_pin.sym} 1820 30 0 1 {name=l30 lab=e6}
C {sg13g2_pr/rppd.sym} 1950 -100 0 0 {name=Rb7
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=5.2k
}
C {sg13g2_pr/cap_cmim.sym} 2040 -100 2 0 {name=C7
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q1g
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 1950 -130 1 0 {name=l31 lab=vb}
C {lab_pin.sym} 2040 -130 1 0 {name=l32 lab=rfin}
C {lab_pin.sym} 1950 0 0 0 {name=l33 lab=b7}
C {lab_pin.sym} 2120 -30 1 0 {name=l34 lab=x}
C {lab_pin.sym} 2120 30 0 1 {name=l35 lab=e7}
C {sg13g2_pr/rppd.sym} 2250 -100 0 0 {name=Rb8
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=5.2k
}
C {sg13g2_pr/cap_cmim.sym} 2340 -100 2 0 {name=C8
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=Q1h
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 2250 -130 1 0 {name=l36 lab=vb}
C {lab_pin.sym} 2340 -130 1 0 {name=l37 lab=rfin}
C {lab_pin.sym} 2250 0 0 0 {name=l38 lab=b8}
C {lab_pin.sym} 2420 -30 1 0 {name=l39 lab=x}
C {lab_pin.sym} 2420 30 0 1 {name=l40 lab=e8}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=Rs1
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=5.2k
}
C {sg13g2_pr/rppd.sym} 200 460 0 0 {name=Rs2
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=5.2k
}
C {sg13g2_pr/rppd.sym} 200 520 0 0 {name=Rs3
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=5.2k
}
C {sg13g2_pr/rppd.sym} 200 580 0 0 {name=Rs4
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=5.2k
}
C {sg13g2_pr/rppd.sym} 200 640 0 0 {name=Rs5
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=5.2k
}
C {lab_pin.sym} 200 370 1 0 {name=l41 lab=vb}
C {lab_pin.sym} 200 430 0 0 {name=l42 lab=s1}
C {lab_pin.sym} 200 490 0 0 {name=l43 lab=s2}
C {lab_pin.sym} 200 550 0 0 {name=l44 lab=s3}
C {lab_pin.sym} 200 610 0 0 {name=l45 lab=s4}
C {lab_pin.sym} 200 700 0 0 {name=l46 lab=bs}
C {sg13g2_pr/cap_cmim.sym} 400 640 2 0 {name=Cs
model=cap_cmim
w=11.2u
l=11.2u
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 610 1 0 {name=l47 lab=rfin}
C {sg13g2_pr/npn13G2.sym} 560 700 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 580 670 1 0 {name=l48 lab=q}
C {lab_pin.sym} 580 730 3 0 {name=l49 lab=es}
C {lab_pin.sym} 620 730 0 1 {name=lq2sub lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1100 0 0 {name=M1a
l=0.45u
w=150u
ng=5
m=1
as=42p ad=42p ps=33u pd=33u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 320 1070 1 0 {name=l50 lab=rfout}
C {lab_pin.sym} 280 1100 0 0 {name=l51 lab=cg}
C {lab_pin.sym} 320 1130 3 0 {name=l52 lab=x}
C {lab_pin.sym} 410 1100 0 1 {name=l53 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 1100 0 0 {name=M1b
l=0.45u
w=150u
ng=5
m=1
as=42p ad=42p ps=33u pd=33u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 570 1070 1 0 {name=l54 lab=rfout}
C {lab_pin.sym} 530 1100 0 0 {name=l55 lab=cg}
C {lab_pin.sym} 570 1130 3 0 {name=l56 lab=x}
C {lab_pin.sym} 660 1100 0 1 {name=l57 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1100 0 0 {name=M1c
l=0.45u
w=150u
ng=5
m=1
as=42p ad=42p ps=33u pd=33u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 820 1070 1 0 {name=l58 lab=rfout}
C {lab_pin.sym} 780 1100 0 0 {name=l59 lab=cg}
C {lab_pin.sym} 820 1130 3 0 {name=l60 lab=x}
C {lab_pin.sym} 910 1100 0 1 {name=l61 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 1100 0 0 {name=M1d
l=0.45u
w=150u
ng=5
m=1
as=42p ad=42p ps=33u pd=33u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1070 1070 1 0 {name=l62 lab=rfout}
C {lab_pin.sym} 1030 1100 0 0 {name=l63 lab=cg}
C {lab_pin.sym} 1070 1130 3 0 {name=l64 lab=x}
C {lab_pin.sym} 1160 1100 0 1 {name=l65 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1100 0 0 {name=M1e
l=0.45u
w=150u
ng=5
m=1
as=42p ad=42p ps=33u pd=33u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 1070 1 0 {name=l66 lab=rfout}
C {lab_pin.sym} 1280 1100 0 0 {name=l67 lab=cg}
C {lab_pin.sym} 1320 1130 3 0 {name=l68 lab=x}
C {lab_pin.sym} 1410 1100 0 1 {name=l69 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 1100 0 0 {name=M1f
l=0.45u
w=150u
ng=5
m=1
as=42p ad=42p ps=33u pd=33u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1570 1070 1 0 {name=l70 lab=rfout}
C {lab_pin.sym} 1530 1100 0 0 {name=l71 lab=cg}
C {lab_pin.sym} 1570 1130 3 0 {name=l72 lab=x}
C {lab_pin.sym} 1660 1100 0 1 {name=l73 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1100 0 0 {name=M1g
l=0.45u
w=150u
ng=5
m=1
as=42p ad=42p ps=33u pd=33u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1820 1070 1 0 {name=l74 lab=rfout}
C {lab_pin.sym} 1780 1100 0 0 {name=l75 lab=cg}
C {lab_pin.sym} 1820 1130 3 0 {name=l76 lab=x}
C {lab_pin.sym} 1910 1100 0 1 {name=l77 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2050 1100 0 0 {name=M1h
l=0.45u
w=150u
ng=5
m=1
as=42p ad=42p ps=33u pd=33u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2070 1070 1 0 {name=l78 lab=rfout}
C {lab_pin.sym} 2030 1100 0 0 {name=l79 lab=cg}
C {lab_pin.sym} 2070 1130 3 0 {name=l80 lab=x}
C {lab_pin.sym} 2160 1100 0 1 {name=l81 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1100 0 0 {name=M1i
l=0.45u
w=150u
ng=5
m=1
as=42p ad=42p ps=33u pd=33u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2320 1070 1 0 {name=l82 lab=rfout}
C {lab_pin.sym} 2280 1100 0 0 {name=l83 lab=cg}
C {lab_pin.sym} 2320 1130 3 0 {name=l84 lab=x}
C {lab_pin.sym} 2410 1100 0 1 {name=l85 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2550 1100 0 0 {name=M1j
l=0.45u
w=150u
ng=5
m=1
as=42p ad=42p ps=33u pd=33u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2570 1070 1 0 {name=l86 lab=rfout}
C {lab_pin.sym} 2530 1100 0 0 {name=l87 lab=cg}
C {lab_pin.sym} 2570 1130 3 0 {name=l88 lab=x}
C {lab_pin.sym} 2660 1100 0 1 {name=l89 lab=vss}
C {sg13g2_pr/rppd.sym} 300 1470 0 0 {name=Rst
w=1u
l=3.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=920
}
C {sg13g2_pr/cap_cmim.sym} 300 1570 0 0 {name=Cst
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 1440 1 0 {name=l94 lab=rfout}
C {lab_pin.sym} 300 1520 0 0 {name=l95 lab=st}
C {lab_pin.sym} 300 1600 3 0 {name=l96 lab=vss}
C {sg13g2_pr/rppd.sym} 320 90 0 0 {name=Re1
w=2.7u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=70
}
C {lab_pin.sym} 320 60 0 1 {name=lre1t lab=e1}
C {lab_pin.sym} 320 120 3 0 {name=lre1b lab=vss}
C {sg13g2_pr/rppd.sym} 620 90 0 0 {name=Re2
w=2.7u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=70
}
C {lab_pin.sym} 620 60 0 1 {name=lre2t lab=e2}
C {lab_pin.sym} 620 120 3 0 {name=lre2b lab=vss}
C {sg13g2_pr/rppd.sym} 920 90 0 0 {name=Re3
w=2.7u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=70
}
C {lab_pin.sym} 920 60 0 1 {name=lre3t lab=e3}
C {lab_pin.sym} 920 120 3 0 {name=lre3b lab=vss}
C {sg13g2_pr/rppd.sym} 1220 90 0 0 {name=Re4
w=2.7u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=70
}
C {lab_pin.sym} 1220 60 0 1 {name=lre4t lab=e4}
C {lab_pin.sym} 1220 120 3 0 {name=lre4b lab=vss}
C {sg13g2_pr/rppd.sym} 1520 90 0 0 {name=Re5
w=2.7u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=70
}
C {lab_pin.sym} 1520 60 0 1 {name=lre5t lab=e5}
C {lab_pin.sym} 1520 120 3 0 {name=lre5b lab=vss}
C {sg13g2_pr/rppd.sym} 1820 90 0 0 {name=Re6
w=2.7u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=70
}
C {lab_pin.sym} 1820 60 0 1 {name=lre6t lab=e6}
C {lab_pin.sym} 1820 120 3 0 {name=lre6b lab=vss}
C {sg13g2_pr/rppd.sym} 2120 90 0 0 {name=Re7
w=2.7u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=70
}
C {lab_pin.sym} 2120 60 0 1 {name=lre7t lab=e7}
C {lab_pin.sym} 2120 120 3 0 {name=lre7b lab=vss}
C {sg13g2_pr/rppd.sym} 2420 90 0 0 {name=Re8
w=2.7u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=70
}
C {lab_pin.sym} 2420 60 0 1 {name=lre8t lab=e8}
C {lab_pin.sym} 2420 120 3 0 {name=lre8b lab=vss}
T {Re1 to Re8 are 2.7u x 0.5u (about 70 ohm); the DC drop
Ic Re holds the rectified current under drive in check,
so the fast corners compress before the drain peak
reaches the stress limits} 100 150 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 720 760 0 0 {name=Res1
w=2.7u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=70
}
C {lab_pin.sym} 720 730 0 1 {name=lres1t lab=es}
C {lab_pin.sym} 720 790 0 1 {name=lres1b lab=es1}
C {sg13g2_pr/rppd.sym} 810 760 0 0 {name=Res2
w=2.7u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=70
}
C {lab_pin.sym} 810 730 0 1 {name=lres2t lab=es1}
C {lab_pin.sym} 810 790 0 1 {name=lres2b lab=es2}
C {sg13g2_pr/rppd.sym} 900 760 0 0 {name=Res3
w=2.7u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=70
}
C {lab_pin.sym} 900 730 0 1 {name=lres3t lab=es2}
C {lab_pin.sym} 900 790 0 1 {name=lres3b lab=es3}
C {sg13g2_pr/rppd.sym} 990 760 0 0 {name=Res4
w=2.7u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=70
}
C {lab_pin.sym} 990 730 0 1 {name=lres4t lab=es3}
C {lab_pin.sym} 990 790 0 1 {name=lres4b lab=es4}
C {sg13g2_pr/rppd.sym} 1080 760 0 0 {name=Res5
w=2.7u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=70
}
C {lab_pin.sym} 1080 730 0 1 {name=lres5t lab=es4}
C {lab_pin.sym} 1080 790 0 1 {name=lres5b lab=vss}
T {five Re units in series, the
inverse of Q2's 1/5 area} 720 820 0 0 0.25 0.25 {}
C {lab_pin.sym} 360 30 0 1 {name=lq1sub1 lab=vss}
C {lab_pin.sym} 660 30 0 1 {name=lq1sub2 lab=vss}
C {lab_pin.sym} 960 30 0 1 {name=lq1sub3 lab=vss}
C {lab_pin.sym} 1260 30 0 1 {name=lq1sub4 lab=vss}
C {lab_pin.sym} 1560 30 0 1 {name=lq1sub5 lab=vss}
C {lab_pin.sym} 1860 30 0 1 {name=lq1sub6 lab=vss}
C {lab_pin.sym} 2160 30 0 1 {name=lq1sub7 lab=vss}
C {lab_pin.sym} 2460 30 0 1 {name=lq1sub8 lab=vss}
T {STACK REPLICA} 2000 200 0 0 0.4 0.4 {}
C {iopin.sym} -200 -260 0 0 {name=p7 lab=m sim_pinnumber=7}
T {five half-length Rb units, the ballast of
an Nx=1 device at twice Q1's density,
so Q1's ballast drop is copied} 3090 120 0 0 0.25 0.25 {}
N 2670 300 2760 300 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 2650 300 0 0 {name=Qd2a
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2670 270 1 0 {name=lr101 lab=m}
C {lab_pin.sym} 2630 300 0 0 {name=lr102 lab=bd2a}
C {lab_pin.sym} 2670 330 3 0 {name=lr103 lab=ed2a}
C {lab_pin.sym} 2760 300 0 1 {name=lr104 lab=vss}
C {lab_pin.sym} 2920 270 1 0 {name=lr105 lab=m}
C {sg13g2_pr/rppd.sym} 3150 300 0 0 {name=Rd2a1
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=10.5k
}
C {sg13g2_pr/rppd.sym} 3150 360 0 0 {name=Rd2a2
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=10.5k
}
C {sg13g2_pr/rppd.sym} 3150 420 0 0 {name=Rd2a3
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=10.5k
}
C {sg13g2_pr/rppd.sym} 3150 480 0 0 {name=Rd2a4
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=10.5k
}
C {sg13g2_pr/rppd.sym} 3150 540 0 0 {name=Rd2a5
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=10.5k
}
C {lab_pin.sym} 3150 270 1 0 {name=lr109 lab=m}
C {lab_pin.sym} 3150 330 0 0 {name=lr110 lab=rd2a1}
C {lab_pin.sym} 3150 390 0 0 {name=lr111 lab=rd2a2}
C {lab_pin.sym} 3150 450 0 0 {name=lr112 lab=rd2a3}
C {lab_pin.sym} 3150 510 0 0 {name=lr113 lab=rd2a4}
C {lab_pin.sym} 3150 570 3 0 {name=lr114 lab=bd2a}
C {lab_pin.sym} 3350 270 1 0 {name=lr115 lab=m}
C {lab_pin.sym} 4160 590 0 1 {name=lred2b5b lab=vss}
T {two Re units in series, three side by side (47 ohm),
where Qd2's current would take two and a half in series;
Qd2 runs at twice Q1's density, so Vt ln 2 sets most of
Q1's Ic Re and the idle current rises with temperature
to hold the gain at the hot corners} 3800 260 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3800 360 0 0 {name=Red2a1
w=2.7u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=70
}
C {lab_pin.sym} 3800 330 0 1 {name=lred2a1t lab=ed2a}
C {lab_pin.sym} 3800 390 0 1 {name=lred2a1b lab=ep}
C {sg13g2_pr/rppd.sym} 3890 360 0 0 {name=Red2a2
w=2.7u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=70
}
C {lab_pin.sym} 3890 330 0 1 {name=lred2a2t lab=ed2a}
C {lab_pin.sym} 3890 390 0 1 {name=lred2a2b lab=ep}
C {sg13g2_pr/rppd.sym} 3980 360 0 0 {name=Red2a3
w=2.7u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=70
}
C {lab_pin.sym} 3980 330 0 1 {name=lred2a3t lab=ed2a}
C {lab_pin.sym} 3980 390 0 1 {name=lred2a3b lab=ep}
C {sg13g2_pr/rppd.sym} 3800 460 0 0 {name=Red2a4
w=2.7u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=70
}
C {lab_pin.sym} 3800 430 0 1 {name=lred2a4t lab=ep}
C {lab_pin.sym} 3800 490 0 1 {name=lred2a4b lab=vss}
C {sg13g2_pr/rppd.sym} 3890 460 0 0 {name=Red2a5
w=2.7u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=70
}
C {lab_pin.sym} 3890 430 0 1 {name=lred2a5t lab=ep}
C {lab_pin.sym} 3890 490 0 1 {name=lred2a5b lab=vss}
C {sg13g2_pr/rppd.sym} 3980 460 0 0 {name=Red2a6
w=2.7u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=70
}
C {lab_pin.sym} 3980 430 0 1 {name=lred2a6t lab=ep}
C {lab_pin.sym} 3980 490 0 1 {name=lred2a6b lab=vss}
