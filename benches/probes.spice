* DEVICE PROBES
* One probe for each distinct pair of terminals, so parallel units of a group share the group's probe. pmos
* probes read source minus drain. Rewrite this list by hand whenever a device or a net of the cells changes.

* PA_RF
bvce_q1a vce_q1a 0 v = v(xdut.xrf.x) - v(xdut.xrf.e1)
bvce_q1b vce_q1b 0 v = v(xdut.xrf.x) - v(xdut.xrf.e2)
bvce_q1c vce_q1c 0 v = v(xdut.xrf.x) - v(xdut.xrf.e3)
bvce_q1d vce_q1d 0 v = v(xdut.xrf.x) - v(xdut.xrf.e4)
bvce_q1e vce_q1e 0 v = v(xdut.xrf.x) - v(xdut.xrf.e5)
bvce_q1f vce_q1f 0 v = v(xdut.xrf.x) - v(xdut.xrf.e6)
bvce_q1g vce_q1g 0 v = v(xdut.xrf.x) - v(xdut.xrf.e7)
bvce_q1h vce_q1h 0 v = v(xdut.xrf.x) - v(xdut.xrf.e8)
bvce_q2 vce_q2 0 v = v(xdut.q) - v(xdut.xrf.es)
bvds_m1 vds_m1 0 v = v(rfout) - v(xdut.xrf.x)       ; m1a to m1j
bvgs_m1 vgs_m1 0 v = v(xdut.cg) - v(xdut.xrf.x)

* PA_BIAS
bvds_mr vds_mr 0 v = v(iref) - v(vss)               ; mr1 mr2
bvds_mt vds_mt 0 v = v(xdut.xbias.pg) - v(xdut.xbias.nt)   ; mt1 mt2
bvds_mten vds_mten 0 v = v(xdut.xbias.nt) - v(vss)
bvds_pd vds_pd 0 v = v(vdd) - v(xdut.xbias.pg)      ; pd1 pd2
bvds_poff vds_poff 0 v = v(vdd) - v(xdut.xbias.pg)
bvds_pz vds_pz 0 v = v(vdd) - v(xdut.xbias.z)       ; pz1 to pz6
bvds_pa vds_pa 0 v = v(vdd) - v(xdut.q)             ; pa1 to pa10
bvce_qd1 vce_qd1 0 v = v(xdut.xbias.z) - v(xdut.xbias.m)   ; qd1a qd1b
bvce_qd2a vce_qd2a 0 v = v(xdut.xbias.m) - v(xdut.xbias.ed2a)
bvce_qd2b vce_qd2b 0 v = v(xdut.xbias.m) - v(xdut.xbias.ed2b)
bvce_q4 vce_q4 0 v = v(xdut.xbias.c4) - v(xdut.vb)  ; q4a q4b
bvds_pc4 vds_pc4 0 v = v(vdd) - v(xdut.xbias.c4)
bvds_mb vds_mb 0 v = v(xdut.vb) - v(vss)            ; mb1 to mb4
bvds_mpv vds_mpv 0 v = v(xdut.vb) - v(vss)
bvce_q3d vce_q3d 0 v = v(xdut.q) - v(xdut.xbias.e3d)       ; q3da to q3de
bvce_q3 vce_q3 0 v = v(xdut.xbias.c3) - v(xdut.xbias.e3)
bvds_mc3 vds_mc3 0 v = v(xdut.xbias.z) - v(xdut.xbias.c3)
bvds_mbl vds_mbl 0 v = v(xdut.xbias.c3) - v(vss)
bvds_mpz vds_mpz 0 v = v(xdut.xbias.z) - v(vss)

* PA_GATE
bvds_msw vds_msw 0 v = v(vdd) - v(xdut.xgate.top)
bvds_mrep vds_mrep 0 v = v(xdut.cg) - v(xdut.xgate.rep)
bvce_qd vce_qd 0 v = v(xdut.xgate.qd) - v(vss)
bvds_mpd vds_mpd 0 v = v(xdut.cg) - v(vss)
bvds_mpinv vds_mpinv 0 v = v(vdd) - v(xdut.pdb)
bvds_mninv vds_mninv 0 v = v(xdut.pdb) - v(vss)

.save vce_q1a vce_q1b vce_q1c vce_q1d vce_q1e vce_q1f vce_q1g vce_q1h vce_q2 vds_m1 vgs_m1
+ vds_mr vds_mt vds_mten vds_pd vds_poff vds_pz vds_pa vce_qd1 vce_qd2a vce_qd2b vce_q4 vds_pc4 vds_mb vds_mpv
+ vce_q3d vce_q3 vds_mc3 vds_mbl vds_mpz
+ vds_msw vds_mrep vce_qd vds_mpd vds_mpinv vds_mninv

.control
set probes = ( vce_q1a vce_q1b vce_q1c vce_q1d vce_q1e vce_q1f vce_q1g vce_q1h vce_q2 vds_m1 vgs_m1
+ vds_mr vds_mt vds_mten vds_pd vds_poff vds_pz vds_pa vce_qd1 vce_qd2a vce_qd2b vce_q4 vds_pc4 vds_mb vds_mpv
+ vce_q3d vce_q3 vds_mc3 vds_mbl vds_mpz
+ vds_msw vds_mrep vce_qd vds_mpd vds_mpinv vds_mninv )
.endc
