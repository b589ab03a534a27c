Design review
=============

The plan of the driver was reviewed before any circuit existed, by reviewers who saw only the specification and
the plan and worked concrete cases through it by hand. The table keeps each finding with the fix that the
architecture took and the test or run that now covers it. A second review of the plan added the cases listed
under R4, a review of the first landing added DR8 to DR18, and a review of the drawn core added DR19 to DR28. "Not run yet" means exactly that: the run is planned
and its result is not in the project. Figures marked "extracted" in the rows up to R5.1 come from the whole signoff run of
commit e5ff5e7 with pa_rf and pa_bias extracted (capacitance only) and pa_gate as schematic; the sweeps name their
own runs in doc/sweeps.rst.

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
     - The sign-off row pq_mismatch runs 8 fixed-seed samples (highest 7.78 mW, extracted). ``make mismatch``
       runs 300 samples and records mean, sigma and the highest value in doc/sweeps.rst. The sigma is above the
       0.35 mW that the plan budgets, so the tail crosses 8 mW. Commit e5ff5e7, extracted: mean 6.97 mW, sigma
       0.45 mW, highest 8.15 mW, 5 of 300 samples above 8 mW. The limit holds at the typical corner without
       mismatch (6.98 mW).
   * - DR4
     - The loop gain peaked above 1 between idle and P1dB drive, so the bias snapped with hysteresis and could
       latch with Q3 off.
     - major
     - The diversion ratio R4/R5 is 1/5, which holds the loop gain near 0.16 at idle. p1db ends with a no-RF step that
       must return within 2 %, and sparam compares its .op with an enable transient.
     - The loopgain bench (loop broken at q, Q2's current swept from zero past Ia) runs in CI at every corner
       under the own row loop_gain (at most 0.8; 0.20 worst, extracted). ``make updown`` sweeps the drive up and
       down at tt, ss_cold and ff_hot and records each step's current both ways in doc/sweeps.rst.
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
       the ss corners included. Q1's least Vce at P1dB drive is 0.12 to 0.15 V at every corner (extracted), so Q1
       still reaches its knee on its current peaks; see DR10.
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
     - Built. signoff/pa.toml simulates pa_rf and pa_bias from their extraction (capacitance only), so every locked
       row runs on the drawn core; signoff/pa_rf.toml and signoff/pa_bias.toml hold DRC, LVS and one row each.
   * - R4.2
     - With Q3 off at P1dB, nothing loads the source of Q3's cascode, so Q3's collector creeps above 1.5 V
       over a few hundred ns and a 200 ns step can miss it.
     - major
     - A permanent bleed of a few microamps from Q3's collector to vss, mirrored from iref, keeps the cascode
       on. It is part of the stack budget.
     - p1db prints Q3's Vce among every npn13G2 at 2.75 V at every corner.
   * - DR8
     - S21 missed 14 dB at ss_hot (11.9 dB) and no corner had room for extraction; the drain saw a bare 50 ohm
       and S22 was -2.2 dB.
     - blocker
     - An 85 ohm load line (choke 3.54 nH, 1.56 pF series), a partly PTAT idle current from a Qd2 replica at twice
       Q1's density, DR11's fix, and the input match retuned for the drawn core (9.2 nH). The gain budget at ss_hot
       is in the design notes.
     - sparam and tone at every corner: S21 14.38 dB and tone 14.03 dB at ss_hot, 17.60 dB at ff_cold (extracted).
       The aim of 15 dB on the schematic at every corner was not reached and is open in the design notes.
   * - DR9
     - Vce(Q1) and Vds(M1) share one budget of 4.8 V above Q1's emitter, and ff_cold at 2.75 V used 4.82 V.
     - blocker
     - 70 ohm of emitter ballast a unit and the 85 ohm load line make ff_cold compress at 13.1 dBm, and the divider
       is referred to an nmos diode so Q1's Vce no longer rises in the cold. A current clamp was tried and dropped
       (design notes).
     - p1db prints drain_peak_v. Extracted: peak Vce 1.25 V and peak Vds 3.25 V at ff_cold, 1.22 V and 3.02 V at tt
       with 2.75 V, so both rows keep 50 mV.
   * - DR10
     - Q1 saturated well below P1dB (least Vce 0.16 to 0.18 V) as M1's Vgs rose on the current peaks.
     - major
     - The load line, the nmos-referred divider and the emitter ballast reduced the peaks, but Q1 still reaches its
       knee before 1 dB of compression.
     - p1db prints q1_vce_min_v: 0.12 to 0.15 V at every corner (extracted), against the aim of 0.3 V. Open, with the
       three attempts in the design notes.
   * - DR11
     - The enable switch Mten in the source of Mt degenerated the reference mirror by 7 to 14 %.
     - major
     - Mten now sits in Mt's drain.
     - idle bench: Q1's idle spread over supply 3.5 to 4.2 % at every corner (idle_supply, extracted).
   * - DR12
     - A p1db run took 13 to 14 minutes and ten of them filled CI.
     - major
     - The locked rows run the fast corners once, p1db runs at reltol 1e-3 (0.04 dB from 1e-4), holds each step
       only until its own settling check passes, and takes 1 dB steps only from -10 to 0 dBm.
     - The whole signoff run of commit e5ff5e7 took 9.3 minutes on 8 cores; the README records the CI time. The
       model bench drives the transistors for 515 ns with fixed holds and takes about 2.3 minutes a corner.
   * - DR13
     - p1db stopped at +4 dBm at ss_hot and ff_hot with 'timestep too small' in Q1.
     - major
     - Diagnosed as a Newton failure on Q1's turn-on edge after its base swings 1.9 to 2.5 V below its emitter, not
       ground bounce or an oscillation (design notes). The load line and ballast change of commit 4b917a1 let p1db
       reach +5 dBm at every corner on the schematic; settle's burst failed the same way at +3 dBm, so the top step
       is 0 dBm. On the extracted core the deep drive stops again after 0 dBm at tt, +1 dBm at ff_hot and +3 to +4 dBm at
       ss_hot, so it is open beyond the top step.
     - p1db at every corner in CI reaches its 0 dBm top step. ``make deepdrive`` drives to +5 dBm at every corner
       and records the result in doc/sweeps.rst (commit e5ff5e7, extracted: ss_cold and ff_cold reach +5 dBm,
       the other three stop in Q1).
   * - DR14
     - rfmeas printed figures from a cut S-parameter sweep, a cut tone, a flipped iref, a negated icc and a missing
       supply file, and refused a unilateral two-port.
     - major
     - Each case now fails with a message naming the file and the check, and S12 = 0 gives K as 1e6 with a note.
     - A pytest case for each in tests/test_rfmeas_cli.py and tests/test_rfmeas_stability.py.
   * - DR15
     - The probe list was kept by hand, so a device could escape the peak-voltage rows.
     - major
     - One probe for each pair of nets, named after every device on it; Q1's emitters are labelled in the layout
       so that the extracted netlist keeps their names.
     - tests/test_probes.py compares the probes with every npn13G2 and sg13_hv instance of the built and extracted
       netlists, and fails when a netlist is missing.
   * - DR16
     - Stability was not known below 0.5 GHz.
     - minor
     - sparam also sweeps 50 MHz to 20 GHz with lossless networks.
     - Own rows k_min_wide and mu_min_wide at every corner. With the extracted core they fail with the locked K and
       mu rows (pending); at 50 MHz mu is 1.000005 because the output port reflects almost fully there.
   * - DR17
     - M1's gate bypass returned to an ideal vdd.
     - major
     - Every bench feeds the vdd pin through 0.15 nH from the board supply, and the choke from the board side.
     - Every bench. With it the schematic keeps K 1.46 or more; the extracted core does not (next row).
   * - DR18
     - settle's second enable followed a burst below P1dB drive.
     - minor
     - The burst is the top drive step of p1db (0 dBm, 3.5 dB or more above compression at every corner).
     - settle at every corner: 256 ns worst (ss_cold, extracted).
   * - R5.1
     - The extracted core is potentially unstable: K -0.36 and mu 0.88 at ff_cold near 7 GHz, where the schematic
       gives 1.46 or more. Found when the layout keys were added.
     - blocker
     - Fixed under DR19. Before that, the layout rework (caps flipped, M1 regrouped, narrow rfout bus) moved K from -0.44 to -0.34 at tt;
       damping that reaches K above 1 costs 1.45 to 1.54 dB (four attempts, with damping at x, at the bases and at
       the drain in the fourth). Causes and attempts are in the design notes.
     - sparam at every corner on the extracted core (DR19).
   * - DR19
     - The drawn cascode was potentially unstable (K -0.36 to -0.25, mu 0.88 to 0.92 at every corner), because M1's
       source followed its drain through about 200 fF of drain-source coupling while x was capacitive.
     - blocker
     - vss on three pads with coupled bond wires in every bench, M1 narrowed to eight 96 um units (0.77 mm), one
       over each Q1 unit, each with its own rppd gate resistor, and drain damping (Rd and Cd) beside Rst and Cst.
       The attempts are in the design notes.
     - sparam at every corner in CI, rows k_min, mu_min, k_min_wide and mu_min_wide (figures in the README).
   * - DR20
     - The extraction drops most of M1's gate fringe (pre_layout=0), and with pre_layout=1 S21 fell 1.4 to 1.6 dB.
     - major
     - None in the tool. The design must be stable on both netlists, and the narrower M1 moves S21 less.
     - ``make prelayout`` reruns sparam at every corner with pre_layout=1 on every extracted MOS and records K, mu
       and S21 in doc/sweeps.rst. On the redrawn core K is 1.34 (ff_cold) to 1.58 over 50 MHz to 20 GHz and S21
       moves 0.43 to 0.55 dB between the two netlists, against the 0.5 dB aimed at (run of commit 839c35e).
   * - DR21
     - Wiring resistance that no run contains: the cg bar was 18.6 ohm end to end and moved the tone gain and K.
     - major
     - The gate resistance is now drawn as eight rppd units, fed from a cg bus driven from its middle, and every
       current-carrying net is wide or fed from the middle.
     - The wiring-resistance table of doc/layout.rst, and the gate resistors in the schematic and the extraction
       (LVS).
   * - DR22
     - Metal and vias above the kit's current limits (x bus carrying 9.4 mA sideways, narrow source and drain
       strips, small rfout and vss pins, six cuts on each ballast head).
     - major
     - One M1 unit over each Q1 unit, rfout on TopMetal1 with its pin across the bus end, the vss pin across the
       band end, more cuts on every ballast head.
     - The current-path table of doc/layout.rst, from the p1db run at ff_cold. Two paths keep little margin (M1's
       inner source strips and Rst's via rows).
   * - DR23
     - No npn13G2 ring was contacted, and M1's drain sat 2.9 um from the npn row with no guard.
     - major
     - Every npn13G2 ring in pa_rf and pa_bias is contacted to vss with Metal1, and a contacted p-tap ring
       surrounds M1 with a side between M1 and the npn row.
     - DRC and LVS in signoff/pa_rf.toml and signoff/pa_bias.toml; the layout PNGs show the rings.
   * - DR24
     - Q2 and Qd2 sat off Q1's centroid, pa_bias's npn rows had no dummies, and Q3 was 4.0 um off Q3d's centroid.
     - major
     - Q2 sits at Q1's centroid between Qd2a and a dummy npn with dummy ballast; dummies close pa_bias's rows and
       Q3 sits at the centroid of six Q3d units.
     - sense_ratio in signoff/pa_rf.toml and pq_mismatch in signoff/pa.toml at every corner.
   * - DR25
     - The adaptive bias hits its rail 5 dB below P1dB: Q2 takes all of Ia and saturates.
     - major
     - Not fixed. Six attempts (Cs, Ia, a capacitive divider at Q2's base, and the divider with a threshold in
       Q3's emitter and a larger Ia) are in the design notes. The divider alone costs up to 0.2 dB of P1dB at
       ss_hot, which the locked row does not have to spare. The threshold variants met both rows and held P1dB but
       put two or three of the eight pq_mismatch samples above 8 mW.
     - p1db prints q2_ia_ratio (Q2's current read at its emitter ballast by an observer), q2_vce_min_v and
       recover_ns, held by the own rows sense_headroom, sense_vce and recover at every corner. The first two are on
       the pending list.
   * - DR26
     - Q4 stood at 2.4 to 2.6 V in power-down and conducted above 1.5 V at the enable edge.
     - major
     - Q4's collector is fed through Pe4, gated by pg, held at vss by Mc4 while pd is high, and Cc4 holds it near vb
       at the enable.
     - The idle bench holds pd high 700 ns, prints every npn13G2's Vce in power-down (vce_pd_max_v) and the highest
       Vce of a conducting npn13G2 through the enable, held by the own row vce_enable at every corner.
   * - DR27
     - The model's agreement was a fit residual: the check drive lay between two steps of the fit's own staircase,
       whose low steps were not settled, the model ignored vdd (0.62 dB off at 2.75 V and tt), its IM3 read up to
       4.7 dB better than the transistors', and no fitted card was delivered.
     - major
     - The fit runs on staircases held until settled, below compression (top step -7 dBm), at the corner's supply
       and the two others, and the model checks itself against the transistors' own p1db run at the corner, whose
       P1dB drive lies above every fit step. asat scales with vdd, and gm and the supply currents take linear and
       square terms in vdd. make model-cards delivers the cards of the five corners in model/cards. IM3 is open: a
       lagged gain (design notes) brings tt and the fast corners within 1 dB of the transistors but leaves ss_cold
       and ss_hot 1.6 and 3.2 dB too good.
     - model_error in CI at every corner (0.07 to 0.17 dB at tt, ss_hot and ff_cold in the model bench runs of
       commit 2bc4328), make model-supply recorded in doc/sweeps.rst (P1dB within -0.28 to +0.16 dB at 2.25 and 2.75
       V at tt, ss_hot and ff_cold, commit 4d7cee9), make twotone recorded there too.
   * - DR28
     - The block benches fed and loaded each drawn cell with ideal stand-ins for the other blocks.
     - major
     - rf_idle and bias_idle place the drawn cell among the schematics of the other two cells, with the supply, the
       reference current, an idle 50 ohm source and pd as the only sources. Q2's current is read from a copy of Q2
       driven from its own nets.
     - Rows sense_ratio and bias_current at every corner in signoff/pa_rf.toml and signoff/pa_bias.toml, and the
       fault pa_rf_q2_ballast_parallel, still caught (20.3 to 29.5 against 36 to 44).
