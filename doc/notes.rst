Design notes
============

Each entry is a failure met while designing, with its cause and the fix, or the reason it is still open. Figures
come from the schematic in ngspice at the typical corner unless an entry says otherwise.

Supply decoupling rang with the ground return
---------------------------------------------

The first tone run gave 6.9 dB of gain, and the supply current swung by 0.6 A at 3.33 GHz. The 15 pF vdd decoupling
in pa_gate and the 0.15 nH ground return of the vss pin form a series resonance at 3.36 GHz, and Q1's emitters sit
on the bouncing vss. Each of the four decoupling plates now has about 20 ohm of rppd in series, so the resonance has
a Q below 1. The tone gain came to 20.6 dB with no other change.

Ccg damping resistor set the reverse isolation
----------------------------------------------

With about 19 ohm in series with Ccg, M1's gate followed its drain through Cgd, S12 was -34 dB and K fell to 0.5 at
2.44 GHz in our first small-signal runs. A few ohms bring S12 to about -38 dB. The damping resistor is now about 2 ohm
(rppd 80 x 0.4 um) beside Ccg in pa_gate, for the reason in the stability entry below.

Gain expansion and bias runaway under drive
-------------------------------------------

With the first-cut ballast (about 5.2 kohm per Q1 unit, no emitter ballast) the gain rose from about 18 dB at
-30 dBm to about 27 dB at -12 dBm, and the supply current reached 50 mA at tt and 65 mA at ff_cold before the stage
compressed. At 2.75 V the drain then swung far enough to put about 4 V across M1, against the 3.3 V limit.

Two causes added up. First, the npn13G2 card gives a current gain of 320 to 2200 over the corners at Q1's idle
density, so a base ballast drop Ib x Rb stays far below kT/q, and the rectified collector current grows with drive
unchecked. Second, RF leaked back through the ballast onto vb, and the follower Q4, which can source but only sink
its 100 uA bleed, peak-detected it and raised vb by up to 0.24 V under drive.

What we tried at the typical corner, with our own stepped-drive runs:

- Rb of 21, 42 and 84 kohm with smaller coupling caps: expansion fell from 7 to 4.6 dB, but the input lost the loss
  that held K above 1, above about 100 kohm the stage oscillated near 2.7 GHz, and the base node time constant
  Rb x (Cc + Cbe) reached 60 to 170 ns, too slow for 200 ns drive steps.
- An emitter resistor per unit bypassed at RF by 5 or 10 pF: K fell below 1 near 1 GHz, because a capacitive
  emitter gives the base a negative input resistance.
- A series resistor per unit between the coupling cap and the base: small-signal gain fell and the large-signal
  gain did not, so the expansion grew.
- An unbypassed emitter resistor per unit, with vb and q bypassed to vss: this is the fix.

Each Q1 unit now has an emitter ballast Re (38 ohm), Q2 and each Qd2 device have five Re units in series, so the
current ratios of the stack still hold, and vb (5 pF) and q (2 pF) are bypassed so that neither Q4 nor Q3d sees the
RF. The base ballast went up to about 20 kohm, which no longer has to hold the current and costs less input loss.
In the stepped-drive runs at tt the expansion fell to 1 to 3 dB and P1dB to 10 to 13 dBm, with M1's peak Vds near
2.2 to 2.4 V at 2.5 V. The RF degeneration costs about 3 dB of small-signal gain, so the gain margin at ss_hot is the
open question now.

Stability with the bench's networks
-----------------------------------

With our own ideal matching networks the first cut had K above 1.4 at tt, but with the bench's networks the sparam
bench gave k_min 0.12 at 3.96 GHz and mu_min 0.76 at 4.2 GHz. With lossless networks K does not depend on the
matching values, so the cause is in the cells. Ccg bypassed M1's gate to vss, and its current returned through the
0.15 nH ground return, near 4 GHz M1's gate was no longer at RF ground. Ccg (7.5 pF with about 2 ohm) now sits in
pa_gate and bypasses cg to vdd. The decoupling plates got about 87 ohm each, because at 5 ohm in all they formed a
parallel resonance with the ground return near 3.3 GHz that raised vss. K at tt came to 1.4 and mu to 1.01. The
fix relies on vdd being an RF ground, and it held with 0.15 nH in series with vdd in a side run.

Transient run time
------------------

A 2.7 us stepped-drive run with every node saved took 19 minutes and 2.2 GB. Saving only the nodes that the
measurement reads cut the memory. The step size under drive is set by ngspice's error control at reltol 1e-4
(4 to 9 ps), not by the maximum step. A p1db run with 200 ns steps and an 800 ns enable ran past 20 minutes at tt.
We now start p1db enabled at its operating point (settle covers the enable, and sparam checks the operating point
against an enable transient) and hold each step 100 ns, five times the slowest bias time constant (the base
ballast with its coupling cap, about 20 ns). Device probes are formed after the run from saved nodes instead of
B-sources, and KLU is used. A p1db run still takes about 20 CPU minutes, which sets the length of CI.

Recovery from deep compression
------------------------------

After the +5 dBm step the supply current of the last no-RF step was still moving by 16 to 38 % between its last two
20 ns windows at 100 ns, and p1db failed its own settling check. The last no-RF step now runs 300 ns, which was
enough at every corner whose run finished in the signoff run of commit 6438fdc.

Operating point at ff_cold in power-down
----------------------------------------

Every bench that starts with pd high failed its operating point at ff_cold with a singular matrix at the emitter
nodes of Qd2 and Q2. With pd high these nodes sit between junctions that carry no current, and at -20 C their
leakage is far below ngspice's gmin. A shunt of 1e12 ohm from every node (option rshunt) fixes it and loads no
node measurably.

Time step too small at the hot corners under deep drive (open)
--------------------------------------------------------------

At ss_hot and ff_hot the p1db transient stops at the +4 dBm step with 'timestep too small' in Q1's VBIC model.
The kit's decoupling resistors report a voltage above their vmax at the same time, so vss bounces hard on the
ground return there. A looser reltol, trapezoidal integration and a larger gmin all stopped at the same point.
P1dB lies below 0 dBm of drive at every corner that finished, so the cause is past the range that the rows need,
but the run gives no figure, and the p1db rows stay pending.

