idle currents of Q1 and Q2 in pa_rf alone, with vb copied from the replica
.param vdd=2.5

vsupply vdd 0 dc {vdd}
vprobe vdd load dc 0
rload load rfout 50
rsource rfin 0 50
vcg cg 0 dc {0.76*vdd}       ; pa_gate's divider idles near 0.76 vdd
vq q 0 dc 0.9                ; one Vbe plus the R4 drop in pa_bias
im 0 m dc 100u               ; pa_bias's stack current, twice Q1's emitter density in Qd2
evb vb 0 m 0 1               ; Q4 and Qd1 copy m to vb

xdut rfin rfout vb q cg 0 m pa_rf

.save i(vprobe) i(vq)

.control
tran 1n 300n 0 1n
meas tran iq1 avg i(vprobe) from=200n to=300n
meas tran iq2 avg i(vq) from=200n to=300n
let q1_idle_ma = iq1 * 1e3
let sense_ratio = -iq1 / iq2
echo q1_idle_ma = $&q1_idle_ma
echo sense_ratio = $&sense_ratio
.endc
.end
