loop gain of the adaptive bias, broken at q
.param vdd=2.5
.param vq=1.15              ; q's working level at idle

vsupply vdd 0 dc {vdd}
iiref vdd iref dc 50u
riref vdd iref 1meg
vpd pd 0 dc 0

xrf rfin rfout vb qsense cg 0 m pa_rf
xbias vdd 0 iref pd pdb cg vb qbias m pa_bias
xgate vdd 0 pd cg pdb pa_gate
vdrain rfout 0 dc {vdd}
rsource rfin 0 50

* LOOP BREAK
* Q2's collector is held at q's working level, and the current that Q2 would take is forced out of q on the
* bias side. The loop gain is the slope of Q2's current against the forced current.
vsense qsense 0 dc {vq}
iforce qbias qforce dc 0
vforce qforce 0 dc 0

.control
dc iforce 0 300u 2u
let i2 = -i(vsense)
let iforced = i(vforce)
let slope = deriv(i2)
let error = i2 - iforced
meas dc i2_idle when error=0
meas dc loopgain_idle find slope when error=0
meas dc loopgain_peak max slope
let i2_idle_ua = i2_idle*1e6
print i2_idle_ua
.endc
.end
