Layout notes
============

pa_rf and pa_bias are drawn by layout/pa_rf.tcl and layout/pa_bias.tcl over the kit's device cells. pa_rf is a row
of eight Q1 units with Q2 at their centroid between the replica Qd2a and a dummy npn13G2 with dummy ballast. One M1
unit (96 um, sixteen 6 um fingers) sits over each Q1 unit, so the x plate carries no current sideways, and each M1
unit has its own rppd gate resistor fed from a cg bus on Metal3 to Metal5 driven from its middle. A contacted p-tap
ring surrounds M1, with one side between M1 and the npn row, and every npn13G2 ring is contacted to vss with
Metal1. rfout leaves on TopMetal1 with its pin across the bus end. In pa_bias, dummies close the ends of the npn
rows, Q3 sits at the centroid of the six Q3d units and every ring is contacted.

The extraction is capacitance only, so neither the current density of a wire nor its resistance is seen by the
sign-off. The two tables below are estimates from the drawn geometry and stand in for that check. The limits are
those of the SG13G2 Process Specification, section 2.15 (Maximum Current Densities, 11 years at 105 C), and
section 2.8 for rppd.

Current paths
-------------

pa_rf currents come from the p1db run at ff_cold (2.75 V, extracted core) of commit 1cbdb0c at its -4 dBm step
(P1dB at -4.08 dBm), where the supply averages 23.2 mA against 4.47 mA at idle, so Q1 carries about 21 mA or
2.6 mA a unit. The paths are checked at 25 mA, 3.1 mA a unit. The Q1 ballast lines are those of commit 4d08370
(about 22 mA at the same step). The Rst and Rd currents are estimates from the drain swing, not from a run.
pa_bias currents are the worst of the p1db runs of commit fe45850 (Q4 carries up to 0.23 mA at 0 dBm at ss_hot).

.. list-table::
   :header-rows: 1

   * - Cell
     - Path
     - Layer and width
     - Current
     - Limit
   * - pa_rf
     - Q1 collector to the x plate
     - Metal1 bar 9.25 by 1.58 um, about 60 Via1 cuts
     - 3.1 mA a unit
     - 24 mA
   * - pa_rf
     - x plate
     - Metal2, 13.6 um a unit
     - 3.1 mA
     - 27 mA
   * - pa_rf
     - M1 source bar
     - Metal1 0.6 um, about 32 Via1 cuts
     - 3.1 mA
     - 12.8 mA
   * - pa_rf
     - M1 inner source strips
     - Metal1 0.4 um
     - 0.39 mA
     - 0.40 mA
   * - pa_rf
     - M1 drain strips
     - Metal2 0.3 um, four Via1 islands, about 17 contacts
     - 0.39 mA
     - 0.6 mA, 1.6 mA, 5 mA
   * - pa_rf
     - Drain landing
     - Via2 to Via4 about 160 cuts each, about 30 TopVia1 cuts
     - 3.1 mA
     - 42 mA or more
   * - pa_rf
     - rfout bus and pin
     - TopMetal1, 5 um
     - 21 to 25 mA
     - 75 mA
   * - pa_rf
     - Q1 emitter in the kit cell
     - 40 Via1 cuts
     - 3.1 mA
     - 16 mA
   * - pa_rf
     - Q1 Re units (two in series, two side by side)
     - rppd 3.25 um
     - 1.4 mA each
     - 3.9 mA
   * - pa_rf
     - Re heads
     - Metal1 3.21 um, about 14 Via1 cuts
     - 1.4 mA
     - 3.2 mA, 5.6 mA
   * - pa_rf
     - Tie straps
     - Metal1 to Metal3, 2 um
     - 3.1 mA
     - 10 mA
   * - pa_rf
     - vss band and pin
     - Metal2 and Metal3, about 18 um
     - 25 mA
     - 72 mA
   * - pa_rf
     - Rst
     - rppd 2 um, four cuts a level, two TopVia1 cuts
     - about 1.5 mA rms (estimate)
     - 2.4 mA, 1.6 mA, 2.8 mA
   * - pa_rf
     - Rd
     - rppd 6 um, about 14 cuts a level
     - about 4 mA rms (estimate)
     - 7.2 mA, 5.6 mA
   * - pa_rf
     - Rg units
     - rppd 8 um
     - RF gate current only
     - 9.6 mA
   * - pa_bias
     - vdd and vss rails
     - Metal1 2.0 um (vss with a Metal3 bar and a Metal5 strip joined every 6 um)
     - 0.6 mA or less
     - 2.0 mA
   * - pa_bias
     - Pc4 drain strip and tap
     - Metal1 0.16 um, one Via1 cut
     - 0.23 mA or less
     - 0.36 mA, 0.4 mA
   * - pa_bias
     - n4 and c4 tracks
     - Metal2 and Metal3 0.3 um
     - 0.23 mA or less
     - 0.6 mA
   * - pa_bias
     - Q4 collector taps and emitter drops
     - Metal1 and Metal3 0.3 um, one cut each
     - 0.12 mA each
     - 0.36 mA or 0.6 mA, 0.4 mA
   * - pa_bias
     - vb and m tracks
     - Metal2 1.5 um
     - 0.23 mA and 0.1 mA
     - 3.0 mA
   * - pa_bias
     - q, z and e3d tracks, R4
     - Metal2 0.3 um, rppd 0.5 um
     - 0.15 mA or less
     - 0.6 mA
   * - pa_bias
     - Mirror and Pe4 strips
     - Metal1 0.16 um
     - 0.04 mA or less
     - 0.36 mA

The inner source strips of M1 (0.39 against 0.40 mA) and Rst's via rows (an estimated 1.5 mA rms against 1.6 mA)
have the least margin.

Wiring resistance
-----------------

Estimated from squares with 0.11 ohm a square on Metal1, 0.088 on Metal2 to Metal5 and 0.018 on TopMetal1.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - Against
   * - x, per M1 unit
     - plate about 0.03 ohm, source strips about 0.06 ohm effective
     - M1's 1/gm, about 30 ohm
   * - rfout
     - drain strips about 0.07 ohm for the whole core, TopMetal1 bus about 0.3 ohm effective
     - the 93 ohm load
   * - cg
     - bus about 0.17 ohm effective (1.0 ohm end to end, fed from its middle)
     - the 3.1 ohm of gate resistors in parallel (5 %)
   * - gate bar, per unit
     - about 0.3 ohm effective
     - its 25 ohm gate resistor
   * - vss band (pa_rf)
     - about 0.73 ohm end to end, up to about 0.5 ohm at the far Q1 units
     - the ballast, 58 ohm a unit, 7.3 ohm in parallel (up to about 3 %, the largest error here)
   * - vb, m (pa_bias)
     - 2.6 ohm and 2.1 ohm
     - 0.15 and 0.17 mV at idle, which cancel to 0.02 mV in Q1's bias
   * - e3d, e3 (pa_bias)
     - up to 12 ohm and 7 ohm
     - 0.3 % and 0.06 % of Q3's share
   * - vdd, vss rails (pa_bias)
     - 3.3 ohm and about 2 ohm
     - 2 mV at Pc4, under 1 mV elsewhere
   * - c4, n4 (pa_bias)
     - 25 ohm and 4.4 ohm
     - 7 mV of Q4's headroom
   * - q, z, c3, iref, nt, pg (pa_bias)
     - up to 29 ohm
     - current-fed or base-current paths
