v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE} 100 -300 0 0 0.4 0.4 {}
T {MIRROR} 100 200 0 0 0.4 0.4 {}
T {STACK AND FOLLOWER} 100 700 0 0 0.4 0.4 {}
T {INVERTING STAGE} 100 1360 0 0 0.4 0.4 {}
T {POWER-DOWN} 100 1960 0 0 0.4 0.4 {}
T {two 4u/2u diodes, 25 uA a unit,
long L for mirror accuracy} 240 -180 0 0 0.25 0.25 {}
T {two units fold 50 uA
into the pmos diode} 790 -180 0 0 0.25 0.25 {}
T {enable switch in Mt's
drain, where its drop
leaves the mirror ratio} 1340 -180 0 0 0.25 0.25 {}
T {pmos diode, 6u/1u,
25 uA a unit} 1640 -180 0 0 0.25 0.25 {}
T {four units, 100 uA into z} 240 320 0 0 0.25 0.25 {}
T {six units, 150 uA into q,
about three times Q2's idle current} 1790 320 0 0 0.25 0.25 {}
T {Qd1 on Qd2, two Nx=1 at about 40 uA
each, near Q1's density at idle} 240 820 0 0 0.25 0.25 {}
T {Q4 matches Qd1 at the same
current, so vb copies Qd2} 1640 820 0 0 0.25 0.25 {}
T {diode load holds Q4 near
0.5 to 1.2 V collector to emitter} 2090 820 0 0 0.25 0.25 {}
T {50 uA bleed, two
reference units} 2340 820 0 0 0.25 0.25 {}
T {Q3d is six Nx=1 about Q3, so that Q3 sits
at their centroid; R5 = 5 R4 sets the ratio,
so Q3 diverts about (Ia - I2)/5 from z} 240 1440 0 0 0.25 0.25 {}
T {0.5u x 4u,
about 2.2 kohm} 1290 1440 0 0 0.25 0.25 {}
T {five R4 units
in series} 1790 1440 0 0 0.25 0.25 {}
T {cascode keeps Q3 near 0.7 V
and opens with cg at power-down} 2040 1440 0 0 0.25 0.25 {}
T {0.4u/2u on iref, about 5 uA,
so the cascode never turns off} 2390 1440 0 0 0.25 0.25 {}
T {pulls the pmos gates to vdd
when pd is high, so z and q
get no current} 240 2040 0 0 0.25 0.25 {}
T {pull z and vb to vss
at power-down} 590 2040 0 0 0.25 0.25 {}
N 320 0 410 0 {lab=vss}
N 570 0 660 0 {lab=vss}
N 870 0 960 0 {lab=vss}
N 1120 0 1210 0 {lab=vss}
N 1420 0 1510 0 {lab=vss}
N 1720 0 1810 0 {lab=vdd}
N 1970 0 2060 0 {lab=vdd}
N 320 500 410 500 {lab=vdd}
N 570 500 660 500 {lab=vdd}
N 820 500 910 500 {lab=vdd}
N 1070 500 1160 500 {lab=vdd}
N 1320 500 1410 500 {lab=vdd}
N 1570 500 1660 500 {lab=vdd}
N 1870 500 1960 500 {lab=vdd}
N 2120 500 2210 500 {lab=vdd}
N 2370 500 2460 500 {lab=vdd}
N 2620 500 2710 500 {lab=vdd}
N 2870 500 2960 500 {lab=vdd}
N 3120 500 3210 500 {lab=vdd}
N 3370 500 3460 500 {lab=vdd}
N 3620 500 3710 500 {lab=vdd}
N 3870 500 3960 500 {lab=vdd}
N 4120 500 4210 500 {lab=vdd}
N 320 1000 410 1000 {lab=vss}
N 520 1000 610 1000 {lab=vss}
N 1720 1000 1810 1000 {lab=vss}
N 1920 1000 2010 1000 {lab=vss}
N 2170 1000 2260 1000 {lab=vdd}
N 2420 1000 2510 1000 {lab=vss}
N 2670 1000 2760 1000 {lab=vss}
N 2920 1000 3010 1000 {lab=vss}
N 3170 1000 3260 1000 {lab=vss}
N 320 1600 410 1600 {lab=vss}
N 520 1600 610 1600 {lab=vss}
N 720 1600 810 1600 {lab=vss}
N 920 1600 1010 1600 {lab=vss}
N 1620 1600 1710 1600 {lab=vss}
N 2120 1600 2210 1600 {lab=vss}
N 2470 1600 2560 1600 {lab=vss}
N 320 2200 410 2200 {lab=vdd}
N 670 2200 760 2200 {lab=vss}
N 870 2200 960 2200 {lab=vss}
C {iopin.sym} -200 -440 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -200 -410 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -200 -380 0 0 {name=p3 lab=iref sim_pinnumber=3}
C {ipin.sym} -200 -350 0 0 {name=p4 lab=pd sim_pinnumber=4}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=pdb sim_pinnumber=5}
C {ipin.sym} -200 -290 0 0 {name=p6 lab=cg sim_pinnumber=6}
C {opin.sym} -200 -260 0 0 {name=p7 lab=vb sim_pinnumber=7}
C {iopin.sym} -200 -230 0 0 {name=p8 lab=q sim_pinnumber=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=Mr1
l=2u
w=4u
ng=1
m=1
as=1.36p ad=1.36p ps=8.68u pd=8.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 320 -30 1 0 {name=l1 lab=iref}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 320 30 3 0 {name=l3 lab=vss}
C {lab_pin.sym} 410 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 0 0 0 {name=Mr2
l=2u
w=4u
ng=1
m=1
as=1.36p ad=1.36p ps=8.68u pd=8.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 570 -30 1 0 {name=l5 lab=iref}
C {lab_pin.sym} 530 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 570 30 3 0 {name=l7 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 0 0 0 {name=Mt1
l=2u
w=4u
ng=1
m=1
as=1.36p ad=1.36p ps=8.68u pd=8.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 870 -30 1 0 {name=l9 lab=nt}
C {lab_pin.sym} 830 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 870 30 3 0 {name=l11 lab=vss}
C {lab_pin.sym} 960 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=Mt2
l=2u
w=4u
ng=1
m=1
as=1.36p ad=1.36p ps=8.68u pd=8.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1120 -30 1 0 {name=l13 lab=nt}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 1120 30 3 0 {name=l15 lab=vss}
C {lab_pin.sym} 1210 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=Mten
l=0.45u
w=4u
ng=1
m=1
as=1.36p ad=1.36p ps=8.68u pd=8.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1420 -30 1 0 {name=l17 lab=pg}
C {lab_pin.sym} 1380 0 0 0 {name=l18 lab=pdb}
C {lab_pin.sym} 1420 30 3 0 {name=l19 lab=nt}
C {lab_pin.sym} 1510 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=Pd1
l=1u
w=6u
ng=1
m=1
as=2.04p ad=2.04p ps=12.68u pd=12.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1720 -30 1 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 1720 30 3 0 {name=l23 lab=pg}
C {lab_pin.sym} 1810 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 0 0 0 {name=Pd2
l=1u
w=6u
ng=1
m=1
as=2.04p ad=2.04p ps=12.68u pd=12.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1970 -30 1 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1930 0 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 1970 30 3 0 {name=l27 lab=pg}
C {lab_pin.sym} 2060 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=Pz1
l=1u
w=6u
ng=1
m=1
as=2.04p ad=2.04p ps=12.68u pd=12.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 320 470 1 0 {name=l29 lab=vdd}
C {lab_pin.sym} 280 500 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 320 530 3 0 {name=l31 lab=z}
C {lab_pin.sym} 410 500 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 500 0 0 {name=Pz2
l=1u
w=6u
ng=1
m=1
as=2.04p ad=2.04p ps=12.68u pd=12.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 570 470 1 0 {name=l33 lab=vdd}
C {lab_pin.sym} 530 500 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 570 530 3 0 {name=l35 lab=z}
C {lab_pin.sym} 660 500 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=Pz3
l=1u
w=6u
ng=1
m=1
as=2.04p ad=2.04p ps=12.68u pd=12.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 820 470 1 0 {name=l37 lab=vdd}
C {lab_pin.sym} 780 500 0 0 {name=l38 lab=pg}
C {lab_pin.sym} 820 530 3 0 {name=l39 lab=z}
C {lab_pin.sym} 910 500 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 500 0 0 {name=Pz4
l=1u
w=6u
ng=1
m=1
as=2.04p ad=2.04p ps=12.68u pd=12.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1070 470 1 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1030 500 0 0 {name=l42 lab=pg}
C {lab_pin.sym} 1070 530 3 0 {name=l43 lab=z}
C {lab_pin.sym} 1160 500 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1410 500 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1660 500 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1850 500 0 0 {name=Pa1
l=1u
w=6u
ng=1
m=1
as=2.04p ad=2.04p ps=12.68u pd=12.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1870 470 1 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1830 500 0 0 {name=l54 lab=pg}
C {lab_pin.sym} 1870 530 3 0 {name=l55 lab=q}
C {lab_pin.sym} 1960 500 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 500 0 0 {name=Pa2
l=1u
w=6u
ng=1
m=1
as=2.04p ad=2.04p ps=12.68u pd=12.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2120 470 1 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2080 500 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 2120 530 3 0 {name=l59 lab=q}
C {lab_pin.sym} 2210 500 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2350 500 0 0 {name=Pa3
l=1u
w=6u
ng=1
m=1
as=2.04p ad=2.04p ps=12.68u pd=12.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2370 470 1 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2330 500 0 0 {name=l62 lab=pg}
C {lab_pin.sym} 2370 530 3 0 {name=l63 lab=q}
C {lab_pin.sym} 2460 500 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 500 0 0 {name=Pa4
l=1u
w=6u
ng=1
m=1
as=2.04p ad=2.04p ps=12.68u pd=12.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2620 470 1 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2580 500 0 0 {name=l66 lab=pg}
C {lab_pin.sym} 2620 530 3 0 {name=l67 lab=q}
C {lab_pin.sym} 2710 500 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2850 500 0 0 {name=Pa5
l=1u
w=6u
ng=1
m=1
as=2.04p ad=2.04p ps=12.68u pd=12.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2870 470 1 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2830 500 0 0 {name=l70 lab=pg}
C {lab_pin.sym} 2870 530 3 0 {name=l71 lab=q}
C {lab_pin.sym} 2960 500 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 500 0 0 {name=Pa6
l=1u
w=6u
ng=1
m=1
as=2.04p ad=2.04p ps=12.68u pd=12.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 3120 470 1 0 {name=l73 lab=vdd}
C {lab_pin.sym} 3080 500 0 0 {name=l74 lab=pg}
C {lab_pin.sym} 3120 530 3 0 {name=l75 lab=q}
C {lab_pin.sym} 3210 500 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 3460 500 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 3710 500 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 3960 500 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 4210 500 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/npn13G2.sym} 300 1000 0 0 {name=Qd1a
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 320 970 1 0 {name=l93 lab=z}
C {lab_pin.sym} 280 1000 0 0 {name=l94 lab=z}
C {lab_pin.sym} 320 1030 3 0 {name=l95 lab=m}
C {lab_pin.sym} 410 1000 0 1 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 1000 0 0 {name=Qd1b
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 970 1 0 {name=l97 lab=z}
C {lab_pin.sym} 480 1000 0 0 {name=l98 lab=z}
C {lab_pin.sym} 520 1030 3 0 {name=l99 lab=m}
C {lab_pin.sym} 610 1000 0 1 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1700 1000 0 0 {name=Q4a
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1720 970 1 0 {name=l121 lab=c4}
C {lab_pin.sym} 1680 1000 0 0 {name=l122 lab=z}
C {lab_pin.sym} 1720 1030 3 0 {name=l123 lab=vb}
C {lab_pin.sym} 1810 1000 0 1 {name=l124 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1900 1000 0 0 {name=Q4b
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1920 970 1 0 {name=l125 lab=c4}
C {lab_pin.sym} 1880 1000 0 0 {name=l126 lab=z}
C {lab_pin.sym} 1920 1030 3 0 {name=l127 lab=vb}
C {lab_pin.sym} 2010 1000 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2150 1000 0 0 {name=Pc4
l=0.45u
w=20u
ng=2
m=1
as=6.8p ad=3.8p ps=41.36u pd=20.76u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2170 970 1 0 {name=l129 lab=n4}
C {lab_pin.sym} 2130 1000 0 0 {name=l130 lab=c4}
C {lab_pin.sym} 2170 1030 3 0 {name=l131 lab=c4}
C {lab_pin.sym} 2260 1000 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1000 0 0 {name=Mb1
l=2u
w=4u
ng=1
m=1
as=1.36p ad=1.36p ps=8.68u pd=8.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2420 970 1 0 {name=l133 lab=vb}
C {lab_pin.sym} 2380 1000 0 0 {name=l134 lab=iref}
C {lab_pin.sym} 2420 1030 3 0 {name=l135 lab=vss}
C {lab_pin.sym} 2510 1000 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 1000 0 0 {name=Mb2
l=2u
w=4u
ng=1
m=1
as=1.36p ad=1.36p ps=8.68u pd=8.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2670 970 1 0 {name=l137 lab=vb}
C {lab_pin.sym} 2630 1000 0 0 {name=l138 lab=iref}
C {lab_pin.sym} 2670 1030 3 0 {name=l139 lab=vss}
C {lab_pin.sym} 2760 1000 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 3010 1000 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 3260 1000 0 1 {name=l148 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 1600 0 0 {name=Q3da
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 320 1570 1 0 {name=l149 lab=q}
C {lab_pin.sym} 280 1600 0 0 {name=l150 lab=q}
C {lab_pin.sym} 320 1630 3 0 {name=l151 lab=e3d}
C {lab_pin.sym} 410 1600 0 1 {name=l152 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 1600 0 0 {name=Q3db
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 1570 1 0 {name=l153 lab=q}
C {lab_pin.sym} 480 1600 0 0 {name=l154 lab=q}
C {lab_pin.sym} 520 1630 3 0 {name=l155 lab=e3d}
C {lab_pin.sym} 610 1600 0 1 {name=l156 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 1600 0 0 {name=Q3dc
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 720 1570 1 0 {name=l157 lab=q}
C {lab_pin.sym} 680 1600 0 0 {name=l158 lab=q}
C {lab_pin.sym} 720 1630 3 0 {name=l159 lab=e3d}
C {lab_pin.sym} 810 1600 0 1 {name=l160 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 1600 0 0 {name=Q3dd
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 300 1800 0 0 {name=Q3de
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 320 1770 1 0 {name=lq3dec lab=q}
C {lab_pin.sym} 280 1800 0 0 {name=lq3deb lab=q}
C {lab_pin.sym} 320 1830 3 0 {name=lq3dee lab=e3d}
C {lab_pin.sym} 410 1800 0 1 {name=lq3des lab=vss}
N 320 1800 410 1800 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 1800 0 0 {name=Q3df
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 1770 1 0 {name=lq3dfc lab=q}
C {lab_pin.sym} 480 1800 0 0 {name=lq3dfb lab=q}
C {lab_pin.sym} 520 1830 3 0 {name=lq3dfe lab=e3d}
C {lab_pin.sym} 610 1800 0 1 {name=lq3dfs lab=vss}
N 520 1800 610 1800 {lab=vss}
C {lab_pin.sym} 920 1570 1 0 {name=l161 lab=q}
C {lab_pin.sym} 880 1600 0 0 {name=l162 lab=q}
C {lab_pin.sym} 920 1630 3 0 {name=l163 lab=e3d}
C {lab_pin.sym} 1010 1600 0 1 {name=l164 lab=vss}
C {sg13g2_pr/rppd.sym} 1350 1600 0 0 {name=R4
w=0.5u
l=4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.2k
}
C {lab_pin.sym} 1350 1570 1 0 {name=l169 lab=e3d}
C {lab_pin.sym} 1350 1630 3 0 {name=l170 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1600 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1620 1570 1 0 {name=l171 lab=c3}
C {lab_pin.sym} 1580 1600 0 0 {name=l172 lab=q}
C {lab_pin.sym} 1620 1630 3 0 {name=l173 lab=e3}
C {lab_pin.sym} 1710 1600 0 1 {name=l174 lab=vss}
C {sg13g2_pr/rppd.sym} 1850 1600 0 0 {name=R5a
w=0.5u
l=4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.2k
}
C {sg13g2_pr/rppd.sym} 1850 1660 0 0 {name=R5b
w=0.5u
l=4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.2k
}
C {sg13g2_pr/rppd.sym} 1850 1720 0 0 {name=R5c
w=0.5u
l=4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.2k
}
C {sg13g2_pr/rppd.sym} 1850 1780 0 0 {name=R5d
w=0.5u
l=4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.2k
}
C {sg13g2_pr/rppd.sym} 1850 1840 0 0 {name=R5e
w=0.5u
l=4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.2k
}
C {lab_pin.sym} 1850 1570 1 0 {name=l175 lab=e3}
C {lab_pin.sym} 1850 1630 0 0 {name=l176 lab=r5a}
C {lab_pin.sym} 1850 1690 0 0 {name=l177 lab=r5b}
C {lab_pin.sym} 1850 1750 0 0 {name=l178 lab=r5c}
C {lab_pin.sym} 1850 1810 0 0 {name=l179 lab=r5d}
C {lab_pin.sym} 1850 1870 3 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1600 0 0 {name=Mc3
l=0.45u
w=4u
ng=1
m=1
as=1.36p ad=1.36p ps=8.68u pd=8.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2120 1570 1 0 {name=l181 lab=z}
C {lab_pin.sym} 2080 1600 0 0 {name=l182 lab=cg}
C {lab_pin.sym} 2120 1630 3 0 {name=l183 lab=c3}
C {lab_pin.sym} 2210 1600 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2450 1600 0 0 {name=Mbl
l=2u
w=0.4u
ng=1
m=1
as=0.136p ad=0.136p ps=1.48u pd=1.48u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2470 1570 1 0 {name=l185 lab=c3}
C {lab_pin.sym} 2430 1600 0 0 {name=l186 lab=iref}
C {lab_pin.sym} 2470 1630 3 0 {name=l187 lab=vss}
C {lab_pin.sym} 2560 1600 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2200 0 0 {name=Poff
l=0.45u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 320 2170 1 0 {name=l189 lab=vdd}
C {lab_pin.sym} 280 2200 0 0 {name=l190 lab=pdb}
C {lab_pin.sym} 320 2230 3 0 {name=l191 lab=pg}
C {lab_pin.sym} 410 2200 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 2200 0 0 {name=Mpz
l=0.45u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 670 2170 1 0 {name=l193 lab=z}
C {lab_pin.sym} 630 2200 0 0 {name=l194 lab=pd}
C {lab_pin.sym} 670 2230 3 0 {name=l195 lab=vss}
C {lab_pin.sym} 760 2200 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 2200 0 0 {name=Mpv
l=0.45u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 870 2170 1 0 {name=l197 lab=vb}
C {lab_pin.sym} 830 2200 0 0 {name=l198 lab=pd}
C {lab_pin.sym} 870 2230 3 0 {name=l199 lab=vss}
C {lab_pin.sym} 960 2200 0 1 {name=l200 lab=vss}
T {STACK BALLAST AND BYPASS} 100 2400 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 900 2600 0 0 {name=Cvb
model=cap_cmim
w=58u
l=58u
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 2570 0 1 {name=lcvbt lab=vb}
C {lab_pin.sym} 900 2630 3 0 {name=lcvbb lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 2600 0 0 {name=Cq
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1100 2570 0 1 {name=lcqt lab=q}
C {lab_pin.sym} 1100 2630 3 0 {name=lcqb lab=vss}
T {58u x 58u (about 5 pF) holds vb at RF ground, so
the follower Q4 does not peak-detect the RF
that leaks back through the ballast; 1.3 ns with Q4} 850 2450 0 0 0.25 0.25 {}
T {36u x 36u (about 2 pF) keeps Q2's RF
current out of Q3d; under 1 ns at q} 1100 2680 0 0 0.25 0.25 {}
C {iopin.sym} -200 -200 0 0 {name=p9 lab=m sim_pinnumber=9}
T {FOLLOWER COLLECTOR FEED} 100 3000 0 0 0.4 0.4 {}
T {six 10u/0.45u units on pg, in series with Pc4: Q4's collector is fed only
once the mirror is on, and at first no faster than Cc4 and Q4 can take it,
so Q4 never conducts above 1.5 V at the enable; in use they drop little} 240 3080 0 0 0.25 0.25 {}
T {holds c4 at vss at power-down,
while Pe4 is off} 2340 3080 0 0 0.25 0.25 {}
T {26u x 26u (about 1 pF) across Q4 holds its
collector near vb at the enable, while Pe4 charges it} 2690 3080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3250 0 0 {name=Pe4a
l=0.45u
w=10u
ng=1
m=1
as=3.4p ad=3.4p ps=20.68u pd=20.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 320 3220 1 0 {name=lpe4as lab=vdd}
C {lab_pin.sym} 280 3250 0 0 {name=lpe4ag lab=pg}
C {lab_pin.sym} 320 3280 3 0 {name=lpe4ad lab=n4}
C {lab_pin.sym} 410 3250 0 1 {name=lpe4ab lab=vdd}
N 320 3250 410 3250 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 3250 0 0 {name=Pe4b
l=0.45u
w=10u
ng=1
m=1
as=3.4p ad=3.4p ps=20.68u pd=20.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 570 3220 1 0 {name=lpe4bs lab=vdd}
C {lab_pin.sym} 530 3250 0 0 {name=lpe4bg lab=pg}
C {lab_pin.sym} 570 3280 3 0 {name=lpe4bd lab=n4}
C {lab_pin.sym} 660 3250 0 1 {name=lpe4bb lab=vdd}
N 570 3250 660 3250 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3250 0 0 {name=Pe4c
l=0.45u
w=10u
ng=1
m=1
as=3.4p ad=3.4p ps=20.68u pd=20.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 820 3220 1 0 {name=lpe4cs lab=vdd}
C {lab_pin.sym} 780 3250 0 0 {name=lpe4cg lab=pg}
C {lab_pin.sym} 820 3280 3 0 {name=lpe4cd lab=n4}
C {lab_pin.sym} 910 3250 0 1 {name=lpe4cb lab=vdd}
N 820 3250 910 3250 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 3250 0 0 {name=Pe4d
l=0.45u
w=10u
ng=1
m=1
as=3.4p ad=3.4p ps=20.68u pd=20.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1070 3220 1 0 {name=lpe4ds lab=vdd}
C {lab_pin.sym} 1030 3250 0 0 {name=lpe4dg lab=pg}
C {lab_pin.sym} 1070 3280 3 0 {name=lpe4dd lab=n4}
C {lab_pin.sym} 1160 3250 0 1 {name=lpe4db lab=vdd}
N 1070 3250 1160 3250 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 3250 0 0 {name=Pe4e
l=0.45u
w=10u
ng=1
m=1
as=3.4p ad=3.4p ps=20.68u pd=20.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 3220 1 0 {name=lpe4es lab=vdd}
C {lab_pin.sym} 1280 3250 0 0 {name=lpe4eg lab=pg}
C {lab_pin.sym} 1320 3280 3 0 {name=lpe4ed lab=n4}
C {lab_pin.sym} 1410 3250 0 1 {name=lpe4eb lab=vdd}
N 1320 3250 1410 3250 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 3250 0 0 {name=Pe4f
l=0.45u
w=10u
ng=1
m=1
as=3.4p ad=3.4p ps=20.68u pd=20.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1570 3220 1 0 {name=lpe4fs lab=vdd}
C {lab_pin.sym} 1530 3250 0 0 {name=lpe4fg lab=pg}
C {lab_pin.sym} 1570 3280 3 0 {name=lpe4fd lab=n4}
C {lab_pin.sym} 1660 3250 0 1 {name=lpe4fb lab=vdd}
N 1570 3250 1660 3250 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 3250 0 0 {name=Mc4
l=0.45u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2420 3220 1 0 {name=lmc4d lab=c4}
C {lab_pin.sym} 2380 3250 0 0 {name=lmc4g lab=pd}
C {lab_pin.sym} 2420 3280 3 0 {name=lmc4s lab=vss}
C {lab_pin.sym} 2510 3250 0 1 {name=lmc4b lab=vss}
N 2420 3250 2510 3250 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2750 3250 0 0 {name=Cc4
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2750 3220 0 1 {name=lcc4t lab=c4}
C {lab_pin.sym} 2750 3280 3 0 {name=lcc4b lab=vb}
