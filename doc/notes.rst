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

A 2.7 us stepped-drive run with every node saved took 19 minutes and 2.2 GB, and the first p1db bench with 100 ns
steps still took 13 to 14 minutes a run. p1db now starts enabled at its operating point (settle covers the enable),
saves only the nodes that its measurement reads, forms the device probes after the run, runs at reltol 1e-3 and
holds each drive step only until its own settling check passes, with ngspice's stop and resume. Against reltol
1e-4 on the same netlist at tt, P1dB moved by 0.04 dB, every step's gain by at most 0.04 dB and the peak voltages
by 8 mV, and the run took 3.1 instead of 6.9 minutes. A maximum time step of 20 ps instead of 10 ps read the
small-signal gain 0.7 dB low, so it stays at 10 ps.

On the extracted core (design of commit c810587) a settle run took 380 to 410 s, and two thirds of its points fell in the 200 ns burst, where
the error control at reltol 1e-4 holds the step near 4 ps. The rest ran at the 100 ps maximum, and idle ran at its
1 ns maximum throughout. The settle bench now runs at a 1 ns maximum with a 100 ns burst, idle at 10 ns, and tone
starts its tone 5 ns after its operating point instead of 100 ns. In runs of commit a922604 against the whole sign-off run of c810587, at every corner settle moved by at most 0.2 ns, the pd
current by at most 1.2 %, the idle voltages by at most 0.22 mV and the tone gain not at all, and a settle run takes
170 to 200 s. Settle at reltol 1e-3, as in p1db, or at trtol 70 stopped at ss_hot with 'timestep too small' 2 ns
into the burst, so the burst keeps the header's reltol. A third of p1db's points are in its no-RF steps, but ngspice
has one maximum step for a whole run and the RF steps need 10 ps, so p1db stays as it is.

The clean-clone CI run of commit 92e13f2 took 26.6 minutes on 8 cores, after 18.5 minutes for commit 7ab6fcd. The
model bench now runs p1db's deck and three staircases of its own at every corner, up to three ngspice runs at once
inside one signoff job, so the machine's load reached 13 while they ran. rf_idle now simulates the whole driver for
1.7 us, and signoff/pa_rf.toml, which runs after signoff/pa.toml, took 6.3 minutes with its fault run. Running the
three configurations side by side, and sharing one transistor p1db run between the p1db and model benches, are the
next steps. Neither is done.

Recovery from deep compression
------------------------------

After deep drive the supply current of the final no-RF step can sit flat at a fraction of its idle value for
about 50 ns before it climbs back over 200 to 500 ns (ss_hot after +5 dBm: 0.48 mA against 2.56 mA). A check of
the last two windows alone took that flat stretch as settled. The final no-RF step is therefore held at least
300 ns before its own check starts, and p1db fails if it then differs from the first no-RF step by more than 2 %.

Operating point at ff_cold in power-down
----------------------------------------

Every bench that starts with pd high failed its operating point at ff_cold with a singular matrix at the emitter
nodes of Qd2 and Q2. With pd high these nodes sit between junctions that carry no current, and at -20 C their
leakage is far below ngspice's gmin. A shunt of 1e12 ohm from every node (option rshunt) fixes it and loads no
node measurably.

On the extracted core the same operating point failed again, in the idle bench at ss_hot and, in ``make crossings``
(commit e5ff5e7), in sparam and settle at ss_high_hot. The board supply in these benches now ramps up from zero
over 20 ns, so the transient starts from the all-zero solution and no operating point with pd high is solved.
sparam takes its small-signal operating point with the driver enabled, after the ramp is set back to a step. The
crossings run of commit 7ac8e89 gave figures for every bench at every crossing.

Enable switch degenerated the reference mirror
----------------------------------------------

Mten sat in the source of the folded mirror Mt and dropped 19 to 33 mV, so every pmos-mirrored current ran 7 to
14 % low and moved with corner and supply. Mten now sits in Mt's drain, where its drop leaves the ratio alone. The
mirrored currents came up by about 8 %, and with them the quiescent power went from 6.38 to 7.45 mW at tt and the
highest of the 8 mismatch samples to 8.25 mW (idle bench, tt, schematic). Q1's idle spread over supply fell from
8.7 to 6.1 %. The bias trim below brings the power back.

The fast corner compressed on the drain swing
---------------------------------------------

With the drain on a bare 50 ohm, ff_cold reached P1dB only after the gain had expanded by 2 to 3 dB, with Q1
saturated (least Vce 0.17 to 0.19 V) and a drain peak of 4.57 V above Q1's emitter at 2.75 V. A higher load line
alone made it worse: with a high-pass L-section presenting 75 and 100 ohm, S21 at ss_hot rose by 1.0 and 1.6 dB,
but the ff_cold drain peak at P1dB went to 5.13 and 5.31 V, because the fast corner compresses on the drain swing
and not on a current. These and the figures below come from our own stepped-drive runs (50 ns steps, reltol 1e-3,
schematic), which read P1dB within 0.05 dB of the bench.

The runs showed that the input-referred P1dB lies within about 1.5 dB at every corner (-5.7 to -4.0 dBm), so the
output P1dB spreads exactly as the small-signal gain does, 4 to 5 dB between ss_hot and ff_cold. The fast corner's
drain peak and the slow corner's P1dB can only both be met if that spread shrinks, or if compression comes from a
bounded current. We tried three things:

- More emitter ballast. Doubling Re to 76 ohm brought the ff_cold drain peak to 4.85 V at P1dB and left ss_hot at
  8.1 dBm. Tripling it met the drain peak (4.41 V) but dropped ss_hot to 6.9 dBm and its S21 to 12.6 dB.
- A partly PTAT idle current (below) and a divider referred to an nmos diode (below), to narrow the spread.
- A current clamp: a second sense npn beside Q2 fed a pmos mirror whose excess over a reference, mirrored by an npn
  pair, diverted current from z. It engaged only at 21.5 mA at ff_cold and not at all at tt, because under drive the
  Nx=1 sense device carried 25 % less than Q1/40, and the loop hunted by 2 to 3 % from one 20 ns window to the next.
  We dropped it.

The design now presents about 85 ohm to the drain (choke 3.54 nH, series 1.56 pF), with 70 ohm of emitter
ballast a unit. In the runs of the design before the layout it gave P1dB from 8.0 dBm (ss_hot) to 13.1 dBm
(ff_cold), with the ff_cold drain peak at 4.51 V, Q1's peak Vce at 1.30 V and M1's peak Vds at 3.30 V. Q1's least
Vce at P1dB drive stays at 0.13 to 0.17 V at every corner, so Q1 still reaches its knee before 1 dB of compression.
These two aims (Q1 at least 0.3 V, 10 dBm at the slow corners) stay open.

