* NPN13G2 COLLECTOR CURRENTS
* One current for each npn13G2 Vce probe of probes.spice, named ic_ and the probe's devices. A device that keeps its
* name after extraction is read by its device probe. The others are renumbered, so each such group is read from an
* observer: a copy of one unit, or of its emitter ballast, whose terminals are driven from the group's nets against
* vss. The controlling nets draw no current, so the observers do not load the core. At a corner an observer carries
* exactly its original's current; under mismatch it has an area draw of its own.
* tests/test_probes.py compares these definitions with the built netlists.

* NET COPIES
eoe1 oe1 0 xdut.xrf.e1 vss 1
eoe2 oe2 0 xdut.xrf.e2 vss 1
eoe3 oe3 0 xdut.xrf.e3 vss 1
eoe4 oe4 0 xdut.xrf.e4 vss 1
eoe5 oe5 0 xdut.xrf.e5 vss 1
eoe6 oe6 0 xdut.xrf.e6 vss 1
eoe7 oe7 0 xdut.xrf.e7 vss 1
eoe8 oe8 0 xdut.xrf.e8 vss 1
eoz oz 0 xdut.xbias.z vss 1
eom om 0 xdut.m vss 1
eoc4 oc4 0 xdut.xbias.c4 vss 1
eovb ovb 0 xdut.vb vss 1
eoq oq 0 xdut.q vss 1
eoe3d oe3d 0 xdut.xbias.e3d vss 1

* OBSERVERS
* Q1's base nets lose their names in the extraction, so each Q1 unit is read at its own emitter ballast, which gives
* its emitter current (the collector's within 1/beta).
xore1 oe1 0 0 rppd w=3.25u l=0.5u b=0
xore2 oe2 0 0 rppd w=3.25u l=0.5u b=0
xore3 oe3 0 0 rppd w=3.25u l=0.5u b=0
xore4 oe4 0 0 rppd w=3.25u l=0.5u b=0
xore5 oe5 0 0 rppd w=3.25u l=0.5u b=0
xore6 oe6 0 0 rppd w=3.25u l=0.5u b=0
xore7 oe7 0 0 rppd w=3.25u l=0.5u b=0
xore8 oe8 0 0 rppd w=3.25u l=0.5u b=0
xoqd1 oz oz om 0 npn13G2 Nx=1
xoq4 oc4 oz ovb 0 npn13G2 Nx=1
xoq3d oq oq oe3d 0 npn13G2 Nx=1

.save i(eoe1) i(eoe2) i(eoe3) i(eoe4) i(eoe5) i(eoe6) i(eoe7) i(eoe8) @q.xoqd1.qnpn13g2[ic] @q.xoq4.qnpn13g2[ic]
+ @q.xoq3d.qnpn13g2[ic] @q.xdut.xrf.xq2.qnpn13g2[ic] @q.xdut.xrf.xqd2a.qnpn13g2[ic] @q.xdut.xbias.xq3.qnpn13g2[ic]

.control
* PA_RF
let ic_q1a = -i(eoe1)
let ic_q1b = -i(eoe2)
let ic_q1c = -i(eoe3)
let ic_q1d = -i(eoe4)
let ic_q1e = -i(eoe5)
let ic_q1f = -i(eoe6)
let ic_q1g = -i(eoe7)
let ic_q1h = -i(eoe8)
let ic_q2 = @q.xdut.xrf.xq2.qnpn13g2[ic]
let ic_qd2a = @q.xdut.xrf.xqd2a.qnpn13g2[ic]
* PA_BIAS
let ic_qd1 = 2*@q.xoqd1.qnpn13g2[ic]
let ic_q4 = 2*@q.xoq4.qnpn13g2[ic]
let ic_q3d = 6*@q.xoq3d.qnpn13g2[ic]
let ic_q3 = @q.xdut.xbias.xq3.qnpn13g2[ic]
set currents = ( ic_q1a ic_q1b ic_q1c ic_q1d ic_q1e ic_q1f ic_q1g ic_q1h ic_q2 ic_qd2a ic_qd1 ic_q4 ic_q3d ic_q3 )
.endc
