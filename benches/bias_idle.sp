supply current of pa_bias alone at idle
.param vdd=2.5

vsupply supply 0 dc {vdd}
vbias supply vdd dc 0
iiref supply iref dc 50u
riref supply iref 1meg
vpd pd 0 dc 0
vpdb pdb 0 dc {vdd}
vcg cg 0 dc {0.76*vdd}       ; pa_gate's divider idles near 0.76 vdd

xdut vdd 0 iref pd pdb cg vb q m pa_bias

* STAND-INS FOR PA_RF
iq2 q 0 dc 60u               ; Q2 at idle, 1/40 of Q1's 2.4 mA
xqd2 m m 0 0 npn13G2 Nx=1    ; the Qd2 replica under the stack

.save i(vbias)

.control
tran 1n 1u 0 1n
meas tran ibias avg i(vbias) from=0.8u to=1u
let ibias_ua = ibias * 1e6
echo ibias_ua = $&ibias_ua
.endc
.end
