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
T {eight 96u/0.45u units of sixteen 6 um fingers, 0.77 mm in all,
one over each Q1 unit; narrower than 1.5 mm so that the drain-source
coupling and the pole at x shrink with the gate capacitance, which buys
gain at ss_hot; Vgs then rises 0.43 to 0.52 V to the P1dB current peak,
which the divider's Rbot pays for in part; sixteen fingers keep each source
strip near 0.4 mA at P1dB}
T {Rg1 to Rg8 are 8u x 0.5u (about 25 ohm, 3.1 ohm in all):
loss at x through Cgs above 4 GHz, where M1's drain-source coupling
turns its transconductance into negative drain conductance; more
raises S12 in band through Cgd} 280 940 0 0 0.25 0.25 {}
T {M1's gate is bypassed to vdd in pa_gate,
because a bypass to vss returns through the
ground inductance and makes the cascode unstable} 2700 920 0 0 0.25 0.25 {}
T {Rst and Cst, about 0.93 kohm with 2 pF, hold K above 1 near 2 GHz;
2u wide for the drain's RF current}
T {Rd and Cd, about 98 ohm with 0.22 pF, load the drain above
4 GHz, without which K falls to 0.02 at 6.5 GHz; 0.22 pF and
not 0.2 keeps K at ff_cold above 1.1 with the 58 ohm emitter
ballast; 6u wide for about 4 mA rms at P1dB} 400 1460 0 0 0.25 0.25 {}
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
w=96u
ng=16
m=1
as=20.04p ad=18.24p ps=18.68u pd=6.08u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 320 1070 1 0 {name=lm1ad lab=rfout}
C {lab_pin.sym} 280 1100 0 0 {name=lm1ag lab=g1}
C {lab_pin.sym} 320 1130 3 0 {name=lm1as lab=x}
C {lab_pin.sym} 410 1100 0 1 {name=lm1ab lab=vss}
N 320 1100 410 1100 {lab=vss}
C {sg13g2_pr/rppd.sym} 220 1200 0 0 {name=Rg1
w=8u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=25
}
C {lab_pin.sym} 220 1170 0 1 {name=lrg1t lab=g1}
C {lab_pin.sym} 220 1230 0 1 {name=lrg1b lab=cg}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1100 0 0 {name=M1b
l=0.45u
w=96u
ng=16
m=1
as=20.04p ad=18.24p ps=18.68u pd=6.08u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 620 1070 1 0 {name=lm1bd lab=rfout}
C {lab_pin.sym} 580 1100 0 0 {name=lm1bg lab=g2}
C {lab_pin.sym} 620 1130 3 0 {name=lm1bs lab=x}
C {lab_pin.sym} 710 1100 0 1 {name=lm1bb lab=vss}
N 620 1100 710 1100 {lab=vss}
C {sg13g2_pr/rppd.sym} 520 1200 0 0 {name=Rg2
w=8u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=25
}
C {lab_pin.sym} 520 1170 0 1 {name=lrg2t lab=g2}
C {lab_pin.sym} 520 1230 0 1 {name=lrg2b lab=cg}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1100 0 0 {name=M1c
l=0.45u
w=96u
ng=16
m=1
as=20.04p ad=18.24p ps=18.68u pd=6.08u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 920 1070 1 0 {name=lm1cd lab=rfout}
C {lab_pin.sym} 880 1100 0 0 {name=lm1cg lab=g3}
C {lab_pin.sym} 920 1130 3 0 {name=lm1cs lab=x}
C {lab_pin.sym} 1010 1100 0 1 {name=lm1cb lab=vss}
N 920 1100 1010 1100 {lab=vss}
C {sg13g2_pr/rppd.sym} 820 1200 0 0 {name=Rg3
w=8u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=25
}
C {lab_pin.sym} 820 1170 0 1 {name=lrg3t lab=g3}
C {lab_pin.sym} 820 1230 0 1 {name=lrg3b lab=cg}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1100 0 0 {name=M1d
l=0.45u
w=96u
ng=16
m=1
as=20.04p ad=18.24p ps=18.68u pd=6.08u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1220 1070 1 0 {name=lm1dd lab=rfout}
C {lab_pin.sym} 1180 1100 0 0 {name=lm1dg lab=g4}
C {lab_pin.sym} 1220 1130 3 0 {name=lm1ds lab=x}
C {lab_pin.sym} 1310 1100 0 1 {name=lm1db lab=vss}
N 1220 1100 1310 1100 {lab=vss}
C {sg13g2_pr/rppd.sym} 1120 1200 0 0 {name=Rg4
w=8u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=25
}
C {lab_pin.sym} 1120 1170 0 1 {name=lrg4t lab=g4}
C {lab_pin.sym} 1120 1230 0 1 {name=lrg4b lab=cg}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1100 0 0 {name=M1e
l=0.45u
w=96u
ng=16
m=1
as=20.04p ad=18.24p ps=18.68u pd=6.08u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1520 1070 1 0 {name=lm1ed lab=rfout}
C {lab_pin.sym} 1480 1100 0 0 {name=lm1eg lab=g5}
C {lab_pin.sym} 1520 1130 3 0 {name=lm1es lab=x}
C {lab_pin.sym} 1610 1100 0 1 {name=lm1eb lab=vss}
N 1520 1100 1610 1100 {lab=vss}
C {sg13g2_pr/rppd.sym} 1420 1200 0 0 {name=Rg5
w=8u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=25
}
C {lab_pin.sym} 1420 1170 0 1 {name=lrg5t lab=g5}
C {lab_pin.sym} 1420 1230 0 1 {name=lrg5b lab=cg}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1100 0 0 {name=M1f
l=0.45u
w=96u
ng=16
m=1
as=20.04p ad=18.24p ps=18.68u pd=6.08u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1820 1070 1 0 {name=lm1fd lab=rfout}
C {lab_pin.sym} 1780 1100 0 0 {name=lm1fg lab=g6}
C {lab_pin.sym} 1820 1130 3 0 {name=lm1fs lab=x}
C {lab_pin.sym} 1910 1100 0 1 {name=lm1fb lab=vss}
N 1820 1100 1910 1100 {lab=vss}
C {sg13g2_pr/rppd.sym} 1720 1200 0 0 {name=Rg6
w=8u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=25
}
C {lab_pin.sym} 1720 1170 0 1 {name=lrg6t lab=g6}
C {lab_pin.sym} 1720 1230 0 1 {name=lrg6b lab=cg}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1100 0 0 {name=M1g
l=0.45u
w=96u
ng=16
m=1
as=20.04p ad=18.24p ps=18.68u pd=6.08u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2120 1070 1 0 {name=lm1gd lab=rfout}
C {lab_pin.sym} 2080 1100 0 0 {name=lm1gg lab=g7}
C {lab_pin.sym} 2120 1130 3 0 {name=lm1gs lab=x}
C {lab_pin.sym} 2210 1100 0 1 {name=lm1gb lab=vss}
N 2120 1100 2210 1100 {lab=vss}
C {sg13g2_pr/rppd.sym} 2020 1200 0 0 {name=Rg7
w=8u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=25
}
C {lab_pin.sym} 2020 1170 0 1 {name=lrg7t lab=g7}
C {lab_pin.sym} 2020 1230 0 1 {name=lrg7b lab=cg}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1100 0 0 {name=M1h
l=0.45u
w=96u
ng=16
m=1
as=20.04p ad=18.24p ps=18.68u pd=6.08u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2420 1070 1 0 {name=lm1hd lab=rfout}
C {lab_pin.sym} 2380 1100 0 0 {name=lm1hg lab=g8}
C {lab_pin.sym} 2420 1130 3 0 {name=lm1hs lab=x}
C {lab_pin.sym} 2510 1100 0 1 {name=lm1hb lab=vss}
N 2420 1100 2510 1100 {lab=vss}
C {sg13g2_pr/rppd.sym} 2320 1200 0 0 {name=Rg8
w=8u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=25
}
C {lab_pin.sym} 2320 1170 0 1 {name=lrg8t lab=g8}
C {lab_pin.sym} 2320 1230 0 1 {name=lrg8b lab=cg}
C {sg13g2_pr/rppd.sym} 300 1470 0 0 {name=Rst
w=2u
l=6.9u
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
C {sg13g2_pr/rppd.sym} 260 90 0 0 {name=Re1a
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 260 60 0 1 {name=lre1at lab=e1}
C {lab_pin.sym} 260 120 0 1 {name=lre1ab lab=em1}
C {sg13g2_pr/rppd.sym} 300 90 0 0 {name=Re1b
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 300 60 0 1 {name=lre1bt lab=e1}
C {lab_pin.sym} 300 120 0 1 {name=lre1bb lab=em1}
C {sg13g2_pr/rppd.sym} 260 190 0 0 {name=Re1c
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 260 160 0 1 {name=lre1ct lab=em1}
C {lab_pin.sym} 260 220 0 1 {name=lre1cb lab=vss}
C {sg13g2_pr/rppd.sym} 300 190 0 0 {name=Re1d
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 300 160 0 1 {name=lre1dt lab=em1}
C {lab_pin.sym} 300 220 0 1 {name=lre1db lab=vss}
C {sg13g2_pr/rppd.sym} 560 90 0 0 {name=Re2a
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 560 60 0 1 {name=lre2at lab=e2}
C {lab_pin.sym} 560 120 0 1 {name=lre2ab lab=em2}
C {sg13g2_pr/rppd.sym} 600 90 0 0 {name=Re2b
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 600 60 0 1 {name=lre2bt lab=e2}
C {lab_pin.sym} 600 120 0 1 {name=lre2bb lab=em2}
C {sg13g2_pr/rppd.sym} 560 190 0 0 {name=Re2c
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 560 160 0 1 {name=lre2ct lab=em2}
C {lab_pin.sym} 560 220 0 1 {name=lre2cb lab=vss}
C {sg13g2_pr/rppd.sym} 600 190 0 0 {name=Re2d
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 600 160 0 1 {name=lre2dt lab=em2}
C {lab_pin.sym} 600 220 0 1 {name=lre2db lab=vss}
C {sg13g2_pr/rppd.sym} 860 90 0 0 {name=Re3a
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 860 60 0 1 {name=lre3at lab=e3}
C {lab_pin.sym} 860 120 0 1 {name=lre3ab lab=em3}
C {sg13g2_pr/rppd.sym} 900 90 0 0 {name=Re3b
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 900 60 0 1 {name=lre3bt lab=e3}
C {lab_pin.sym} 900 120 0 1 {name=lre3bb lab=em3}
C {sg13g2_pr/rppd.sym} 860 190 0 0 {name=Re3c
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 860 160 0 1 {name=lre3ct lab=em3}
C {lab_pin.sym} 860 220 0 1 {name=lre3cb lab=vss}
C {sg13g2_pr/rppd.sym} 900 190 0 0 {name=Re3d
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 900 160 0 1 {name=lre3dt lab=em3}
C {lab_pin.sym} 900 220 0 1 {name=lre3db lab=vss}
C {sg13g2_pr/rppd.sym} 1160 90 0 0 {name=Re4a
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 1160 60 0 1 {name=lre4at lab=e4}
C {lab_pin.sym} 1160 120 0 1 {name=lre4ab lab=em4}
C {sg13g2_pr/rppd.sym} 1200 90 0 0 {name=Re4b
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 1200 60 0 1 {name=lre4bt lab=e4}
C {lab_pin.sym} 1200 120 0 1 {name=lre4bb lab=em4}
C {sg13g2_pr/rppd.sym} 1160 190 0 0 {name=Re4c
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 1160 160 0 1 {name=lre4ct lab=em4}
C {lab_pin.sym} 1160 220 0 1 {name=lre4cb lab=vss}
C {sg13g2_pr/rppd.sym} 1200 190 0 0 {name=Re4d
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 1200 160 0 1 {name=lre4dt lab=em4}
C {lab_pin.sym} 1200 220 0 1 {name=lre4db lab=vss}
C {sg13g2_pr/rppd.sym} 1460 90 0 0 {name=Re5a
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 1460 60 0 1 {name=lre5at lab=e5}
C {lab_pin.sym} 1460 120 0 1 {name=lre5ab lab=em5}
C {sg13g2_pr/rppd.sym} 1500 90 0 0 {name=Re5b
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 1500 60 0 1 {name=lre5bt lab=e5}
C {lab_pin.sym} 1500 120 0 1 {name=lre5bb lab=em5}
C {sg13g2_pr/rppd.sym} 1460 190 0 0 {name=Re5c
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 1460 160 0 1 {name=lre5ct lab=em5}
C {lab_pin.sym} 1460 220 0 1 {name=lre5cb lab=vss}
C {sg13g2_pr/rppd.sym} 1500 190 0 0 {name=Re5d
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 1500 160 0 1 {name=lre5dt lab=em5}
C {lab_pin.sym} 1500 220 0 1 {name=lre5db lab=vss}
C {sg13g2_pr/rppd.sym} 1760 90 0 0 {name=Re6a
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 1760 60 0 1 {name=lre6at lab=e6}
C {lab_pin.sym} 1760 120 0 1 {name=lre6ab lab=em6}
C {sg13g2_pr/rppd.sym} 1800 90 0 0 {name=Re6b
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 1800 60 0 1 {name=lre6bt lab=e6}
C {lab_pin.sym} 1800 120 0 1 {name=lre6bb lab=em6}
C {sg13g2_pr/rppd.sym} 1760 190 0 0 {name=Re6c
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 1760 160 0 1 {name=lre6ct lab=em6}
C {lab_pin.sym} 1760 220 0 1 {name=lre6cb lab=vss}
C {sg13g2_pr/rppd.sym} 1800 190 0 0 {name=Re6d
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 1800 160 0 1 {name=lre6dt lab=em6}
C {lab_pin.sym} 1800 220 0 1 {name=lre6db lab=vss}
C {sg13g2_pr/rppd.sym} 2060 90 0 0 {name=Re7a
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 2060 60 0 1 {name=lre7at lab=e7}
C {lab_pin.sym} 2060 120 0 1 {name=lre7ab lab=em7}
C {sg13g2_pr/rppd.sym} 2100 90 0 0 {name=Re7b
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 2100 60 0 1 {name=lre7bt lab=e7}
C {lab_pin.sym} 2100 120 0 1 {name=lre7bb lab=em7}
C {sg13g2_pr/rppd.sym} 2060 190 0 0 {name=Re7c
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 2060 160 0 1 {name=lre7ct lab=em7}
C {lab_pin.sym} 2060 220 0 1 {name=lre7cb lab=vss}
C {sg13g2_pr/rppd.sym} 2100 190 0 0 {name=Re7d
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 2100 160 0 1 {name=lre7dt lab=em7}
C {lab_pin.sym} 2100 220 0 1 {name=lre7db lab=vss}
C {sg13g2_pr/rppd.sym} 2360 90 0 0 {name=Re8a
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 2360 60 0 1 {name=lre8at lab=e8}
C {lab_pin.sym} 2360 120 0 1 {name=lre8ab lab=em8}
C {sg13g2_pr/rppd.sym} 2400 90 0 0 {name=Re8b
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 2400 60 0 1 {name=lre8bt lab=e8}
C {lab_pin.sym} 2400 120 0 1 {name=lre8bb lab=em8}
C {sg13g2_pr/rppd.sym} 2360 190 0 0 {name=Re8c
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 2360 160 0 1 {name=lre8ct lab=em8}
C {lab_pin.sym} 2360 220 0 1 {name=lre8cb lab=vss}
C {sg13g2_pr/rppd.sym} 2400 190 0 0 {name=Re8d
w=3.25u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=58
}
C {lab_pin.sym} 2400 160 0 1 {name=lre8dt lab=em8}
C {lab_pin.sym} 2400 220 0 1 {name=lre8db lab=vss}
T {each Q1 unit's 58 ohm is four 3.25u x 0.5u units, two side by
side in each of two rows, so a head's contacts carry half of
the unit's current at P1dB; the DC drop
Ic Re holds the rectified current under drive in check.
At 70 ohm the peak drop of 0.35 V put Q1 at its knee
below 8 dBm at ss_hot; Cd pays for the lost damping} 100 150 0 0 0.25 0.25 {}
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
T {three Re units side by side (23 ohm), where Qd2's
current would take two in series to copy Q1's 58 ohm;
Qd2 runs at twice Q1's density, so Vt ln 2 sets most of
Q1's Ic Re and the idle current rises with temperature
to hold the gain at the hot corners. The short ballast
keeps Q1's idle current where it was at 70 ohm} 3800 260 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 3800 390 0 1 {name=lred2a1b lab=vss}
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
C {lab_pin.sym} 3890 390 0 1 {name=lred2a2b lab=vss}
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
C {lab_pin.sym} 3980 390 0 1 {name=lred2a3b lab=vss}
C {sg13g2_pr/rppd.sym} 700 1470 0 0 {name=Rd
w=6u
l=2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=98
}
C {sg13g2_pr/cap_cmim.sym} 700 1570 0 0 {name=Cd
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X
}
C {lab_pin.sym} 700 1440 1 0 {name=lrdt lab=rfout}
C {lab_pin.sym} 700 1520 0 0 {name=lrdb lab=sd}
N 700 1500 700 1520 {lab=sd}
N 700 1520 700 1540 {lab=sd}
C {lab_pin.sym} 700 1600 3 0 {name=lcdb lab=vss}
C {sg13g2_pr/npn13G2.sym} 4400 300 0 0 {name=Qdummya
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 4420 270 1 0 {name=ldum1 lab=vss}
C {lab_pin.sym} 4380 300 0 0 {name=ldum2 lab=vss}
C {lab_pin.sym} 4420 330 3 0 {name=ldum3 lab=vss}
C {lab_pin.sym} 4510 300 0 1 {name=ldum4 lab=vss}
N 4420 300 4510 300 {lab=vss}
T {dummy beside Q2, opposite Qd2a, with dummy
ballast, so Q2 sits at Q1's centroid} 4300 400 0 0 0.25 0.25 {}
