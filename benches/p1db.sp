p1db bench of pa_driver
.include ../spice/pa_driver.spice
.include network.spice

.param vdd=2.5
.param tfirst=100n          ; first drive step, after one no-RF step
.param tstep=100n           ; five times the slowest bias time constant, the base ballast with its coupling cap
* The last no-RF step runs 300 ns, because the bias takes longer to come back from deep compression.

xdut rfin rfout vdd vss iref pd pa_driver

* STIMULUS
* The driver starts enabled at its operating point. The settle bench covers the enable itself, and sparam
* checks the operating point against an enable transient.
vpd pddrive 0 dc 0
venvelope envelope 0 pwl(0 0 {tfirst} 0
+ {tfirst+0*tstep+1n} {amplitude(-25)} {tfirst+1*tstep} {amplitude(-25)}
+ {tfirst+1*tstep+1n} {amplitude(-20)} {tfirst+2*tstep} {amplitude(-20)}
+ {tfirst+2*tstep+1n} {amplitude(-15)} {tfirst+3*tstep} {amplitude(-15)}
+ {tfirst+3*tstep+1n} {amplitude(-10)} {tfirst+4*tstep} {amplitude(-10)}
+ {tfirst+4*tstep+1n} {amplitude(-9)} {tfirst+5*tstep} {amplitude(-9)}
+ {tfirst+5*tstep+1n} {amplitude(-8)} {tfirst+6*tstep} {amplitude(-8)}
+ {tfirst+6*tstep+1n} {amplitude(-7)} {tfirst+7*tstep} {amplitude(-7)}
+ {tfirst+7*tstep+1n} {amplitude(-6)} {tfirst+8*tstep} {amplitude(-6)}
+ {tfirst+8*tstep+1n} {amplitude(-5)} {tfirst+9*tstep} {amplitude(-5)}
+ {tfirst+9*tstep+1n} {amplitude(-4)} {tfirst+10*tstep} {amplitude(-4)}
+ {tfirst+10*tstep+1n} {amplitude(-3)} {tfirst+11*tstep} {amplitude(-3)}
+ {tfirst+11*tstep+1n} {amplitude(-2)} {tfirst+12*tstep} {amplitude(-2)}
+ {tfirst+12*tstep+1n} {amplitude(-1)} {tfirst+13*tstep} {amplitude(-1)}
+ {tfirst+13*tstep+1n} {amplitude(0)} {tfirst+14*tstep} {amplitude(0)}
+ {tfirst+14*tstep+1n} {amplitude(1)} {tfirst+15*tstep} {amplitude(1)}
+ {tfirst+15*tstep+1n} {amplitude(2)} {tfirst+16*tstep} {amplitude(2)}
+ {tfirst+16*tstep+1n} {amplitude(3)} {tfirst+17*tstep} {amplitude(3)}
+ {tfirst+17*tstep+1n} {amplitude(4)} {tfirst+18*tstep} {amplitude(4)}
+ {tfirst+18*tstep+1n} {amplitude(5)} {tfirst+19*tstep} {amplitude(5)}
+ {tfirst+19*tstep+1n} 0)
brf generator 0 v = v(envelope)*sin(2*pi*f0*time)

.save v(envelope) v(source) i(visrc) v(load) v(supply) i(vicc) i(viref)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 10p 2300n 0 10p

let env = v(envelope)
let vsrc = v(source)
let isrc = i(visrc)
let vload = v(load)
let icc = i(vicc)
let iref = i(viref)
let vsup = v(supply)
.endc

.include probes.spice

.control
wrdata p1db.dat env vsrc isrc vload icc iref vsup $probes
.endc
.end