Divider referred to a Vbe fell at the hot corners
-------------------------------------------------

The lower leg of the cascode gate divider ended in a diode-connected npn13G2, so Q1's idle Vce fell with its Vbe by
about 0.2 V from -20 to 85 C, and it was lowest exactly where Q1 runs into its knee (0.87 V at ss_hot against 1.1 V
at ff_cold). The npn is now an 8u/1u hv nmos diode, whose Vgs hardly moves with temperature at 25 uA and follows the
nmos corner. Q1's peak Vce at the P1dB step went from 1.04 to 1.10 V at ss_hot and from 1.46 to 1.38 V at ff_cold.

Gain at the hot corners and the PTAT share of the idle current
--------------------------------------------------------------

With ratio-defined ballasts Q1's idle current was flat with temperature, so the gain at ss_hot lost about 1.5 dB to
kT/q alone. The Qd2 replica is now a single Nx=1 device at twice Q1's current density with 47 ohm of emitter
ballast, where a scaled ballast would be 175 ohm. Vt ln 2 then sets most of Q1's Ic Re, and the idle current rises
with temperature (ss_cold 2.06, ss_hot 2.21 mA, where it was flat). The price is that Q1's idle current now follows
the absolute value of Re, so the res corners move it as well.

Gain budget at ss_hot
---------------------

S21 at ss_hot is 15.05 dB with the stated Q (sparam bench on the extracted core of commit 4d08370). Each line below
is the S21 gained when one cause is removed in a copy of that run, with the bias point unchanged:

.. list-table::
   :header-rows: 1

   * - Cause
     - S21 gained
     - How it was removed
   * - Base ballast shunting the input
     - 0.42 dB
     - 10 uH in series with every Rb
   * - Input inductor at Q 15
     - 0.95 dB
     - its loss resistor opened
   * - Emitter ballast at RF
     - 1.67 dB
     - 1 nF across every Q1 unit's Re
   * - Output choke at Q 15 and block cap at Q 50
     - 0.93 dB
     - their loss resistors opened or shorted
   * - Rst and Cst
     - 0.58 dB
     - Rst removed (K then falls to 0.90 near 1.3 GHz)
   * - Rd and Cd
     - 0.50 dB
     - Rd removed (K then falls to 0.25 near 7 GHz)
   * - M1's gate resistors
     - 0.07 dB
     - Rg1 to Rg8 shorted (K then falls to 0.51 near 11 GHz)
   * - Temperature
     - 1.93 dB
     - ss_cold against ss_hot, with 7 % less idle current at ss_cold

A resistor is removed by deleting its instance. Lengthening it instead adds the rppd body's substrate capacitance
at rfout, which detuned the output and read Rst's share as a 2.4 dB loss.

Output P1dB at ss_hot after the stabilised redraw
--------------------------------------------------

With M1 at 0.77 mm, Rst, Rd and Cd and three vss pads, the extracted core met K at every corner but gave 7.56 dBm
at ss_hot (p1db bench, commit 19a69fc). The supply current stopped rising near 11 mA and the output near 8.2 dBm,
whatever the bias did: with Ia doubled in a copy, the saturated output stayed at 8.21 dBm. The drain's trough was
the limit. At the step of P1dB drive Q1's collector fell to 0.43 V while its emitter rose to 0.35 V on 70 ohm of
ballast, so Q1 sat at 0.13 V and M1 at 0.5 V.

We tried, in shortened p1db runs on copies of the extracted netlist (ss_hot, 2.25 V):

- More idle Vce through Rbot. 48 um and 64 um gave +0.027 and +0.050 V and 7.80 and 8.00 dBm, but at 2.75 V the
  same change raised ff_cold's idle Vce by 0.061 and 0.11 V, against 0.06 V of room under 1.45 V of vce_peak. The
  divider's supply slope is 0.42 V/V, and neither a wider or narrower Md (1u/4u to 32u/1u) nor a wider Mrep moved
  the split between ss_hot at 2.25 V and ff_cold at 2.75 V by more than 15 mV.
- A higher load line. About 115 ohm at the drain gave 7.76 dBm and 0.5 dB more gain, and about 105 ohm put
  ff_cold's vds_peak at 3.28 V.
- A wider M1 (108 um units) gave 7.81 dBm and K 1.088 at ff_cold.
- Less emitter ballast. With 52 ohm a unit ss_hot reached 8.49 dBm and S21 rose by 1 dB, but K at ff_cold fell
  to 0.90 near 6.8 GHz. Cd of 0.22 pF instead of 0.2 pF brings it back above 1.1, and 0.3 pF cost 0.5 dB of
  P1dB in Rd.

Q1's ballast is now 58 ohm a unit (3.25u units), Cd 0.22 pF and Rbot 36 um. Qd2's ballast is one row of three
units, so Q1 idles within 2.5 % of its former current. On the extracted core ss_hot gives 8.16 dBm (PAE 25.1 %,
current ratio 4.27), the tone gain at ss_hot is 14.56 dB and K is at least 1.13 at every corner. ff_cold compresses
later too, at 13.58 dBm, with vce_peak 1.424 V and vds_peak 3.294 V, within the 3.3 V limit by 6 mV (open). Its
drain peak above Q1's emitter is 4.71 V, so no split of cg holds both peaks with more margin. ff_cold's input P1dB
(-4.23 dBm) lies close to the -4 dBm step, and the peaks are taken over the first step at or beyond it, so they
jump by about 0.05 V if it moves past that step: with about 85 ohm at the drain and Rbot at 38 um the input P1dB
moved to -3.99 dBm and vds_peak read 3.306 V.

Quiescent power after the mirror fix
------------------------------------

With the PTAT replica and the mirror fix the quiescent power reached 8.17 mW at tt (idle bench, schematic). We cut
the bias currents instead of Q1's: Ia from 250 to 150 uA (Pa six units), the stack feed from 150 to 100 uA (Pz four
units), the bleed under Q4 from 100 to 50 uA (Mb two units) and the divider from 50 to 25 uA (Rtop and Rbot doubled,
Mrep 15u in three fingers, 1/100 of M1). The idle loop gain stayed at 0.17. The idle bench then gave 6.99 mW at tt,
7.70 mW for the highest of 8 mismatch samples and 3.8 % of supply spread. The bias now draws 0.36 mA at idle
against the architecture's first budget of 0.55 mA.

