p1db bench of pa_driver
.include ../spice/pa_driver.spice
.include network.spice
.include drive.spice

.param vdd=2.5
.option reltol=1e-3         ; overrides the header's 1e-4; P1dB moved 0.04 dB and the run took under half the time
.csparam f0={f0}
.csparam pstart={pstart}
.csparam pcoarse={pcoarse}
.csparam pdense={pdense}
.csparam pfine={pfine}
.csparam ptop={ptop}
.csparam holdmax={holdmax}
.csparam holdreturn={holdreturn}
.csparam settletol={settletol}
.csparam sweepdown={sweepdown}

xdut rfin rfout vdd vss iref pd pa_driver

* STIMULUS
* The driver starts enabled at its operating point. The settle bench covers the enable itself, and sparam
* checks the operating point against an enable transient. The control block steps venvelope.
vpd pddrive 0 dc 0
venvelope envelope 0 dc 0
brf generator 0 v = v(envelope)*sin(2*pi*f0*time)

.save v(envelope) v(source) i(visrc) v(load) v(supply) i(vicc) i(viref)

* Q2 AGAINST IA
* Ia is what the pmos mirror feeds into q: Q2's collector, Q3d's six units (collector and base, which R4 carries
* as their emitter current) and Q3's base. Q3d's units are renumbered after extraction, so R4's current is read from
* an observer, a copy of R4 driven from e3d against vss. It leaves out only Q3d's substrate current and the charge
* of q's capacitance, which averages out over a settled step (0.03 % in a bench of one device).
eor4 or4 0 xdut.xbias.e3d vss 1
xor4 or4 0 0 rppd w=0.5u l=4u b=0

* Q2's current is read at its emitter ballast, from a copy of its five units in series driven from es against vss.
* Q2's saved collector current came back from let as its value at the last time point in most corners' runs, so
* the ratio read Q2's idle current. The emitter current counts Q2's base current in both Q2 and Ia, which lifts
* the ratio by less than 1/beta. Q3's base current, below 0.1 % of Ia, is still read through the device and may
* come back as its last value.
eoes oes 0 xdut.xrf.es vss 1
xoes1 oes oes1 0 rppd w=2.7u l=0.5u b=0
xoes2 oes1 oes2 0 rppd w=2.7u l=0.5u b=0
xoes3 oes2 oes3 0 rppd w=2.7u l=0.5u b=0
xoes4 oes3 oes4 0 rppd w=2.7u l=0.5u b=0
xoes5 oes4 0 0 rppd w=2.7u l=0.5u b=0
.save @q.xdut.xbias.xq3.qnpn13g2[ib] i(eor4) i(eoes)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* STEP PLAN
let level = vector(200)
let rf = 0*vector(200)
let steps = 1
let p = pstart
while p < pdense - 1e-6
  let level[steps] = p
  let rf[steps] = 1
  let steps = steps + 1
  let p = p + pcoarse
end
let p = pdense
while p < ptop + 1e-6
  let level[steps] = p
  let rf[steps] = 1
  let steps = steps + 1
  let p = p + pfine
end
if sweepdown eq 1
  let back = steps - 2
  while back >= 1
    let level[steps] = level[back]
    let rf[steps] = 1
    let steps = steps + 1
    let back = back - 1
  end
end
let steps = steps + 1

* ADAPTIVE HOLDS
* The run pauses every quarter of the 48-cycle settling window and keeps running integrals of the supply current
* and of the load voltage against the carrier. A step ends once its last two windows agree in both. It lasts at
* least nine quarters, because the measurement finds it one time step shorter than it was held.
let quarter = 12/f0
let limit = floor(holdmax/quarter)
let charge = vector(limit + 1)
let inphase = vector(limit + 1)
let quadrature = vector(limit + 1)
let mark = vector(limit + 1)
let tstop = steps*(limit + 1)*quarter
let index = 0
let check = 0
let charge[0] = 0
let inphase[0] = 0
let quadrature[0] = 0
let charge_sum = 0
let inphase_sum = 0
let quadrature_sum = 0
let mark[0] = 0
let last = 0
let tnext = quarter
stop when time > $&tnext
tran 10p $&tstop 0 10p

