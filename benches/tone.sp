tone bench of pa_driver
.include ../spice/pa_driver.spice
.include network.spice

.param vdd=2.5
.param pavailable=-20       ; tone power available from the source, dBm
.param trf=5n               ; no-RF lead, short because the operating point is already steady
.param ttone=100n
.csparam tstop={trf+1n+ttone}
.csparam ttone={ttone}

xdut rfin rfout vdd vss iref pd pa_driver

* STIMULUS
* The driver starts enabled at its operating point, so the run spends no time on the enable. The settle bench
* covers the enable itself.
vpd pddrive 0 dc 0
venvelope envelope 0 pwl(0 0 {trf} 0 {trf+1n} {amplitude(pavailable)} {trf+1n+ttone} {amplitude(pavailable)})
brf generator 0 v = v(envelope)*sin(2*pi*f0*time)

.save v(envelope) v(load) i(vicc)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 10p $&tstop 0 10p
echo ttone = $&ttone > tone_step.dat

let env = v(envelope)
let vload = v(load)
let icc = i(vicc)
wrdata tone.dat env vload icc
.endc
.end
