settle bench of pa_driver
.include ../spice/pa_driver.spice
.include network.spice
.include drive.spice

.param vdd=2.5
.param pburst={ptop}        ; the top drive step of p1db, dBm available

xdut rfin rfout vdd vss iref pd pa_driver

* STIMULUS
* pd falls at 200 ns and 1750 ns, with the burst from 1300 ns to 1400 ns between. Under the burst the supply current
* comes within 0.5 % of its driven value in 40 ns, so the bias is in its driven state well before pd rises.
vpd pddrive 0 pwl(0 {vdd} 200n {vdd} 201n 0 1450n 0 1451n {vdd} 1750n {vdd} 1751n 0)
venvelope envelope 0 pwl(0 0 1300n 0 1301n {amplitude(pburst)} 1400n {amplitude(pburst)} 1401n 0)
brf generator 0 v = v(envelope)*sin(2*pi*f0*time)

.save v(envelope) v(pd) i(vicc) i(vchoke)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* The board supply ramps up from zero, because the operating point with pd high fails to converge at some corners.
alterparam supplystart=0
reset
* The integrator's error control holds the burst at steps of about 4 ps, so the 1 ns maximum paces only the enabled
* and power-down stretches. A looser reltol or trtol, as in p1db, stopped at ss_hot 2 ns into the burst with
* 'timestep too small'.
tran 1n 2.75u 0 1n

let env = v(envelope)
let pd = v(pd)
let icc = i(vicc)
let iq1 = i(vchoke)
wrdata settle.dat env pd icc iq1
.endc
.end
