* pa_driver: wiring only
.subckt pa_driver rfin rfout vdd vss iref pd
xrf rfin rfout vb q cg vss m pa_rf
xbias vdd vss iref pd pdb cg vb q m pa_bias
xgate vdd vss pd cg pdb pa_gate
.ends pa_driver