The extracted core is less stable than the schematic (open)
-----------------------------------------------------------

With pa_rf and pa_bias extracted (capacitance only) and the input match retuned to 10 nH for the drawn core, the
gain held (S21 16.4 dB at tt and 14.3 dB at ss_hot), but K with lossless networks fell to -0.44 near 6 GHz at tt,
-0.35 at ss_hot and -0.46 at ff_cold, where the schematic gives 1.5 to 1.9. With wire resistance extracted as well,
K was 0.48 near 3 GHz at tt. These figures come from the sparam bench on the first drawn pa_rf, and from copies of
those runs in which we edited the extracted netlist:

- No single group of extracted capacitors restores K above 0. The largest were the Q1 bases to vss (126 fF, the
  coupling caps' bottom plates on the bases) and rfout to x (112 fF across M1).
- Both of those removed, with M1 written as the schematic's ten ng=5 devices, gave K 1.17. The extracted M1 fingers
  carry pre_layout=0, which in the kit's model drops each finger's built-in gate overlap and fringe capacitance
  (Cgd 11.3 to 6.5 fF and Cgs 12.3 to 7.3 fF for a 30 um finger at its operating point), about 490 fF over 50
  fingers, of which the capacitance extraction adds back 76 fF. Fifty fingers with no wiring capacitance gave K 1.68
  with pre_layout=1 and 0.45 with pre_layout=0. The drawn core with pre_layout=1 gave K 0.82.
- The ground bond wire takes part: with it at 1 pH instead of 0.15 nH, K rose to 0.58.
- Damping in the circuit costs gain that ss_hot does not have: a 200 ohm, 0.5 pF stabiliser with 3 ohm in M1's gate
  gave K 1.08 and cost 1.45 dB at tt; 5 ohm in M1's gate with half of Rst gave K 0.68 for 0.5 dB; a 2 to 30 ohm gate
  resistance or Ccg damping resistor, or Ccg returned to vss or split, opened a new dip at 1.2 to 3.6 GHz.
- The layout was reworked: the coupling caps now have their top plate on the base, M1 is five ng=10 units whose
  drain strips are each shared by two fingers, and the rfout bus is 3 um high instead of 8. Base-to-vss capacitance
  fell to 34 fF, rfout-to-x only to 106 fF (about 90 fF of it is M1's own contact strips side by side), and K rose
  to -0.34 at tt, -0.25 at ss_hot and -0.36 at ff_cold.

The stability rows stay on the pending list. The next step is a circuit change that adds loss near 3 to 8 GHz at
the drain or at M1's gate without costing the 0.3 dB of gain that ss_hot has left.

Damping at x, at the bases and at the drain (open)
--------------------------------------------------

A fourth attempt looked for the loop and for damping at nodes not tried before. The figures come from our own
sparam runs on copies of the extracted netlist of commit a2674d9 (``signoff extract``), with the bench's corner
decks and networks and the small-signal point from .op, as in the bench. The unchanged copy gave the bench's
figures (S21 16.39 dB and K -0.34 near 6.2 GHz at tt, 14.38 dB and -0.25 at ss_hot, -0.36 at ff_cold).

The deficit is broad. With lossless networks K is below 1 from 1.7 to 11.4 GHz at tt and from 1.8 to 12.3 GHz at
ff_cold, and at the carrier itself it is 0.70 at tt, 0.72 at ss_hot and 0.78 at ff_cold, where the schematic gives
2.08 at tt (sparam bench). From the Y-parameters of the bare core (networks removed, tt) at 6 GHz, the output
conductance is 0.95 mS on the extracted core against 4.4 mS on the schematic, and K above 1 there needs the
product of the input and output conductances to grow about fourfold. The rfout-to-x capacitance is the largest
single cause. It makes M1's source follow its drain, and M1's transconductance turns that into a negative
conductance at the drain once x is capacitive rather than 1/gm. Removing its 106 fF raised the output conductance
from 0.95 to 2.66 mS at 6 GHz and K near 2.44 GHz from 0.70 to 3.1, but K still fell to 0.32 at 6 GHz and 0.02
near 9.2 GHz. The ground bond wire still takes part, as in the entry above.

Each line below is one change to the extracted core at tt, with K and mu over 50 MHz to 20 GHz:

.. list-table::
   :header-rows: 1

   * - Change
     - S21 at tt
     - K, worst
     - mu, worst
   * - None
     - 16.39 dB
     - -0.34 at 6.2 GHz
     - 0.896 at 6.8 GHz
   * - RC snubber from x to vss, 200 ohm and 0.3 pF
     - 15.80 dB
     - -0.25 at 6.4 GHz
     - 0.901
   * - The same, 100 ohm and 0.5 pF
     - 15.37 dB
     - -0.18 at 6.5 GHz
     - 0.906
   * - The same, 30 ohm and 2 pF
     - 13.08 dB
     - 0.09 at 6.7 GHz
     - 0.925
   * - 1 pF from x to vss
     - 14.54 dB
     - 0.06 at 6.4 GHz
     - 0.909
   * - 25 ohm in series with each Q1 base
     - 16.26 dB
     - -0.30 at 6.2 GHz
     - 0.905
   * - 300 ohm and 0.1 pF from each Q1 base to vss
     - 6.50 dB
     - 0.18 at 4.8 GHz
     - 0.963
   * - Rst and Cst replaced by 150 ohm and 0.25 pF
     - 15.91 dB
     - 0.79 at 3.9 GHz
     - 0.974 at 2.1 GHz
   * - Rst and Cst kept, 150 ohm and 0.25 pF added at rfout
     - 15.35 dB
     - 1.07 at 8.6 GHz
     - 1.000
   * - M1 as 40 fingers instead of 50
     - 16.60 dB
     - -0.33 at 7.1 GHz
     - 0.879
   * - Half of the rfout-to-x capacitance
     - 16.27 dB
     - -0.10 at 7.8 GHz
     - 0.892
   * - 10 ohm and 5 pF from cg to vss
     - 16.69 dB
     - -0.62 at 6.7 GHz
     - 0.808

Only damping at the drain reached K above 1, and not at every corner. Rst and Cst kept with 150 ohm and 0.25 pF
added left ff_cold at K 0.73 near 9.6 GHz and cost 1.10 dB of S21 at ss_hot. With 100 ohm and 0.35 pF added, ff_cold
reached K 1.06 (mu at its floor of 1.000 at 50 MHz, as on the schematic), and S21 at ss_hot fell from 14.38 to
12.84 dB. Snubbers at x cost more gain than drain damping for the same K, because x is the node that carries Q1's
collector current into M1, and shunts at the bases load an input whose conductance is only 1.6 mS at 2.44 GHz.
Halving or doubling Ccg, or the decoupling resistors cut to a quarter, left K between -0.61 and -0.27, and with the
decoupling resistors opened mu fell to -0.71 near 12 GHz.

Because K is below 1 at 2.44 GHz itself, no frequency-selective network can restore it without loss in the band,
and what the drain needs over 2 to 10 GHz costs about 1.5 dB at ss_hot against a margin of 0.03 dB in the tone
gain. We made no change to the cells. Even with the rfout-to-x capacitance removed K stayed at 0.02, so a layout
change to M1 alone will not close the rows, and any damping on top of it needs gain that ss_hot does not have.

Time step too small under deep drive at the hot corners
-------------------------------------------------------

On the design of commit ad90f15 the p1db transient stopped with 'timestep too small' at +4 dBm at ss_hot, +5 dBm
at tt and +3 dBm at ff_hot, naming Q1a, Qd, Q4a or Qd2a from one run to the next. We ran the failing case again
with self-heating off in every npn13G2, with either or both bond wires at 1 fH, with itl4 at 100 and with the sparse
solver instead of KLU, and it stopped at the same point each time. The time step held at 9 to 10 ps until the last
few points, vss bounced by a steady 0.18 V and the waveform had no content at other frequencies, so this is neither
an oscillation nor ground bounce. The stop always comes on Q1's turn-on edge after its base has swung 1.9 to 2.5 V
below its emitter, which the input match's voltage gain produces at these drive levels. The model card has no
base-emitter breakdown terms for that region, and Newton fails there.

On the schematic of commit 4b917a1 every corner reached +5 dBm in p1db (``make deepdrive``). The settle bench, whose
burst is the top drive step of p1db, still failed in the same way at ss_hot and ff_hot with a +3 dBm burst, so the
top step is now 0 dBm, which is 3.5 dB or more above compression at every corner. Drive beyond that is recorded
by ``make deepdrive`` only. On the extracted core (commit e5ff5e7) the stop came back in Q1 after 0 dBm at tt,
+1 dBm at ff_hot and +3 to +4 dBm at ss_hot, while ss_cold and ff_cold reached +5 dBm. Every locked p1db run reaches its
0 dBm top step, so the stop beyond it is open and recorded in the deep-drive table.

The behavioural model stalled in its first time steps
-----------------------------------------------------

The first build of model/pa_driver.va took its quadrature as ddt(vin)/omega inside the envelope and wrote the
input capacitance, which follows the envelope, as c11 times ddt(vin). ngspice stopped both the model bench and a
plain sine test at under 1 ps with 'timestep too small' on the source node, because on the first tiny steps the
derivative inside the nonlinear terms is huge. The quadrature now comes from a leaky integrator (5 ns) on an internal
node, whose lead and lag at f0 are removed exactly, and the input charge is written as ddt(c11 * vin). Both decks
then ran at once, and tests/test_model.py holds the compiled model to its equations at two drive levels.

The model's small-signal gain came out 0.4 dB high
--------------------------------------------------

The first fit was a two-port between rfin and rfout, and in the model bench at tt its output ran 0.41 dB above the
transistors at -20 dBm and within 0.08 dB near compression. The input envelope at rfin came out 5 % high although
the fitted input admittance matched the transistors within 0.4 %. The transistors return 2.9 mA of RF current
through the vdd pin at -20 dBm and 12 mA at P1dB drive, because the cascode gate bypass and the decoupling sit on
vdd, and the model returned all of it through vss, so the 0.15 nH ground return carried a different current and
moved the input. The supply pin is now a third port: the model bench measures the 3 by 3 admittance matrix at the
operating point, the pin takes a share of the forward current that moves from 0.55 at small drive to 0.25 at
large drive, and the pin's own admittance is a decoupling capacitance with its series resistance (7.9 pF and
19 ohm at tt). Along the whole staircase the model then stayed within 0.08 dB of the transistors at tt, and at P1dB
drive within 0.014 dB.

The AM-AM fit found a false minimum
-----------------------------------

From a single start the least-squares fit of the compression curve settled at a knee order of 0.7 with 15 % of
residual. The fit now starts from knee orders 1, 2 and 4 and keeps the best, which gave 0.55 % at tt.

Planted faults and what they move
---------------------------------

Q2 drawn at a Q1 unit's size (Nx=5, ballast unchanged) raised Q1's idle current from 2.35 to 2.76 mA and the
quiescent power at tt from 6.98 to 8.02 mW (idle bench, extracted core, patched copy). That is 0.3 % above the
limit, too thin a margin to aim the fault at row pq, so it is aimed at pq_mismatch, where 5 of the 8 samples rose
above 8 mW (highest 8.66 mW). Q2's idle current only doubled and the loop gain peak went from 0.169 to 0.233,
because Q2's five ballast units hold it back. The model bench on the patched copy stopped at the 0 dBm step with
'timestep too small' in Qd2a, the deep-drive failure of the design notes, so the faulted core has no fit.

Q2's ballast drawn in parallel (five units side by side instead of in series) moved the sense ratio of rf_idle from
about 40 to 21 to 28 at every corner, but at tt it left the quiescent power at 7.96 mW, inside the limit, so that
fault is aimed at sense_ratio in the pa_rf configuration.

The model reads IM3 too good at the slow corners (open)
-------------------------------------------------------

With two tones at 2 dBm each, the fitted model gives -25.2 dBc at tt, -26.9 at ss_cold and -27.2 at ss_hot, and the
transistors -23.6, -23.4 and -22.5 dBc (model bench of ``make datasheet-model`` against ``make twotone``, both on
the extracted core). At the fast corners the two agree within 0.9 dB. The model's AM-AM and AM-PM are static and
are fitted to the settled drive steps, while the 20 MHz beat of the tones is faster than the bias loop settles, so
the transistors expand differently along the beat. In the staircase the load power overshoots after each 1 dB step
by 0.16 dB at -7 dBm and 0.30 dB at -3 dBm (tt) and settles with the loop. We tried a gain term that the loop takes
back as it settles, in proportion to the change of rectified current: its fit came to 0.15 with 1.1 % rms residual,
because the overshoot grows with compression while the rectified current grows most at low drive, so we dropped it.
The model still meets its agreement row at P1dB drive (0.023 dB or less), and the IM3 stretch row is reported
from the model as the specification asks, beside the transistor figures.

Stabilising the drawn cascode
-----------------------------

The review of the drawn core traced the negative K to M1's cascode term: M1's source follows its drain through
the drain-source capacitance while x is capacitive, which gives the drain a negative conductance of
-w^2 Cds Cx gm / (gm^2 + w^2 Ct^2). Three things changed together, and no one of them was enough alone.

- vss leaves on three pads with coupled bond wires (0.15 nH and 0.05 ohm each, k = 0.4 between neighbours). With
  nothing else changed, K at tt went from -0.34 to 0.21 near 5.7 GHz and S21 from 16.39 to 16.89 dB (sparam,
  extracted core of commit 5bc4817 with the new bench).
- M1 is eight units, one over each Q1 unit, each with its own rppd gate resistor (25 ohm a unit, 3.1 ohm in all)
  fed from a cg bus on Metal3 to Metal5 that is driven from its middle. The gate resistors put a real part on x
  through M1's Cgs.
- A drain damping network (Rd about 98 ohm with Cd 0.2 pF) beside the stabiliser Rst and Cst takes what is left.

The runs below are sparam on copies of the extracted netlist with ideal trial elements, or on the drawn core where
a commit is named, K taken from 50 MHz to 20 GHz with lossless networks.

- A gate resistor alone (3 to 5 ohm, old layout) raised K to 0.5 to 0.56, but S12 rose about 2.5 dB in band and
  opened a mu dip near 2.2 GHz.
- A narrower M1 alone (0.9 mm) left K near 0.2 and only moved the dip up in frequency, because Cds and the
  capacitance at x shrink together.
- Redrawn strips: one 16-finger unit drawn in Magic gave 11 to 14.5 fF of drain-source coupling for 187.5 um of
  gate. The kit cell's own 0.16 um Metal1 strips set a floor near 0.06 fF/um, so the layout alone cannot halve
  Cds. The redrawn core extracts 77.7 fF from rfout to x at 1.02 mm, against 106 fF at 1.5 mm before.
- With Rd and Cd removed K fell to 0.02 at tt; with Rst raised to 1.33 kohm ff_cold fell to K 0.91; 4.2 to 5 ohm of
  gate resistance with a smaller Cd left ff_cold at 0.79 to 0.82; one RC in place of Rst and Rd detuned the match
  and cost about 3 dB of S21.
- Commit fec2f26 (M1 at 1.02 mm, 2 ohm of gate resistance, Rd and Cd) reached K 1.053 with S21 14.20 dB at
  ss_hot. Commit d56637f (25 ohm a gate) reached K 1.088, but the tone gain at ss_hot fell to 13.85 dB and P1dB
  at ss_hot to 7.09 dBm.
- Commit 1cbdb0c narrowed M1 to 0.77 mm (96 um units of 6 um fingers), lifted Q1's idle Vce through a larger Rbot
  and set the series cap for about 93 ohm at the drain. K is 1.11 at ff_cold (6.8 GHz) and 1.41 to 1.58 at the
  other corners, mu 1.0006 in band, and S21 14.67 dB at ss_hot. With pre_layout=1 on every extracted MOS, K is
  1.44 (ss_hot) and 1.38 (ff_cold), and S21 moves 0.54 and 0.41 dB between the two netlists, where it moved 1.4 to
  1.6 dB before. Its P1dB at ss_hot fell to 7.58 dBm, because the narrower M1's Vgs swing on the current peaks
  (0.44 to 0.52 V) brings Q1 to its knee earlier (least Vce 0.13 to 0.14 V), and a higher cg is bounded by the
  peak Vce at ff_cold and 2.75 V (1.389 V).

Q4 conducted above 1.5 V at the enable
--------------------------------------

With pd high, z and vb sit at vss and Q4's collector floated up through the diode Pc4 to 2.40 to 2.60 V at
2.75 V. At the enable, z rose before anything pulled the collector down, so Q4 conducted at 2.46 V for about
0.3 ns (ff_cold, extracted core, our own copy of the deck with pd high for 600 ns). Q4's collector is now fed
through Pe4, whose gates are on pg, so the feed starts only with the mirror and at most at a few hundred
microamperes. Mc4 holds c4 at vss while pd is high, and Cc4 (1 pF) slows c4's rise at the enable until Q4 has
lifted vb. The figures below come from the same copies of the deck on the extracted core:

- Pe4 as four units with Mc4 and no Cc4: c4 still rose ahead of z and Q4 conducted at 2.13 V for 0.4 ns (ff_cold).
- Pe4 as four units on pd instead of pg, with 2 pF at c4: 1.65 V for 0.29 ns (ff_cold), because the switch on pd
  gives c4 milliamperes before z rises.
- Pe4 as four units on pg with 1 pF: met, but the drop across Pe4 cost Q4 0.09 V of headroom at the P1dB step
  at ss_hot (0.37 against 0.45 V) and 0.19 V at 0 dBm.
- Pe4 as eight units: met, but the operating point of the p1db bench failed to converge at ss_hot.

Six units with 1 pF keep every npn13G2 below 1.5 V while it conducts at every corner and at tt at 2.75 V (highest
1.23 V, Q4 at its steady point at ff_hot), and Q4 near 0 V with pd high. With Cc4 returned to vss, the p1db run at
tt and 2.75 V stopped with 'timestep too small' in Q1 at the 0 dBm step, the deep-drive failure below. Returned to
vdd or to vb it ran through, and Cc4 now sits across Q4 (collector to vb), which also holds Q4's collector near vb
at the enable. The settle bench gives 121 to 254 ns over the corners, and Q4 keeps 0.40 V at the P1dB step at
ss_hot (0.45 V before).

P1dB at ss_hot rests on the drawn core's gain expansion (open)
---------------------------------------------------------------

On the extracted core the gain at ss_hot rises by about 0.3 dB from -25 to -10 dBm available as the adaptive bias
lifts Q1, and then falls, so the 1 dB point lies at 8.16 dBm, 0.6 dB under the output at 0 dBm available (p1db bench,
extracted core, whole sign-off run of commit c810587). Two other netlists of the same circuit compress differently
at ss_hot:

- The schematics (``make datasheet-schematic``, commit 1ce5617) lose gain from the first drive step on, 0.44 dB by
  -20 dBm and 1 dB by -11.4 dBm, although the supply current rises as on the extracted core and the saturated
  output is higher (8.85 against 8.75 dBm at 0 dBm available). op1db reads 2.07 dBm there, and the other corners
  read 1.2 to 2.4 dB under the extracted core (ss_cold 7.44 dBm).
- The extracted core with pre_layout=1 on every MOS (the netlist of ``make prelayout``, p1db at ss_hot in a scratch
  copy of sweeps/pa_prelayout.toml, commit 9cc0115) expands by 0.5 dB and gives 7.90 dBm, 0.10 dB under the row.

So the row at ss_hot is met on the sign-off's netlist but depends on capacitance that neither the schematic's wire
estimates nor the kit's pre_layout switch settle. We have not yet found which node makes the schematic compress
early. The candidates are Q2's sense feed, whose extracted wiring adds RF drive to Q2 and with it the expansion,
and the input match, which moves with Q1's input capacitance as the bias rises.

Mismatch samples stopped at the enable at the hot corners (open)
----------------------------------------------------------------

In the datasheet runs, idle stopped with 'timestep too small' about 5 ns after pd fell in 3 of 8 mismatch samples
at ss_hot and 1 at ff_hot on the schematics (commit 1ce5617), and in 2 of 8 at ff_hot on the extracted core
(commit f7558b5), on a Q1 unit or on Q3d's current observer. The 8 samples at tt, which the sign-off runs, and every
corner's own run converge. The two extracted samples converged when pd fell over 10 ns instead of 1 ns, and gave
9.20 and 8.51 mW of quiescent power at ff_hot and 2.75 V, with Q4's idle Vce (1.23 V) as the highest conducting Vce
through the enable. With the 1 ns edge and the maximum step back at 1 ns the first sample still stopped, so the
shorter runs did not cause it. The bench keeps the 1 ns edge, because it is the harsher case for the enable row,
and the sweeps list those samples as failures.

The bias loop saturates below P1dB (open)
-----------------------------------------

Q2 carries its share of Q1's rectified current, so at P1dB drive it runs at four to six times its idle current,
while Ia is fixed at 150 uA. With Q2 at 1/40 of Q1 (the sense_ratio row), Ia must exceed 1.25 times Q2's current
at the P1dB step for Q2 to stay at 0.8 of Ia. The figures come from copies of the p1db deck on the extracted core
(commit 175bff4), with Q2's collector current read from the device:

- Cs cut from 11.2 um to 7.9, 5.6, 4.0 and 2.6 um a side: at ss_hot Q2 still reached Ia at -10, -10, -9 and
  -7 dBm. Q2's input capacitance is about 4 fF with its ballast, so Cs must come down to a few fF to matter, where
  the wiring sets it. P1dB moved by less than 0.03 dB.
- Cs at 4.0 um with Ia at 200 uA (eight Pa units) and R5 = 7 R4: Q2 reached Ia at -6 dBm at ss_hot, two steps
  below the P1dB step, for 0.125 mW more quiescent power.
- Ia at 600 uA (a scratch copy, to read Q2's unclamped current): at ff_cold Q2 carried 86 uA at idle and 543 uA
  at the P1dB step with Cs at 11.2 um, 315 uA with Cs at 2.6 um. Ia would have to be 680 or 395 uA, while the
  mismatch samples of the quiescent power leave room for about 80 uA.

P1dB moved by less than 0.05 dB in every one of these runs, so the loop's state at P1dB matters little to it,
and the supply current returns within 2 % in about 165 ns after the drive stops. Q2's collector current over Ia
stays at 1.0 from -10 dBm up at ss_hot, and the row stays open. Meeting it within the power budget needs Q2 to
sense much less of the rectified current than Q1 carries, for example through a capacitive divider at Q2's base,
which is a change to pa_rf's sense site.

We then tried that divider, Cs cut to 5.6 um with a cmim from Q2's base to vss (copies of the p1db deck and the
drawn divider, extracted core of commit 1e781ff, where P1dB at ss_hot was 7.56 dBm). With a 16.8 um shunt, Q2
stayed at 0.35 to 0.44 of Ia at every corner with a least Vce of 0.78 V or more, and sense_ratio stayed at 39.98
to 40.60. P1dB at ss_hot fell to 7.36 dBm, and each halving of the divider ratio cost about 0.07 dB there (8 um:
-0.08 dB, 11.2 um: -0.15 dB), while ff_cold moved by 0.03 to 0.04 dB. The earlier finding that P1dB does not follow
the loop held only because every earlier variant still sat on the rail at ss_hot. On the design of commit 4d08370
(8.16 dBm at ss_hot) an 8 um shunt gave 8.08 dBm at ss_hot, but Q2 still reached 0.92, 1.00 and 0.94 of Ia at tt,
ff_cold and ff_hot, and the tone gain at ss_hot fell from 14.56 to 14.19 dB because the divider loads rfin. The
shunt that the row needs would take op1db at ss_hot under the locked 8 dBm, so the sense site stays as it was and
both rows stay open. The fall of the tone gain may also come from the loop rather than from the load on rfin,
because at -20 dBm the loop has already raised the supply current at ss_hot from 2.61 to 3.45 mA and the divider
weakens that rise. We have not separated the two. The Q2 figures of this paragraph were read from the p1db bench's
iq2 column, which later proved to hold one value (see below), so they read Q2 low.

A divider alone cannot hold op1db, because Q3 only turns off once Q2 takes all of Ia. We then gave the loop a
threshold. A pmos offset from pg into Q3's emitter lifts e3, so that Q3 diverts about g (Ia - I2) less the offset
and turns off while Q2 still takes part of Ia. R5 was cut to raise the slope g, Ia was raised so that Q2 stays
under 0.8 of Ia at ff_cold's P1dB step, and the offset was trimmed so that Q3 idles at its former 19 uA. The figures
come from full p1db runs on copies of the extracted core of commit 0a6129d, with Q2's collector current read
through a probe, and from the idle and loopgain benches on the drawn variants:

- Cs 5.6 um over a 7 um shunt, Ia 275 uA, R5 = 2 R4 and four 5.7u/1u offset units (95 uA). Q2 took 0.43 to 0.70
  of Ia at the P1dB step with a least Vce of 0.71 V, and op1db was 8.18, 9.82, 11.22, 13.57 and 12.40 dBm at
  ss_hot, ss_cold, tt, ff_cold and ff_hot. vds_peak at ff_cold fell to 3.285 V, and the loop gain peaked at 0.34 to
  0.39 at tt, ss_hot and ff_cold. pq at tt rose to 7.77 mW, and the eight mismatch samples gave 7.28 to 8.96 mW,
  three of them above 8 mW.
- The same divider with Ia 250 uA, R5 = 3 R4 and two 5.8u/1u offset units (48 uA), drawn with DRC and LVS clean.
  op1db was 8.15 dBm at ss_hot and 13.59 dBm at ff_cold, with Q2 at 0.47 and 0.77 of Ia. pq was 7.55 mW and the
  samples gave 7.20 to 8.54 mW, two of them above 8 mW.

Both variants meet the sense rows and hold op1db, but fail pq_mismatch. Ia and the offset add 0.4 to 0.6 mW to pq
at tt, and the spread of the samples comes mostly from the npn13G2 area mismatch. With only the HBT mismatch drawn,
the same eight seeds gave 6.70 to 7.88 mW on the present design and 7.08 to 8.36 mW on the second variant. The
offset also makes Q3's idle current a small difference of two larger currents, so the resistor mismatch alone moved
pq by up to 0.21 mW, against 0.06 mW on the present design, while the MOS mismatch alone moved it by about as much
as before. A threshold needs its added current saved elsewhere in the quiescent power, which we have not tried.
The design stays as it was.

Note that the p1db bench's iq2 column holds one value at every time point, Q2's current of the final no-RF step.
q2_ia_ratio is then Q2's idle current over itself plus Q3d's, which is 1 only when Q3d carries nothing and reads
low otherwise (0.40 for the first variant at ff_cold, where the probe gave 0.70). ngspice returned the saved device
current as its last value in most corners' runs and as the whole vector in others, with the same deck. p1db now
reads Q2's emitter current from an observer of its five ballast units, as the other observers do. On the present
design at ff_cold (extracted core, commit 68be7c7 with that change) the column follows Q2 (56.9 uA at idle against
158 uA of Ia), P1dB and every other figure stayed the same, and Q2 still takes all of Ia at the P1dB step.

The model's supply-pin share ran away at ff_cold
------------------------------------------------

On the redrawn core the model bench stopped at ff_cold (whole sign-off run of commit c810587): the fitted model drew
-4.5 mA from vdd with no RF. The fit of the vdd pin's share of the forward current had moved its knee to 1 mV, far
below the staircase's second step, where nothing constrains the small-drive share, and put a share of about 1000
there, which the model applied to the residual input of the no-RF step. The knee is now held between half the
second step's envelope and the largest envelope. The model bench then gave 0.010 dB of error and -25.4 dBc of IM3
at ff_cold and the same figures as before at tt (``signoff sim signoff/pa.toml model``, commit e22fb15).

p1db's running sums failed now and then
---------------------------------------

In several p1db runs of the redrawn core ngspice reported ``RHS "ch... + mean(...)" invalid`` with a garbled vector
name on the line that adds a window to the running charge, so the step checks read nothing and signoff dropped the
run. The same deck ran clean on other tries. The running sums are now kept in scalars and only copied into the
indexed vectors, and the eight p1db runs of the whole sign-off run of commit c810587 gave no such error. We did not
find the cause inside ngspice.

Block benches with their neighbours
-----------------------------------

rf_idle and bias_idle place the drawn cell among the schematics of the other two cells, inside the bench's network,
so the only sources are the supply, the 50 uA reference, the idle 50 ohm source and pd. The drawn cell runs from its
extraction and the neighbours from build/cells, as each run's cells.spice and run.sp show. Both benches power up in
power-down and enable at 500 ns, and average from 1.5 to 1.7 us. Q1's current is read in the choke's feed and
pa_bias's supply current in a 0 V source in the feed of its vdd pin alone.

Q2's current is read from a copy of Q2 whose base and emitter are driven from bs and es against vss, with a 0 V
source in its collector at q's voltage. A copy of Q2's emitter ballast, as in p1db, reads 56.58 uA at tt against
56.51 uA of collector current, but it assumes five units in series. Under the parallel-ballast fault it would read a
twenty-fifth of Q2's current and push the ratio far above its limit, the wrong way.

============  ==========  ==========  ============  ===============
Corner        Q1 (mA)     Q2 (uA)     sense_ratio   pa_bias (uA)
============  ==========  ==========  ============  ===============
tt            2.426       56.51       42.93         363.4
ss_cold       2.085       48.73       42.79         356.9
ss_hot        2.232       53.02       42.09         361.2
ff_cold       2.483       56.86       43.68         367.3
ff_hot        2.866       66.30       43.23         368.3
============  ==========  ==========  ============  ===============

The figures are from ``signoff sim`` with the new benches on the cells of commit 7ab6fcd, which they leave as they
were. The stand-in benches gave 42.81 and 360.3 uA at tt on the same extraction (copies of their decks, run once at
tt alone). The neighbours therefore move sense_ratio by 0.1 and add about 3 uA to pa_bias, Q1's base current
through Q4, so the centre of bias_current stays. sense_ratio sits 0.32 below its upper limit at ff_cold.

With Q2's ballast drawn in parallel the real loop answers too. Q2 rose to 81 to 153 uA and Q1 to 2.36 to 3.41 mA,
and sense_ratio fell to 20.3 to 29.5 at every corner (``signoff run signoff/pa_rf.toml``).

The model's IM3 on the redrawn core, and a lagged gain (open)
-------------------------------------------------------------

``make twotone`` on commit 7ab6fcd (extracted core, every corner at its own supply) gives the transistors' IM3 at
2 dBm a tone in the table below. The model column is the model bench on the same commit (``signoff sim
signoff/pa.toml model``) at tt, ss_cold and ss_hot, and ``make datasheet-model`` of commit 3f267d4 at the fast
corners, where the core and the model are the same. The model reads IM3 2.9 to 5.6 dB too good at tt and the slow
corners.

The transistors' two products are not equal. In the runs around 2 dBm a tone the upper one (2 f2 - f1) is 0.7 dB
(ff_cold) to 2.7 dB (ss_hot) stronger, while the model as landed gives both within 0.5 dB of each other, because its
AM-AM and AM-PM have no memory. Along the 50 ns beat at ss_hot (a copy of the two-tone bench at -13 dBm a tone with
Q1's base saved) the gain at the envelope's trough is 4 to 5 dB below the settled small-signal gain, and up to 1.3
dB lower on the falling half of the beat than on the rising half. The main cause is Q1's base self-bias. Each unit
takes its bias through about 20 kohm of Rb and its drive through about 0.94 pF, so the rectified base current pulls
the base about 90 mV below vb at the peak, and the base recovers with Rb times that capacitance, about 20 ns. At the
trough it still sits at 0.702 V against 0.740 V at idle, and the supply current falls to 1.4 to 1.8 mA against 2.6
mA at idle. With the tones 2 MHz apart (600 ns runs at the same levels) the trough gain at ss_hot comes back to
within 0.5 dB of the settled gain. The gain is still 0.8 dB lower on the falling half at mid envelope, and the upper
product at tt, ss_cold and ss_hot is still 2.3 to 7.1 dB above the lower one, so a slower memory remains. Q2
saturates near the peaks there (q at 0.27 V), which is the likely seat, but we have not traced it.

We tried three changes on scratch copies of the model and its fit, each refitted on the stored transistor runs
named above.

1. The forward gain is multiplied by exp(gslow (h(a) - h(b))), where b is the envelope through a first-order lag
   taug and h(a) = sqrt(a^2 + aslow^2) - aslow. The three parameters are fitted to the load voltage after each
   staircase step, which overshoots and settles (residual 0.4 % rms, 1.1 % at ss_hot). The fit gives taug of 6.7
   to 11 ns and gslow of 0.32 to 0.50 per volt. The products come out unequal in the right sense. The steps are
   mostly taken well above the envelopes of the two tones, where a change of bias moves the gain less, so the
   trough is still too shallow at the slow corners.
2. The forward gain follows the model's own collector current against its settled value, to the power kgain
   (0.10 to 0.67, fitted to the same step transients with 0.7 to 1.8 % rms). The model's current already dips at
   the trough as the transistors' does, but its gain recovers too soon on the rising half, and IM3 moved less than
   with the first change.
3. The first change with its three parameters fitted to the transistors' two-tone envelope at one level (-16,
   -14.5 and -13 dBm a tone). This gives taug of 10.7 to 18 ns and gslow up to 1.44 per volt at ss_hot, where the
   lag form fits the trough poorly (13 % rms in log gain). tt and ss_cold then come within 0.8 dB, but ss_hot
   overshoots by 3.1 dB, and its P1dB check step has not settled, so error_db rises to 0.77 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, dBc
     - Model, dBc
     - Change 1
     - Change 2
     - Change 3
   * - tt
     - -23.73
     - -26.58
     - -24.62 (0.016 dB)
     - -24.83 (0.007 dB)
     - -24.44 (0.022 dB)
   * - ss_cold
     - -23.93
     - -28.77
     - -25.50 (0.035 dB)
     - -26.26 (0.008 dB)
     - -24.17 (0.119 dB)
   * - ss_hot
     - -22.25
     - -27.82
     - -25.44 (0.013 dB)
     - -26.61 (0.027 dB)
     - -19.33 (0.771 dB)
   * - ff_cold
     - -25.06
     - -25.43
     - -25.02 (0.024 dB)
     - not run
     - not run
   * - ff_hot
     - -24.44
     - -25.97
     - -24.75 (0.000 dB)
     - not run
     - not run

The figure in parentheses is error_db of the refitted model. The first change brings tt and both fast corners
within 1 dB of the transistors and keeps error_db below 0.04 dB, but leaves ss_cold 1.6 dB and ss_hot 3.2 dB too
good. A lag of Q1's base voltage whose effect on the gain falls with compression, fitted on the steps at low drive
as well, would follow the cause more closely. We have not tried it, and the memory of Q2's saturation would still
be missing.

The model's agreement was a fit residual
----------------------------------------

The model bench took the transistors' P1dB from the staircase that the fit used, so error_db measured interpolation,
and the model ignored the supply. The fit now reads settled staircases that end at -7 dBm, below every corner's
input P1dB, and the bench compares the model with a p1db run at the corner. Four attempts on the way, at tt on the
extracted core (commit 7ab6fcd with the new staircase, copies in a scratch folder):

- The old AM-AM, gm (1 + e x^2) / (1 + x^(2s))^(1/2s) with x = A / asat and all four fitted, ran away on the short
  staircase (asat 3.7 V, s 0.6), because the transadmittance falls 4 % between -25 and -15 dBm and only 3 % more up
  to -7 dBm. The model then showed no 1 dB compression up to -1 dBm. A polynomial below the knee and a stated knee
  order (2.5) fixed it.
- A knee set by the output swing against the supply less a fitted vknee (1.04 V) followed the staircases at 2.5 and
  2.75 V within 1 %, but beyond -7 dBm the transistors' swing stops near 1.7 V and the knee read 9 % too much
  transadmittance at P1dB drive.
- The rectified current as a function of the input envelope rose on past compression: 17.0 mA at P1dB against
  15.7 mA in the transistors, and PAE 29.0 % against 33.0 %. It now follows the compressed envelope, which gave
  15.2 mA and 32.7 %.
- Supply terms linear in the supply, fitted at 2.5 and 2.75 V, put P1dB at 2.25 V 0.54 dB above the transistors'
  (10.69 against 10.15 dBm). Square laws through staircases at 2.25, 2.5 and 2.75 V gave 10.34 dBm there.

The square laws failed at ss_hot moved to 2.75 V (model bench, extracted core, commit 0cc2f0e): the model's P1dB
was 8.61 dBm against the transistors' 10.30 dBm, and error_db 1.51 dB. The drive at compression fitted from the
staircase at 2.75 V was only about 5 % above that at 2.25 V, while the transistors' input P1dB moved 1.8 dB, so a
staircase that stops at -7 dBm does not show how compression follows the supply. With the drive at compression in
proportion to the supply the model's input P1dB came within 0.06 dB of the transistors', but its small-signal gain
fell with the supply while theirs rose 0.3 dB, because gm's terms came from the staircases, which the output match
also moves. With gm's terms from the admittance matrix at the three supplies P1dB came within 0.28 dB. Scaling the
input and output admittances with the supply as well made the model's transient crawl (440 thousand time points in
the first 50 ns), and the measurement lost its no-RF step, so they stay at their values at the fit's supply. These
three were refits in a scratch folder of the bench's transistor runs.

At ff_cold the bias loop's time constant came out at 0.03 ns, because the supply current rose with a lag after the
low steps and with an overshoot after the high ones. The loop is now fitted from -10 dBm up (13.3 ns at ff_cold).
