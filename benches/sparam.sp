sparam bench of pa_driver
.include ../spice/pa_driver.spice
.include network.spice

.param vdd=2.5
.param rsource=1m rload=1t  ; the port sources hold the 50 ohm terminations

xdut rfin rfout vdd vss iref pd pa_driver

* PORTS AND ENABLE
vport1 generator 0 dc 0 ac 1 portnum 1 z0 50
vport2 load 0 dc 0 ac 0 portnum 2 z0 50
vpd pddrive 0 dc 0 pwl(0 {vdd} 10n {vdd} 11n 0)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* ENABLE TRANSIENT
* The board supply ramps up from zero, because the operating point with pd high fails to converge at some corners.
save i(vchoke)
alterparam supplystart=0
reset
tran 1n 1.2u 0 1n
meas tran iq1_tran avg i(vchoke) from=1.1u to=1.2u
echo iq1_tran = $&iq1_tran > sparam_op.dat

* OPERATING POINT
delete all
alterparam supplystart=1
reset
op
let iq1_op = i(vchoke)
echo iq1_op = $&iq1_op >> sparam_op.dat

* GAIN WITH THE STATED Q
sp lin 476 0.5g 10g
let re_s11 = real(s_1_1)
let im_s11 = imag(s_1_1)
let re_s21 = real(s_2_1)
let im_s21 = imag(s_2_1)
let re_s12 = real(s_1_2)
let im_s12 = imag(s_1_2)
let re_s22 = real(s_2_2)
let im_s22 = imag(s_2_2)
wrdata sparam_gain.dat re_s11 im_s11 re_s21 im_s21 re_s12 im_s12 re_s22 im_s22

* STABILITY WITH LOSSLESS NETWORKS
alterparam qind=1e5
alterparam qcap=1e5
reset
sp lin 476 0.5g 10g
let re_s11 = real(s_1_1)
let im_s11 = imag(s_1_1)
let re_s21 = real(s_2_1)
let im_s21 = imag(s_2_1)
let re_s12 = real(s_1_2)
let im_s12 = imag(s_1_2)
let re_s22 = real(s_2_2)
let im_s22 = imag(s_2_2)
wrdata sparam_k.dat re_s11 im_s11 re_s21 im_s21 re_s12 im_s12 re_s22 im_s22

* WIDE-BAND STABILITY
* A decade sweep lands on its stop frequency only by chance, so it runs a little past 20 GHz.
sp dec 250 50meg 20.2g
let re_s11 = real(s_1_1)
let im_s11 = imag(s_1_1)
let re_s21 = real(s_2_1)
let im_s21 = imag(s_2_1)
let re_s12 = real(s_1_2)
let im_s12 = imag(s_1_2)
let re_s22 = real(s_2_2)
let im_s22 = imag(s_2_2)
wrdata sparam_wide.dat re_s11 im_s11 re_s21 im_s21 re_s12 im_s12 re_s22 im_s22
.endc
.end
