* DEVICE PROBES
* Vce of every npn13G2 and Vds of every sg13_hv device (pmos read source minus drain), formed after the run from
* the saved nodes, so they cost no solver time. Each pair of nets has one probe, named after every device on it.
* A deck includes this file after the .control block that runs its analysis and writes $probes in a later one.
* tests/test_probes.py compares this list with the built netlists. Every npn13G2 probe has its collector current
* in currents.spice.

.save v(xdut.xrf.x) v(xdut.xrf.e1) v(xdut.xrf.e2) v(xdut.xrf.e3) v(xdut.xrf.e4) v(xdut.xrf.e5) v(xdut.xrf.e6)
+ v(xdut.xrf.e7) v(xdut.xrf.e8) v(xdut.q) v(xdut.xrf.es) v(rfout) v(xdut.cg) v(iref) v(vss) v(xdut.xbias.pg)
+ v(xdut.xbias.nt) v(vdd) v(xdut.xbias.z) v(xdut.m) v(xdut.xrf.ed2a)
+ v(xdut.xbias.c4) v(xdut.xbias.n4) v(xdut.vb) v(xdut.xbias.e3d) v(xdut.xbias.c3) v(xdut.xbias.e3) v(xdut.xgate.top)
+ v(xdut.xgate.rep) v(xdut.xgate.qd) v(xdut.pdb)

.control
* PA_RF
let vce_q1a = v(xdut.xrf.x) - v(xdut.xrf.e1)
let vce_q1b = v(xdut.xrf.x) - v(xdut.xrf.e2)
let vce_q1c = v(xdut.xrf.x) - v(xdut.xrf.e3)
let vce_q1d = v(xdut.xrf.x) - v(xdut.xrf.e4)
let vce_q1e = v(xdut.xrf.x) - v(xdut.xrf.e5)
let vce_q1f = v(xdut.xrf.x) - v(xdut.xrf.e6)
let vce_q1g = v(xdut.xrf.x) - v(xdut.xrf.e7)
let vce_q1h = v(xdut.xrf.x) - v(xdut.xrf.e8)
let vce_q2 = v(xdut.q) - v(xdut.xrf.es)
let vds_m1 = v(rfout) - v(xdut.xrf.x)
let vgs_m1 = v(xdut.cg) - v(xdut.xrf.x)
* PA_BIAS
let vds_mr = v(iref) - v(vss)
let vds_mt = v(xdut.xbias.nt) - v(vss)
let vds_mten = v(xdut.xbias.pg) - v(xdut.xbias.nt)
let vds_pd_poff = v(vdd) - v(xdut.xbias.pg)
let vds_pz = v(vdd) - v(xdut.xbias.z)
let vds_pa = v(vdd) - v(xdut.q)
let vce_qd1 = v(xdut.xbias.z) - v(xdut.m)
let vce_qd2a = v(xdut.m) - v(xdut.xrf.ed2a)
let vce_q4 = v(xdut.xbias.c4) - v(xdut.vb)
let vds_pe4 = v(vdd) - v(xdut.xbias.n4)
let vds_pc4 = v(xdut.xbias.n4) - v(xdut.xbias.c4)
let vds_mc4 = v(xdut.xbias.c4) - v(vss)
let vds_mb_mpv = v(xdut.vb) - v(vss)
let vce_q3d = v(xdut.q) - v(xdut.xbias.e3d)
let vce_q3 = v(xdut.xbias.c3) - v(xdut.xbias.e3)
let vds_mc3 = v(xdut.xbias.z) - v(xdut.xbias.c3)
let vds_mbl = v(xdut.xbias.c3) - v(vss)
let vds_mpz = v(xdut.xbias.z) - v(vss)
* PA_GATE
let vds_msw = v(vdd) - v(xdut.xgate.top)
let vds_mrep = v(xdut.cg) - v(xdut.xgate.rep)
let vds_md = v(xdut.xgate.qd) - v(vss)
let vds_mpd = v(xdut.cg) - v(vss)
let vds_mpinv = v(vdd) - v(xdut.pdb)
let vds_mninv = v(xdut.pdb) - v(vss)
set probes = ( vce_q1a vce_q1b vce_q1c vce_q1d vce_q1e vce_q1f vce_q1g vce_q1h vce_q2 vds_m1 vgs_m1 vds_mr
+ vds_mt vds_mten vds_pd_poff vds_pz vds_pa vce_qd1 vce_qd2a vce_q4 vds_pe4 vds_pc4 vds_mc4 vds_mb_mpv
+ vce_q3d vce_q3 vds_mc3 vds_mbl vds_mpz vds_msw vds_mrep vds_md vds_mpd vds_mpinv vds_mninv )
.endc
