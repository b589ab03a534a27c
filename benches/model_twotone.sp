model two-tone bench of the pa_driver model
.include network.spice

.param vdd=2.5
.param f1=2.43g f2=2.45g    ; 20 MHz apart, so that 100 ns holds whole cycles of both tones and both IM3 products

* The model bench adds the fitted card pa_model and ptone, the power available in each tone.
npa rfin rfout vdd vss iref pd pa_model

* STIMULUS
vpd pddrive 0 dc 0
brf generator 0 v = amplitude(ptone)*(sin(2*pi*f1*time) + sin(2*pi*f2*time))

.save v(load)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 10p 150n 0 10p
let vload = v(load)
wrdata model_twotone.dat vload
.endc
.end
