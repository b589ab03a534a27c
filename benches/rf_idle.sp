idle currents of Q1 and Q2 in pa_rf, biased by pa_bias and pa_gate
.include ../build/cells/pa_bias.spice
.include ../build/cells/pa_gate.spice
.include network.spice

.param vdd=2.5

* BLOCKS
xrf rfin rfout vb q cg vss m pa_rf
xbias vdd vss iref pd pdb cg vb q m pa_bias
xgate vdd vss pd cg pdb pa_gate

* STIMULUS
* The supply powers up from zero with pd high, and the enable comes once every node has settled, so the loop
* starts from its power-down state as in the driver's own idle bench.
.param tenable=500n
vpd pddrive 0 pwl(0 {vdd} {tenable} {vdd} {tenable+1n} 0)
vgenerator generator 0 dc 0

* Q2 OBSERVER
* Q2's collector current is read from a copy of Q2 whose base and emitter are driven from Q2's own nets against
* vss and whose collector sits at q's voltage through a 0 V source. The copy follows the device and not its
* ballast, so it reads true however the ballast is drawn. At a corner it carries exactly Q2's current, but under
* mismatch it would take an area draw of its own.
eoq oqdrive 0 q vss 1
voq oqdrive oq dc 0
eobs obs 0 xrf.bs vss 1
eoes oes 0 xrf.es vss 1
xoq2 oq obs oes 0 npn13G2 Nx=1

.save i(vchoke) i(voq) v(vb) v(q) v(m) v(cg) v(vss)

.control
alterparam supplystart=0
reset
tran 1n 1.7u 0 10n

* SETTLED IDLE
meas tran iq1 avg i(vchoke) from=1.5u to=1.7u
meas tran iq2 avg i(voq) from=1.5u to=1.7u
meas tran vb_v avg v(vb) from=1.5u to=1.7u
meas tran q_v avg v(q) from=1.5u to=1.7u
let q1_idle_ma = iq1 * 1e3
let q2_idle_ua = iq2 * 1e6
let sense_ratio = iq1 / iq2
echo q1_idle_ma = $&q1_idle_ma
echo q2_idle_ua = $&q2_idle_ua
echo vb_v = $&vb_v
echo q_v = $&q_v
echo sense_ratio = $&sense_ratio
.endc
.end
