supply current of pa_bias at idle, loaded by pa_rf and pa_gate
.include ../build/cells/pa_rf.spice
.include ../build/cells/pa_gate.spice
.include network.spice

.param vdd=2.5

* BLOCKS
* pa_bias alone takes its supply through vbias. iref comes from the bench's own source on the board supply.
xrf rfin rfout vb q cg vss m pa_rf
vbias vdd biasvdd dc 0
xbias biasvdd vss iref pd pdb cg vb q m pa_bias
xgate vdd vss pd cg pdb pa_gate

* STIMULUS
* The supply powers up from zero with pd high, and the enable comes once every node has settled, so the loop
* starts from its power-down state as in the driver's own idle bench.
.param tenable=500n
vpd pddrive 0 pwl(0 {vdd} {tenable} {vdd} {tenable+1n} 0)
vgenerator generator 0 dc 0

.save i(vbias) i(vchoke)

.control
alterparam supplystart=0
reset
tran 1n 1.7u 0 10n

* SETTLED IDLE
meas tran ibias avg i(vbias) from=1.5u to=1.7u
meas tran iq1 avg i(vchoke) from=1.5u to=1.7u
let ibias_ua = ibias * 1e6
let q1_idle_ma = iq1 * 1e3
echo ibias_ua = $&ibias_ua
echo q1_idle_ma = $&q1_idle_ma
.endc
.end
