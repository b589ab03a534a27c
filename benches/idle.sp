idle bench of pa_driver
.include ../spice/pa_driver.spice
.include network.spice

.param vdd=2.5

xdut rfin rfout vdd vss iref pd pa_driver

* STIMULUS
* Every run powers the board supply up from zero, because the operating points failed to converge at ss_hot,
* enabled or not. The corner's own run powers up in power-down and holds it until tenable, long enough for every
* node to settle, so the enable starts from the true power-down state; the supply sweep powers up enabled.
.param pdstart=1
.param tenable=700n
vpd pddrive 0 pwl(0 {pdstart*vdd} {tenable} {pdstart*vdd} {tenable+1n} 0)
vgenerator generator 0 dc 0

.save v(supply) v(pd) i(vicc) i(viref) i(vchoke)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* The maximum step of 10 ns bounds only the flat stretches. The integrator's error control takes far shorter steps
* at the supply ramp and the enable, and against a 1 ns maximum no figure moved by more than 0.2 mV.

* CORNER SUPPLY
alterparam supplystart=0
reset
tran 1n 1.9u 0 10n             ; tenable, then 1.2 us enabled
let icc = i(vicc)
let vsup = v(supply)
let iq1 = i(vchoke)
let pd = v(pd)
.endc

.include probes.spice
.include currents.spice

* A vector named iref would hide the node that the probes read, so it is formed after them.
.control
let iref = i(viref)
wrdata idle.dat icc iref vsup iq1 pd $probes $currents

* SUPPLY SWEEP
alterparam pdstart=0
alterparam vdd=2.25
reset
tran 1n 1.2u 0 10n
meas tran iq1_2p25 avg i(vchoke) from=1.1u to=1.2u
echo iq1_2p25 = $&iq1_2p25 > idle_supply.dat

alterparam vdd=2.5
reset
tran 1n 1.2u 0 10n
meas tran iq1_2p5 avg i(vchoke) from=1.1u to=1.2u
echo iq1_2p5 = $&iq1_2p5 >> idle_supply.dat

alterparam vdd=2.75
reset
tran 1n 1.2u 0 10n
meas tran iq1_2p75 avg i(vchoke) from=1.1u to=1.2u
echo iq1_2p75 = $&iq1_2p75 >> idle_supply.dat
.endc
.end