while 1
  let first = last
  let last = length(time) - 1
  if last <= first
    let tfail = 1e9*time[last]
    echo p1db stopped: the transient made no progress after $&tfail ns
    break
  end
  let span = last - first
  let tseg = time[first,last]
  let dt = tseg[1,span] - tseg[0,span-1]
  let iseg = i(vicc)[first,last]
  let cseg = v(load)[first,last]*cos(2*pi*f0*tseg)
  let sseg = v(load)[first,last]*sin(2*pi*f0*tseg)
  let check = check + 1
  * The running sums are kept in scalars. An indexed vector read inside a long right-hand side here failed now
  * and then with a garbled vector name in ngspice 45, which stopped the measurement.
  let charge_sum = charge_sum + mean(0.5*(iseg[1,span] + iseg[0,span-1])*dt)*span
  let inphase_sum = inphase_sum + mean(0.5*(cseg[1,span] + cseg[0,span-1])*dt)*span
  let quadrature_sum = quadrature_sum + mean(0.5*(sseg[1,span] + sseg[0,span-1])*dt)*span
  let charge[check] = charge_sum
  let inphase[check] = inphase_sum
  let quadrature[check] = quadrature_sum
  let mark[check] = time[last]

  let settled = 0
  if check >= 9
    let late = (charge[check] - charge[check-4])/(mark[check] - mark[check-4])
    let early = (charge[check-4] - charge[check-8])/(mark[check-4] - mark[check-8])
    let current_moved = abs(late - early)/abs(late)
    let late = sqrt((inphase[check] - inphase[check-4])^2 + (quadrature[check] - quadrature[check-4])^2)
    let early = sqrt((inphase[check-4] - inphase[check-8])^2 + (quadrature[check-4] - quadrature[check-8])^2)
    let load_moved = abs(late - early)/(abs(late) + 1e-30)
    if rf[index] eq 0
      let load_moved = 0
    end
    if (current_moved < settletol) & (load_moved < settletol)
      let settled = 1
    end
  end

  * After deep drive the supply current can sit flat well below idle for tens of ns before the bias recovers,
  * which two windows cannot tell from settled, so the final step is held at least holdreturn.
  if (index eq steps - 1) & (mark[check] - mark[0] < holdreturn)
    let settled = 0
  end

  if settled | (check >= limit)
    let held = 1e9*(mark[check] - mark[0])
    let drive = level[index]
    if rf[index] eq 1
      echo p1db step $&index at $&drive dBm held $&held ns
    else
      echo p1db step $&index with no RF held $&held ns
    end
    let index = index + 1
    if index >= steps
      break
    end
    if rf[index] eq 1
      let drive = sqrt(0.4*10^(level[index]/10))   ; amplitude(), which the control language cannot call
    else
      let drive = 0
    end
    alter venvelope dc = $&drive
    let check = 0
    let charge_sum = 0
    let inphase_sum = 0
    let quadrature_sum = 0
    let mark[0] = time[last]
  end

  * The spent stop condition is deleted first, or it would halt the run again at once.
  let tnext = mark[0] + (check + 1)*quarter
  delete all
  stop when time > $&tnext
  resume
end

let env = v(envelope)
let vsrc = v(source)
let isrc = i(visrc)
let vload = v(load)
let icc = i(vicc)
let vsup = v(supply)
let iq2 = -i(eoes)
let ia = iq2 - i(eor4) + @q.xdut.xbias.xq3.qnpn13g2[ib]
.endc

.include probes.spice

* A vector named iref would hide the node that the probes read, so it is formed after them.
.control
let iref = i(viref)
wrdata p1db.dat env vsrc isrc vload icc iref vsup iq2 ia $probes
.endc
.end
