model check bench of the pa_driver model
.include network.spice

.param vdd=2.5
.option reltol=1e-3

* The model bench adds the fitted card pa_model and the transistors' P1dB drive pp1db.
npa rfin rfout vdd vss iref pd pa_model

* STIMULUS
* The drive levels of the p1db bench up to -1 dBm, as the model bench runs it, each held 80 ns, which settles the
* model's bias loop, then one step at the transistors' P1dB drive.
vpd pddrive 0 dc 0
venvelope envelope 0 pwl(0 0 50n 0
+ 50.5n {amplitude(-25)} 130n {amplitude(-25)} 130.5n {amplitude(-20)} 210n {amplitude(-20)}
+ 210.5n {amplitude(-15)} 290n {amplitude(-15)} 290.5n {amplitude(-10)} 370n {amplitude(-10)}
+ 370.5n {amplitude(-9)} 450n {amplitude(-9)} 450.5n {amplitude(-8)} 530n {amplitude(-8)}
+ 530.5n {amplitude(-7)} 610n {amplitude(-7)} 610.5n {amplitude(-6)} 690n {amplitude(-6)}
+ 690.5n {amplitude(-5)} 770n {amplitude(-5)} 770.5n {amplitude(-4)} 850n {amplitude(-4)}
+ 850.5n {amplitude(-3)} 930n {amplitude(-3)} 930.5n {amplitude(-2)} 1010n {amplitude(-2)}
+ 1010.5n {amplitude(-1)} 1090n {amplitude(-1)} 1090.5n {amplitude(pp1db)} 1170n {amplitude(pp1db)})
brf generator 0 v = v(envelope)*sin(2*pi*f0*time)

.save v(envelope) v(source) i(visrc) v(rfin) v(rfout) v(vdd) v(vss) v(load) v(supply) i(vicc) i(vchoke) i(viref) v(iref)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 10p 1170n 0 10p

let env = v(envelope)
let vsrc = v(source)
let isrc = i(visrc)
let vin = v(rfin) - v(vss)
let vout = v(rfout) - v(vss)
let vpin = v(vdd) - v(vss)
let vload = v(load)
let vsup = v(supply)
let icc = i(vicc)
let ichoke = i(vchoke)
let iiref = i(viref)
let viref = v(iref) - v(vss)
wrdata model_check.dat env vsrc isrc vin vout vpin vload vsup icc ichoke iiref viref
.endc
.end
