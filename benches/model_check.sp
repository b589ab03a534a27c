model check bench of the pa_driver model
.include network.spice

.param vdd=2.5
.option reltol=1e-3

* The model bench adds the fitted card pa_model and the transistors' P1dB drive pp1db.
npa rfin rfout vdd vss iref pd pa_model

* STIMULUS
* The staircase of model_drive.sp, then one step at the transistors' P1dB drive.
vpd pddrive 0 dc 0
venvelope envelope 0 pwl(0 0 20n 0
+ 20.5n {amplitude(-20)} 50n {amplitude(-20)} 50.5n {amplitude(-14)} 80n {amplitude(-14)}
+ 80.5n {amplitude(-10)} 110n {amplitude(-10)} 110.5n {amplitude(-8)} 155n {amplitude(-8)}
+ 155.5n {amplitude(-7)} 200n {amplitude(-7)} 200.5n {amplitude(-6)} 245n {amplitude(-6)}
+ 245.5n {amplitude(-5)} 290n {amplitude(-5)} 290.5n {amplitude(-4)} 335n {amplitude(-4)}
+ 335.5n {amplitude(-3)} 380n {amplitude(-3)} 380.5n {amplitude(-2)} 425n {amplitude(-2)}
+ 425.5n {amplitude(-1)} 470n {amplitude(-1)} 470.5n {amplitude(0)} 515n {amplitude(0)}
+ 515.5n {amplitude(pp1db)} 560n {amplitude(pp1db)})
brf generator 0 v = v(envelope)*sin(2*pi*f0*time)

.save v(envelope) v(source) i(visrc) v(rfin) v(rfout) v(vdd) v(vss) v(load) v(supply) i(vicc) i(vchoke) i(viref) v(iref)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 10p 560n 0 10p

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
