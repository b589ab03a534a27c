v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CASCODE GATE DIVIDER} 160 -540 0 0 0.4 0.4 {}
T {PD INVERTER} 1180 -540 0 0 0.4 0.4 {}
T {SUPPLY DECOUPLING} 1620 -540 0 0 0.4 0.4 {}
T {opens the divider when pd is high,
about 0.35 kohm on, small beside Rtop} 290 -360 0 1 0.25 0.25 {}
T {25 uA at 2.5 V with Rbot, and
Rbot/(Rtop+Rbot) = 0.31 keeps the
supply slope just under 0.3 V/V} 330 -270 0 1 0.25 0.25 {}
T {one finger of M1's width, M1 over 128,
so 25 uA gives M1's Vgs at 3.2 mA} 290 -150 0 1 0.25 0.25 {}
T {about 0.24 V, lifts Q1's idle Vce to pay
for the narrower M1's larger Vgs swing;
the drain peak at ff_cold, 2.75 V, shared
by vce_peak and vds_peak, bounds it} 330 -50 0 1 0.25 0.25 {}
T {hv nmos diode, 8u/1u at 25 uA: its Vgs
hardly moves with temperature and follows
the nmos corner, so Q1 keeps its Vce at the
slow hot corner without rising at the fast cold one} 290 50 0 1 0.25 0.25 {}
T {short local route} 600 -50 0 0 0.25 0.25 {}
T {pulls cg to vss when pd is high,
empties 10 pF of Ccg in under 60 ns} 700 0 0 0 0.25 0.25 {}
T {route to M1 and to
Q3's cascode gate} 1000 -130 0 0 0.25 0.25 {}
T {drives only the gates of the
pa_bias switches, with the pmos
twice as wide for equal edges} 1320 -60 0 0 0.25 0.25 {}
T {four 50 x 50 um plates, 15 pF, each behind
about 87 ohm, 22 ohm in all. At 5 ohm the plates
and the ground return made a parallel resonance
near 3.3 GHz that raised vss and pulled K below 1} 1740 -60 0 0 0.25 0.25 {}
T {CASCODE GATE BYPASS} 2500 -540 0 0 0.4 0.4 {}
T {Ccg1 and Ccg2 (2 x 50u x 50u, 7.5 pF) hold M1's gate
to vdd. Returned to vss they resonated with the
ground return near 4 GHz and K fell to 0.1} 2860 -330 0 0 0.25 0.25 {}
T {about 2 ohm, damps the bypass
with little loss of its hold} 2380 -330 0 1 0.25 0.25 {}
N 400 -400 400 -370 {lab=vdd}
N 400 -340 460 -340 {lab=vdd}
N 400 -310 400 -295 {lab=top}
N 400 -295 400 -280 {lab=top}
N 370 -295 400 -295 {lab=top}
N 400 -220 400 -190 {lab=cg}
N 400 -190 400 -160 {lab=cg}
N 360 -190 400 -190 {lab=cg}
N 360 -190 360 -130 {lab=cg}
N 400 -130 460 -130 {lab=vss}
N 400 -100 400 -85 {lab=rep}
N 400 -85 400 -70 {lab=rep}
N 400 -85 520 -85 {lab=rep}
N 520 -25 520 0 {lab=vss}
N 400 -10 400 10 {lab=qd}
N 400 10 400 30 {lab=qd}
N 360 10 400 10 {lab=qd}
N 360 10 360 60 {lab=qd}
N 400 60 460 60 {lab=vss}
N 400 90 400 120 {lab=vss}
N 400 -190 780 -190 {lab=cg}
N 780 -190 780 -160 {lab=cg}
N 780 -190 960 -190 {lab=cg}
N 960 -190 1060 -190 {lab=cg}
N 780 -130 840 -130 {lab=vss}
N 780 -100 780 -70 {lab=vss}
N 960 -130 960 -100 {lab=vss}
N 1300 -320 1300 -290 {lab=vdd}
N 1300 -260 1360 -260 {lab=vdd}
N 1300 -230 1300 -200 {lab=pdb}
N 1300 -200 1300 -170 {lab=pdb}
N 1300 -200 1400 -200 {lab=pdb}
N 1260 -260 1260 -200 {lab=pd}
N 1260 -200 1260 -140 {lab=pd}
N 1200 -200 1260 -200 {lab=pd}
N 1300 -140 1360 -140 {lab=vss}
N 1300 -110 1300 -80 {lab=vss}
N 1700 -260 1700 -230 {lab=vdd}
N 1700 -230 1900 -230 {lab=vdd}
N 1900 -230 2100 -230 {lab=vdd}
N 2100 -230 2300 -230 {lab=vdd}
N 1700 -110 1900 -110 {lab=vss}
N 1900 -110 2100 -110 {lab=vss}
N 2100 -110 2300 -110 {lab=vss}
N 1700 -110 1700 -80 {lab=vss}
N 2600 -270 2760 -270 {lab=cgb}
C {iopin.sym} -40 -420 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -40 -390 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -40 -360 0 0 {name=p3 lab=pd sim_pinnumber=3}
C {opin.sym} -40 -330 0 0 {name=p4 lab=cg sim_pinnumber=4}
C {opin.sym} -40 -300 0 0 {name=p5 lab=pdb sim_pinnumber=5}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -340 0 0 {name=Msw
l=0.45u
w=20u
ng=4
m=1
as=5.3p ad=3.8p ps=32.12u pd=21.52u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 400 -400 3 1 {name=l1 lab=vdd}
C {lab_pin.sym} 360 -340 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 460 -340 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 370 -295 0 0 {name=l4 lab=top}
C {sg13g2_pr/rppd.sym} 400 -250 0 0 {name=Rtop
w=1u
l=88u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=23k
}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -130 0 0 {name=Mrep
l=0.45u
w=6u
ng=1
m=1
as=2.04p ad=2.04p ps=12.68u pd=12.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 460 -130 0 1 {name=l5 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -40 0 0 {name=Rbot
w=1u
l=36u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=9.4k
}
C {lab_wire.sym} 470 -85 0 0 {name=l6 lab=rep}
C {sg13g2_pr/cap_cpara.sym} 520 -55 0 0 {name=Cwire_rep
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 520 0 3 0 {name=l7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 60 0 0 {name=Md
l=1u
w=8u
ng=1
m=1
as=2.72p ad=2.72p ps=16.68u pd=16.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 360 10 0 0 {name=l8 lab=qd}
C {lab_pin.sym} 460 60 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 400 120 3 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -130 0 0 {name=Mpd
l=0.45u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 740 -130 0 0 {name=l11 lab=pd}
C {lab_pin.sym} 840 -130 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 780 -70 3 0 {name=l13 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 -160 0 0 {name=Cwire_cg
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 960 -100 3 0 {name=l14 lab=vss}
C {lab_pin.sym} 1060 -190 0 1 {name=l15 lab=cg}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -260 0 0 {name=Mpinv
l=0.45u
w=2u
ng=1
m=1
as=0.68p ad=0.68p ps=4.68u pd=4.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1300 -320 3 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1360 -260 0 1 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -140 0 0 {name=Mninv
l=0.45u
w=1u
ng=1
m=1
as=0.34p ad=0.34p ps=2.68u pd=2.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1360 -140 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1300 -80 3 0 {name=l19 lab=vss}
C {lab_pin.sym} 1200 -200 0 0 {name=l20 lab=pd}
C {lab_pin.sym} 1400 -200 0 1 {name=l21 lab=pdb}
C {sg13g2_pr/cap_cmim.sym} 1700 -140 0 0 {name=Cdec1
model=cap_cmim
w=50e-6
l=50e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1900 -140 0 0 {name=Cdec2
model=cap_cmim
w=50e-6
l=50e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2100 -140 0 0 {name=Cdec3
model=cap_cmim
w=50e-6
l=50e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2300 -140 0 0 {name=Cdec4
model=cap_cmim
w=50e-6
l=50e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1700 -260 3 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1700 -80 3 0 {name=l23 lab=vss}
C {sg13g2_pr/rppd.sym} 1700 -200 0 0 {name=Rdec1
w=2u
l=0.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=87
}
C {sg13g2_pr/rppd.sym} 1900 -200 0 0 {name=Rdec2
w=2u
l=0.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=87
}
C {sg13g2_pr/rppd.sym} 2100 -200 0 0 {name=Rdec3
w=2u
l=0.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=87
}
C {sg13g2_pr/rppd.sym} 2300 -200 0 0 {name=Rdec4
w=2u
l=0.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=87
}
C {sg13g2_pr/rppd.sym} 2600 -300 0 0 {name=Rbyp
w=80u
l=0.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=2.2
}
C {sg13g2_pr/cap_cmim.sym} 2600 -240 0 0 {name=Ccg1
model=cap_cmim
w=50e-6
l=50e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2760 -240 0 0 {name=Ccg2
model=cap_cmim
w=50e-6
l=50e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2600 -330 1 0 {name=l24 lab=cg}
C {lab_pin.sym} 2600 -210 3 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2760 -210 3 0 {name=l26 lab=vdd}
C {lab_pin.sym} 2760 -270 0 1 {name=l27 lab=cgb}
