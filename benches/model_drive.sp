model drive bench of pa_driver
.include ../spice/pa_driver.spice
.include network.spice

.param vdd=2.5
.option reltol=1e-3         ; as in p1db
.param f0=2.44g
.param holdmax=400n         ; a step still moving then is left for the measurement to fail
.param settletol=0.008      ; inside the measurement's 1 %, as in p1db
.csparam f0={f0}
.csparam holdmax={holdmax}
.csparam settletol={settletol}

xdut rfin rfout vdd vss iref pd pa_driver

* STIMULUS
* The driver starts enabled at its operating point. After a no-RF step the drive climbs a short staircase whose top
* stays below the input P1dB of every corner, so that the model bench checks the fit at a drive it never saw.
vpd pddrive 0 dc 0
venvelope envelope 0 dc 0
brf generator 0 v = v(envelope)*sin(2*pi*f0*time)

.save v(envelope) v(source) i(visrc) v(rfin) v(rfout) v(vdd) v(vss) v(load) v(supply) i(vicc) i(vchoke) i(viref) v(iref)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* STEP PLAN
* A no-RF step, then the drive steps in dBm available.
let steps = 7
let level = vector(steps)
let level[1] = -25
let level[2] = -15
let level[3] = -11
let level[4] = -9
let level[5] = -8
let level[6] = -7

* ADAPTIVE HOLDS
* As in p1db: the run pauses every quarter of the 48-cycle settling window and keeps running integrals of the supply
* current and of the load voltage against the carrier. A step ends once its last two windows agree in both, after at
* least nine quarters.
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
    echo model drive stopped: the transient made no progress after $&tfail ns
    break
  end
  let span = last - first
  let tseg = time[first,last]
  let dt = tseg[1,span] - tseg[0,span-1]
  let iseg = i(vicc)[first,last]
  let cseg = v(load)[first,last]*cos(2*pi*f0*tseg)
  let sseg = v(load)[first,last]*sin(2*pi*f0*tseg)
  let check = check + 1
  * Running sums in scalars, as in p1db, where an indexed vector read in a long expression failed now and then.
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
    if index eq 0
      let load_moved = 0
    end
    if (current_moved < settletol) & (load_moved < settletol)
      let settled = 1
    end
  end

  if settled | (check >= limit)
    let held = 1e9*(mark[check] - mark[0])
    let drive = level[index]
    if index eq 0
      echo model drive step 0 with no RF held $&held ns
    else
      echo model drive step $&index at $&drive dBm held $&held ns
    end
    let index = index + 1
    if index >= steps
      break
    end
    let drive = sqrt(0.4*10^(level[index]/10))   ; amplitude(), which the control language cannot call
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
let vin = v(rfin) - v(vss)
let vout = v(rfout) - v(vss)
let vpin = v(vdd) - v(vss)
let vload = v(load)
let vsup = v(supply)
let icc = i(vicc)
let ichoke = i(vchoke)
let iiref = i(viref)
let viref = v(iref) - v(vss)
wrdata model_drive.dat env vsrc isrc vin vout vpin vload vsup icc ichoke iiref viref
.endc
.end
