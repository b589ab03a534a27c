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
2.44 GHz in our first small-signal runs. A few ohms (rppd 40 x 0.4 um) bring S12 to about -38 dB. The resistor stays,
because the architecture needs it against the resonance of Ccg with the ground return.

Gain expansion and bias runaway under drive (open)
--------------------------------------------------

With the first-cut ballast (about 5.2 kohm per Q1 unit) the gain rises from about 18 dB at -30 dBm to about 27 dB
at -12 dBm, and the supply current reaches 50 mA at tt and 65 mA at ff_cold before the stage compresses. At 2.75 V
the drain then swings far enough to put about 4 V across M1, against the 3.3 V limit.

The cause is that Q1's base is fed from a nearly stiff voltage. The npn13G2 card gives a current gain of 320 to 2200
over the corners at Q1's idle density, so the ballast drop Ib x Rb is a small fraction of kT/q, and the rectified
collector current grows with drive unchecked. Flat gain needs Ib x Rb of about kT/q, which is 80 to 170 kohm per unit
at tt. What we tried at the typical corner:

- Rb of 21, 42 and 84 kohm with smaller coupling caps: expansion fell from 7 to 4.6 dB, but the input lost the loss
  that held K above 1 (K 0.7 at 0.8 GHz), and above about 100 kohm the stage oscillated near 2.7 GHz. The base node
  time constant Rb x (Cc + Cbe) also reaches 60 to 170 ns, too slow for 200 ns drive steps.
- An emitter resistor per unit, bypassed at RF by 5 or 10 pF: K fell below 1 near 1 GHz, because a capacitive
  emitter gives the base a negative input resistance.
- A series resistor per unit between the coupling cap and the base: it costs small-signal gain and leaves the
  large-signal gain where it was, so the expansion grows.

The rows that this sets (op1db, pae, vce_peak, vds_peak) stay on the pending list with their best figures.

Stability with the bench's networks (open)
------------------------------------------

With our own ideal matching networks the first cut had K above 1.4 and mu above 1.01 at tt. With the bench's
networks (input L-match with a shunt arm, 7.6 nH choke, 5 pF block) the sparam bench gives k_min 0.12 at 3.96 GHz and
mu_min 0.76 at 4.2 GHz. The input is almost lossless there (|S11| up to 0.996), so small changes of the networks
move K a lot. The rows k_min and mu_min stay pending.

Transient run time
------------------

A 2.7 us stepped-drive run with every node saved took 19 minutes and 2.2 GB. Saving only the nodes that the
measurement reads and keeping the maximum step at 10 to 20 ps brings a p1db run to a few minutes.
