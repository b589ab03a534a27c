two-tone bench of pa_driver
.include ../spice/pa_driver.spice
.include network.spice

.param vdd=2.5
.option reltol=1e-3         ; as in p1db
.param f1=2.43g f2=2.45g    ; as in model_twotone.sp
.param ptone=-15            ; power available in each tone, dBm

xdut rfin rfout vdd vss iref pd pa_driver

* STIMULUS
* The driver starts enabled at its operating point, and the bias has 50 ns to follow the tones before the last
* 100 ns are measured.
vpd pddrive 0 dc 0
brf generator 0 v = amplitude(ptone)*(sin(2*pi*f1*time) + sin(2*pi*f2*time))

.save v(load)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 10p 150n 0 10p
let vload = v(load)
wrdata twotone.dat vload
.endc
.end
