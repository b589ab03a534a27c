model ports bench of pa_driver
.include ../spice/pa_driver.spice

.param vdd=2.5
.param f0=2.44g
.param irefdc=50u
.csparam f0={f0}
.csparam irefdc={irefdc}

xdut rfin rfout vdd 0 iref pd pa_driver

* PORTS
* Each port is held by a source straight to the driver's vss, so the admittances are the driver's own, without the
* bench's ground return. The output port sits at the supply, where the choke holds it. The supply pin is the third
* port, because the cascode gate bypass and the decoupling return RF current through it.
vport3 vdd 0 dc {vdd} ac 0
iiref vdd iref dc {irefdc}
vpd pd 0 dc 0
vport1 rfin 0 dc 0 ac 1
vport2 rfout 0 dc {vdd} ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let vref_dc = v(iref)
let iout_dc = -i(vport2)
let ivdd_dc = -i(vport3) - irefdc
echo vref_dc = $&vref_dc > model_ports.dat
echo iout_dc = $&iout_dc >> model_ports.dat
echo ivdd_dc = $&ivdd_dc >> model_ports.dat

* ADMITTANCES
* Column k of the admittance matrix is the current into each port with port k driven.

* COLUMN 1
alter vport1 ac = 1
alter vport2 ac = 0
alter vport3 ac = 0
ac lin 1 $&f0 $&f0
let re_y11 = real(-i(vport1))
let im_y11 = imag(-i(vport1))
let re_y21 = real(-i(vport2))
let im_y21 = imag(-i(vport2))
let re_y31 = real(-i(vport3))
let im_y31 = imag(-i(vport3))
echo re_y11 = $&re_y11 >> model_ports.dat
echo im_y11 = $&im_y11 >> model_ports.dat
echo re_y21 = $&re_y21 >> model_ports.dat
echo im_y21 = $&im_y21 >> model_ports.dat
echo re_y31 = $&re_y31 >> model_ports.dat
echo im_y31 = $&im_y31 >> model_ports.dat

* COLUMN 2
alter vport1 ac = 0
alter vport2 ac = 1
alter vport3 ac = 0
ac lin 1 $&f0 $&f0
let re_y12 = real(-i(vport1))
let im_y12 = imag(-i(vport1))
let re_y22 = real(-i(vport2))
let im_y22 = imag(-i(vport2))
let re_y32 = real(-i(vport3))
let im_y32 = imag(-i(vport3))
echo re_y12 = $&re_y12 >> model_ports.dat
echo im_y12 = $&im_y12 >> model_ports.dat
echo re_y22 = $&re_y22 >> model_ports.dat
echo im_y22 = $&im_y22 >> model_ports.dat
echo re_y32 = $&re_y32 >> model_ports.dat
echo im_y32 = $&im_y32 >> model_ports.dat

* COLUMN 3
alter vport1 ac = 0
alter vport2 ac = 0
alter vport3 ac = 1
ac lin 1 $&f0 $&f0
let re_y13 = real(-i(vport1))
let im_y13 = imag(-i(vport1))
let re_y23 = real(-i(vport2))
let im_y23 = imag(-i(vport2))
let re_y33 = real(-i(vport3))
let im_y33 = imag(-i(vport3))
echo re_y13 = $&re_y13 >> model_ports.dat
echo im_y13 = $&im_y13 >> model_ports.dat
echo re_y23 = $&re_y23 >> model_ports.dat
echo im_y23 = $&im_y23 >> model_ports.dat
echo re_y33 = $&re_y33 >> model_ports.dat
echo im_y33 = $&im_y33 >> model_ports.dat
.endc
.end
