Design review
=============

The plan of the driver was reviewed before any circuit existed, by reviewers who saw only the specification and
the plan and worked concrete cases through it by hand. The table keeps each finding with the fix that the
architecture took and the test or run that now covers it. A second review of the plan added the cases listed
under R4. "Not run yet" means exactly that: the run is planned and its result is not in the project.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The inverting stage was referred to vdd, so Q1's idle current fell to about 0.5 mA at ff_hot, locked at
       its maximum at the ss corners and moved 14 % or more with supply.
     - blocker
     - Every bias current is a ratio of iref. A pmos mirror turned from iref feeds z and q, and Q3d and Q3 form a
       degenerated 5:1 mirror that diverts (Ia - I2)/5 from z.
     - The idle bench runs at 2.25, 2.5 and 2.75 V at every corner, prints Q1's idle current at each supply
       (iq1_spread_pct, held to 10 % by the own row idle_supply) and every npn13G2's Vce (vce_max_idle_v).
       Gain at ff_hot and icc_ratio at ss_cold and ss_hot come from the sign-off rows gain and icc_ratio.
   * - DR2
     - Bias transistors with collectors on vdd or y sat at 1.9 to 2.5 V, above the 1.5 V row and the card's
       1.6 V, and Q2's avalanche current made the sense mirror run high.
     - blocker
     - Q2's collector is q, Q3 has an sg13_hv_nmos cascode with its gate on cg, and Q4's collector reaches vdd
       through a diode-connected pmos.
     - p1db at 2.75 V at every corner prints the peak Vce of every npn13G2 and the peak Vds of every sg13_hv
       device, naming the device. The idle bench prints every npn13G2's Vce. At ss_hot and ff_hot the p1db run
       stops before it prints (see the design notes), so those corners are open.
   * - DR3
     - With single-instance stack and follower devices, the 10 % area sigma of each npn13G2 instance gave Q1's
       idle current a sigma near 18 %, so one of 8 mismatch samples could exceed 8 mW.
     - major
     - Ratioed devices are repeated instances (Q1 as eight Nx=5, the stack, Q4, Q3d and Q3, the mirrors), and
       the idle loop gain is about 0.16.
     - The sign-off row pq_mismatch runs 8 fixed-seed samples. The 300-sample idle run is not run yet and stays
       on the pending list.
   * - DR4
     - The loop gain peaked above 1 between idle and P1dB drive, so the bias snapped with hysteresis and could
       latch with Q3 off.
     - major
     - The diversion ratio R4/R5 is 1/5, which holds the loop gain near 0.16 at idle. p1db ends with a no-RF step that
       must return within 2 %, and sparam compares its .op with an enable transient.
     - The loopgain bench (loop broken at q, Q2's current swept from zero past Ia) runs in CI at every corner
       under the own row loop_gain (at most 0.8). The up and down drive sweep is not run yet.
   * - DR5
     - Power-down drove the loop into its upper state, and the settle bench measured the time to the wrong
       final value.
     - major
     - pd opens the pmos mirror, pulls z, vb and cg to vss, and opens Q3's path through its cascode.
     - The settle bench enables twice, the second time after a P1dB burst, fails if the settled currents differ
       by more than 2 %, and prints the current while pd is high.
   * - DR6
     - At 500 um, M1's Vgs swing and body effect left Q1 at its knee at ss_hot and 2.25 V.
     - major
     - M1 is 1.5 mm wide. The divider's lower leg is a replica of M1 on Rbot and a diode-connected npn13G2, so
       Q1's idle Vce is one Vbe plus the drop on Rbot.
     - p1db prints Q1's least Vce (q1_vce_min_v) and M1's Vgs excursion (m1_vgs_swing_v) at every corner,
       the ss corners included. In the signoff run of commit 6438fdc Q1's least Vce at P1dB drive was 0.18 V at ss_cold
       against the 0.45 V aim, so Q1 saturates on its current peaks. This stays open with the p1db rows.
   * - DR7
     - Inductor loss as a parallel resistance holds Q 15 only at 2.44 GHz, so K above 4 GHz leaned on loss, and
       Ccg with the 0.15 nH ground return is series-resonant at 4 to 6 GHz.
     - major
     - K and mu are taken with lossless networks and gain with the stated Q. Ccg bypasses cg to vdd, not to
       vss, through about 2 ohm, so its current does not return through the ground inductance.
     - sparam prints k_min and mu_min with their frequencies at every corner. tests/test_network.py holds the
       bench's inductor to Q 15 within 0.5 at 2.44 GHz.
   * - R4.1
     - Gain, P1dB, PAE and both peak voltages are required on the extracted layout, and the limits table holds
       them in a configuration of kind models, which runs only schematics.
     - major
     - An analog configuration that runs sparam and p1db with extracted pa_rf and pa_bias at every corner, held
       to the same limits, comes with the layout.
     - Not built yet. The layout and that configuration are on the pending list.
   * - R4.2
     - With Q3 off at P1dB, nothing loads the source of Q3's cascode, so Q3's collector creeps above 1.5 V
       over a few hundred ns and a 200 ns step can miss it.
     - major
     - A permanent bleed of a few microamps from Q3's collector to vss, mirrored from iref, keeps the cascode
       on. It is part of the stack budget.
     - p1db prints Q3's Vce among every npn13G2 at 2.75 V at every corner.
