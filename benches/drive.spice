* DRIVE STEP PLAN
* A no-RF step, coarse steps from pstart up to pdense, fine steps from pdense to ptop, then a final no-RF step.
* The p1db deck holds each step until its own settling check passes, so the run length follows from this plan.
.param pstart=-25           ; lowest drive step and gain reference, dBm available
.param pcoarse=5
.param pdense=-10           ; first fine step, 4 dB or more below compression at every corner
.param pfine=1
.param ptop=0               ; top step, 3.5 dB or more above compression at every corner
.param holdmax=400n         ; a step still moving then is left for the measurement to fail
.param holdreturn=300n      ; least hold of the final no-RF step
.param settletol=0.008      ; inside the measurement's 1 % so that a step that ends here passes there
.param sweepdown=0          ; 1 repeats the drive steps downwards before the final no-RF step
