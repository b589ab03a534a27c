Sweeps outside CI
=================

These runs are too long for CI and are started by hand with ``make TARGET``. Each section below is written by
sweeps/sweep.py from the run it names, failures included, and is replaced when the target runs again. Every figure
comes from ngspice, and each section names the netlists that its runs simulated: a schematic is an xschem cell (pa_gate's
with estimated wire loads), an extraction is the cell's layout extracted by Magic with capacitance only. A run time is the
wall time of one ngspice run and its measurement, from the files of its run folder, with up to the target's number
of runs in parallel.

P1dB bench at the typical corner
--------------------------------

The CI plan of the p1db bench at tt alone, for its figures and its run time.

``make p1db-tt`` ran ``signoff sim sweeps/pa_sweeps.toml p1db --corner tt -j 2 --out build/sweeps/p1db-tt`` on commit 7ac8e89 with uncommitted changes, starting 2026-12-22 17:14 UTC, with pa_rf extracted, pa_bias extracted, pa_gate schematic. It took 4.5 minutes and signoff exited with 0.

.. list-table::
   :header-rows: 1

   * - Corner
     - Minutes
     - op1db_dbm
     - ip1db_dbm
     - pae_pct
     - icc_ratio
     - vce_peak_v
     - vds_peak_v
     - drain_peak_v
     - q1_vce_min_v
     - m1_vgs_swing_v
     - Result
   * - tt
     - 4.3
     - 10.94
     - -4.198
     - 33.42
     - 5.245
     - 1.143 (q1d)
     - 2.703 (m1)
     - 3.842
     - 0.1293
     - 0.3364
     - ran
   * - tt_vdd_2.75
     - 4.5
     - 11.7
     - -3.556
     - 33.56
     - 5.565
     - 1.223 (q1d)
     - 3.017 (m1)
     - 4.238
     - 0.1352
     - 0.3556
     - ran

Rows as signoff judged them:

- op1db, met on the schematic: 10.9358 dBm (at least 8) at tt
- pae, met on the schematic: 33.419 % (at least 15) at tt
- icc_ratio, met on the schematic: 5.2448 (at least 3) at tt
- vce_peak, met on the schematic: 1.22348 V (at most 1.5) at tt vdd=2.75
- vce_peak_fast, met on the schematic: 1.14288 V (at most 1.5) at tt
- vds_peak, met on the schematic: 3.01682 V (at most 3.3) at tt vdd=2.75
- vds_peak_fast, met on the schematic: 2.70325 V (at most 3.3) at tt

Deep drive to +5 dBm
--------------------

The p1db bench with its top step raised to +5 dBm available, at every corner.

``make deepdrive`` ran ``signoff sim sweeps/pa_sweeps.toml p1db --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at ptop=5 -j 4 --out build/sweeps/deepdrive`` on commit e5ff5e7, starting 2026-12-22 07:28 UTC, with pa_rf extracted, pa_bias extracted, pa_gate schematic. It took 10.7 minutes and signoff exited with 1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Minutes
     - op1db_dbm
     - ip1db_dbm
     - pae_pct
     - icc_ratio
     - vce_peak_v
     - vds_peak_v
     - drain_peak_v
     - q1_vce_min_v
     - m1_vgs_swing_v
     - Result
   * - ff_cold_ptop_5.0
     - 5.0
     - 13.08
     - -3.268
     - 37.47
     - 6.887
     - 1.252 (q1d)
     - 3.249 (m1)
     - 4.499
     - 0.1228
     - 0.34
     - ran
   * - ff_cold_ptop_5.0_vdd_2.75
     - 4.8
     - 13.08
     - -3.268
     - 37.47
     - 6.887
     - 1.252 (q1d)
     - 3.249 (m1)
     - 4.499
     - 0.1228
     - 0.34
     - ran
   * - ff_hot_ptop_5.0
     - 3.2
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - failed (below)
   * - ff_hot_ptop_5.0_vdd_2.75
     - 2.8
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - failed (below)
   * - ss_cold_ptop_5.0
     - 5.7
     - 9.822
     - -4.842
     - 32.81
     - 5.216
     - 1.055 (q1d)
     - 2.392 (m1)
     - 3.446
     - 0.1275
     - 0.3098
     - ran
   * - ss_cold_ptop_5.0_vdd_2.75
     - 5.0
     - 11.41
     - -3.548
     - 33.07
     - 5.859
     - 1.217 (q1d)
     - 2.967 (m1)
     - 4.182
     - 0.1479
     - 0.3451
     - ran
   * - ss_hot_ptop_5.0
     - 3.8
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - failed (below)
   * - ss_hot_ptop_5.0_vdd_2.75
     - 3.4
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - failed (below)
   * - tt_ptop_5.0
     - 2.7
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - failed (below)
   * - tt_ptop_5.0_vdd_2.75
     - 2.9
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - failed (below)

Failures:

- ff_hot_ptop_5.0: doAnalyses: TRAN:  Timestep too small; time = 8.06673e-07, timestep = 1.25e-23: trouble with xdut.xrf.x130:npn13g2_nx_vbic-instance q.xdut.xrf.x130.qnpn13g2; simulation aborted; p1db stopped: the transient made no progress after 806.673 ns (last step completed: step 15 at 1 dBm held 49.181 ns)
- ff_hot_ptop_5.0_vdd_2.75: doAnalyses: TRAN:  Timestep too small; time = 8.06673e-07, timestep = 1.25e-23: trouble with xdut.xrf.x130:npn13g2_nx_vbic-instance q.xdut.xrf.x130.qnpn13g2; simulation aborted; p1db stopped: the transient made no progress after 806.673 ns (last step completed: step 15 at 1 dBm held 49.181 ns)
- ss_hot_ptop_5.0: doAnalyses: TRAN:  Timestep too small; time = 1.04398e-06, timestep = 1.25e-23: trouble with xdut.xrf.x130:npn13g2_nx_vbic-instance q.xdut.xrf.x130.qnpn13g2; simulation aborted; p1db stopped: the transient made no progress after 1043.98 ns (last step completed: step 18 at 4 dBm held 54.104 ns)
- ss_hot_ptop_5.0_vdd_2.75: doAnalyses: TRAN:  Timestep too small; time = 9.99312e-07, timestep = 1.25e-23: trouble with xdut.xrf.x130:npn13g2_nx_vbic-instance q.xdut.xrf.x130.qnpn13g2; simulation aborted; p1db stopped: the transient made no progress after 999.312 ns (last step completed: step 17 at 3 dBm held 54.0991 ns)
- tt_ptop_5.0: doAnalyses: TRAN:  Timestep too small; time = 7.485e-07, timestep = 1.25e-23: trouble with xdut.xrf.x130:npn13g2_nx_vbic-instance q.xdut.xrf.x130.qnpn13g2; simulation aborted; p1db stopped: the transient made no progress after 748.5 ns (last step completed: step 14 at 0 dBm held 54.099 ns)
- tt_ptop_5.0_vdd_2.75: doAnalyses: TRAN:  Timestep too small; time = 7.51778e-07, timestep = 1.25e-23: trouble with xdut.xrf.x130:npn13g2_nx_vbic-instance q.xdut.xrf.x130.qnpn13g2; simulation aborted; p1db stopped: the transient made no progress after 751.778 ns (last step completed: step 14 at 0 dBm held 54.099 ns)

Rows as signoff judged them:

- op1db, not measured: 3 of 5 runs gave no value: at tt ptop=5.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.485e-07, timestep = 1.25e-23: trouble with xdut.xrf.x130:npn13g2_nx_vbic-instance q.xdut.xrf.x130.qnpn13g2; see build/sweeps/deepdrive/spec/p1db/tt_ptop_5.0/run.log
- pae, not measured: 3 of 5 runs gave no value: at tt ptop=5.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.485e-07, timestep = 1.25e-23: trouble with xdut.xrf.x130:npn13g2_nx_vbic-instance q.xdut.xrf.x130.qnpn13g2; see build/sweeps/deepdrive/spec/p1db/tt_ptop_5.0/run.log
- icc_ratio, not measured: 3 of 5 runs gave no value: at tt ptop=5.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.485e-07, timestep = 1.25e-23: trouble with xdut.xrf.x130:npn13g2_nx_vbic-instance q.xdut.xrf.x130.qnpn13g2; see build/sweeps/deepdrive/spec/p1db/tt_ptop_5.0/run.log
- vce_peak, not measured: 3 of 5 runs gave no value: at tt ptop=5.0 vdd=2.75, ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.51778e-07, timestep = 1.25e-23: trouble with xdut.xrf.x130:npn13g2_nx_vbic-instance q.xdut.xrf.x130.qnpn13g2; see build/sweeps/deepdrive/spec/p1db/tt_ptop_5.0_vdd_2.75/run.log
- vce_peak_fast, not measured: 3 of 5 runs gave no value: at tt ptop=5.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.485e-07, timestep = 1.25e-23: trouble with xdut.xrf.x130:npn13g2_nx_vbic-instance q.xdut.xrf.x130.qnpn13g2; see build/sweeps/deepdrive/spec/p1db/tt_ptop_5.0/run.log
- vds_peak, not measured: 3 of 5 runs gave no value: at tt ptop=5.0 vdd=2.75, ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.51778e-07, timestep = 1.25e-23: trouble with xdut.xrf.x130:npn13g2_nx_vbic-instance q.xdut.xrf.x130.qnpn13g2; see build/sweeps/deepdrive/spec/p1db/tt_ptop_5.0_vdd_2.75/run.log
- vds_peak_fast, not measured: 3 of 5 runs gave no value: at tt ptop=5.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.485e-07, timestep = 1.25e-23: trouble with xdut.xrf.x130:npn13g2_nx_vbic-instance q.xdut.xrf.x130.qnpn13g2; see build/sweeps/deepdrive/spec/p1db/tt_ptop_5.0/run.log

Drive up and down
-----------------

The p1db bench driven up to its top step and back down, each step held until it settles. The settled supply current of each step on the way down must lie within 2 % of the way up.

``make updown`` ran ``signoff sim sweeps/pa_sweeps.toml updown --corner tt,ss_cold,ff_hot --at sweepdown=1 -j 4 --out build/sweeps/updown`` on commit e5ff5e7 with uncommitted changes, starting 2026-12-22 07:38 UTC, with pa_rf extracted, pa_bias extracted, pa_gate schematic. It took 6.6 minutes and signoff exited with 0.

.. list-table::
   :header-rows: 1

   * - Corner
     - Minutes
     - updown_max_pct
     - Result
   * - ff_hot_sweepdown_1.0
     - 5.6
     - 1.23
     - ran
   * - ss_cold_sweepdown_1.0
     - 6.6
     - 1.205
     - ran
   * - tt_sweepdown_1.0
     - 5.9
     - 0.9268
     - ran

Steps at ff_hot_sweepdown_1.0:

.. list-table::
   :header-rows: 1

   * - Drive
     - Up
     - Down
     - Moved
   * - -1.00 dBm
     - 17.3657 mA
     - 17.3414 mA
     - 0.140 %
   * - -2.00 dBm
     - 17.0261 mA
     - 17.0027 mA
     - 0.138 %
   * - -3.00 dBm
     - 16.6240 mA
     - 16.5947 mA
     - 0.176 %
   * - -4.00 dBm
     - 16.1237 mA
     - 16.0832 mA
     - 0.251 %
   * - -5.00 dBm
     - 15.4777 mA
     - 15.4378 mA
     - 0.258 %
   * - -6.00 dBm
     - 14.6405 mA
     - 14.5814 mA
     - 0.404 %
   * - -7.00 dBm
     - 13.5480 mA
     - 13.4736 mA
     - 0.549 %
   * - -8.00 dBm
     - 12.2715 mA
     - 12.1976 mA
     - 0.603 %
   * - -9.00 dBm
     - 11.0479 mA
     - 10.9898 mA
     - 0.525 %
   * - -10.00 dBm
     - 9.9771 mA
     - 9.9101 mA
     - 0.672 %
   * - -15.00 dBm
     - 6.1404 mA
     - 6.1069 mA
     - 0.545 %
   * - -20.00 dBm
     - 4.2196 mA
     - 4.2716 mA
     - 1.230 %
   * - -25.00 dBm
     - 3.5019 mA
     - 3.5404 mA
     - 1.099 %
   * - no RF
     - 3.1605 mA
     - 3.1605 mA
     - 0.000 %

Steps at ss_cold_sweepdown_1.0:

.. list-table::
   :header-rows: 1

   * - Drive
     - Up
     - Down
     - Moved
   * - -1.00 dBm
     - 13.5711 mA
     - 13.5337 mA
     - 0.276 %
   * - -2.00 dBm
     - 13.3451 mA
     - 13.3078 mA
     - 0.280 %
   * - -3.00 dBm
     - 13.1031 mA
     - 13.0607 mA
     - 0.323 %
   * - -4.00 dBm
     - 12.8196 mA
     - 12.7660 mA
     - 0.418 %
   * - -5.00 dBm
     - 12.4817 mA
     - 12.4277 mA
     - 0.433 %
   * - -6.00 dBm
     - 12.0456 mA
     - 11.9803 mA
     - 0.542 %
   * - -7.00 dBm
     - 11.4641 mA
     - 11.3801 mA
     - 0.732 %
   * - -8.00 dBm
     - 10.6629 mA
     - 10.5552 mA
     - 1.011 %
   * - -9.00 dBm
     - 9.6627 mA
     - 9.5612 mA
     - 1.050 %
   * - -10.00 dBm
     - 8.7246 mA
     - 8.6195 mA
     - 1.205 %
   * - -15.00 dBm
     - 5.2538 mA
     - 5.1947 mA
     - 1.125 %
   * - -20.00 dBm
     - 3.4556 mA
     - 3.4395 mA
     - 0.467 %
   * - -25.00 dBm
     - 2.7418 mA
     - 2.7428 mA
     - 0.038 %
   * - no RF
     - 2.4032 mA
     - 2.4032 mA
     - 0.000 %

Steps at tt_sweepdown_1.0:

.. list-table::
   :header-rows: 1

   * - Drive
     - Up
     - Down
     - Moved
   * - -1.00 dBm
     - 15.4546 mA
     - 15.4229 mA
     - 0.205 %
   * - -2.00 dBm
     - 15.1745 mA
     - 15.1344 mA
     - 0.264 %
   * - -3.00 dBm
     - 14.8560 mA
     - 14.8168 mA
     - 0.264 %
   * - -4.00 dBm
     - 14.4715 mA
     - 14.4237 mA
     - 0.331 %
   * - -5.00 dBm
     - 13.9889 mA
     - 13.9305 mA
     - 0.417 %
   * - -6.00 dBm
     - 13.3587 mA
     - 13.2891 mA
     - 0.521 %
   * - -7.00 dBm
     - 12.5249 mA
     - 12.4434 mA
     - 0.650 %
   * - -8.00 dBm
     - 11.4546 mA
     - 11.3703 mA
     - 0.736 %
   * - -9.00 dBm
     - 10.3281 mA
     - 10.2461 mA
     - 0.794 %
   * - -10.00 dBm
     - 9.3262 mA
     - 9.2398 mA
     - 0.927 %
   * - -15.00 dBm
     - 5.6624 mA
     - 5.6205 mA
     - 0.740 %
   * - -20.00 dBm
     - 3.8003 mA
     - 3.8173 mA
     - 0.447 %
   * - -25.00 dBm
     - 3.0825 mA
     - 3.1041 mA
     - 0.699 %
   * - no RF
     - 2.7410 mA
     - 2.7410 mA
     - 0.000 %

Rows as signoff judged them:

- updown, met on the schematic: 1.23019 % (at most 2) at ff_hot sweepdown=1.0; 3 values from 0.92683 to 1.2302

Quiescent power over mismatch
-----------------------------

The idle bench at tt over fixed-seed mismatch samples.

``make mismatch`` ran ``signoff sim sweeps/pa_sweeps.toml idle --corner tt -j 4 --out build/sweeps/mismatch --samples 300`` on commit ee6e609, starting 2026-12-23 06:17 UTC, with pa_rf extracted, pa_bias extracted, pa_gate schematic. It took 15.3 minutes and signoff exited with 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Highest
     - Tail
   * - Quiescent power pq_mw
     - 7.159 mW
     - 0.5213 mW
     - 8.746 mW (tt_sample_253)
     - 17 over 8 mW
   * - Q1 idle current iq1_ma
     - 2.427 mA
     - 0.2074 mA
     - 3.055 mA
     - 

300 of 300 samples gave a figure. The nominal tt run gave 7.155 mW. One sample took 0.20 minutes on average.

Rows as signoff judged them:

- pq, met on the schematic: 7.15543 mW (at most 8) at tt
- pq_mismatch, missed on the schematic: 8.74597 mW (at most 8) at tt sample 253; 300 values from 6.0143 to 8.746, 17 outside
- idle_supply, met on the schematic: 4.24795 % (at most 10) at tt
- vce_enable, met on the schematic: 1.05136 V (at most 1.5) at tt

Crossings of the ranges
-----------------------

Each block's shortest benches, once at each crossing of the specification's ranges: ss at 2.75 V and ff at 2.25 V, each at -20 and 85 C (ss_high_cold, ss_high_hot, ff_low_cold, ff_low_hot), ss transistors with bcs passives at 2.25 V and 85 C (ss_bcs_passives), and ff transistors with wcs passives at 2.75 V and -20 C (ff_wcs_passives). The RF path (pa_rf) runs sparam, its shortest bench, and tone, the driver's main function. The bias (pa_bias) runs idle, which starts it from power-down and sweeps the supply, and loopgain. The cascode gate and the enable (pa_gate) run settle, which enables the driver twice around a burst at the top drive step.

``make crossings`` ran ``signoff sim sweeps/pa_sweeps.toml sparam tone idle loopgain settle --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,ss_bcs_passives,ff_wcs_passives --samples 0 -j 4 --out build/sweeps/crossings`` on commit 7ac8e89, starting 2026-12-22 17:06 UTC, with pa_rf extracted, pa_bias extracted, pa_gate schematic. It took 8.0 minutes and signoff exited with 1.

Bench tone:

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_db
     - Result
   * - ff_low_cold
     - 17.24
     - ran
   * - ff_low_hot
     - 16.33
     - ran
   * - ff_wcs_passives
     - 17.07
     - ran
   * - ss_bcs_passives
     - 14.31
     - ran
   * - ss_high_cold
     - 15.9
     - ran
   * - ss_high_hot
     - 14.3
     - ran

Bench sparam:

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_db
     - k_min
     - mu_min
     - k_min_wide
     - mu_min_wide
     - Result
   * - ff_low_cold
     - 17.32
     - -0.3051
     - 0.8881
     - -0.3051
     - 0.8881
     - ran
   * - ff_low_hot
     - 16.35
     - -0.2966
     - 0.8966
     - -0.2966
     - 0.8966
     - ran
   * - ff_wcs_passives
     - 17.33
     - -0.3955
     - 0.8885
     - -0.3955
     - 0.8885
     - ran
   * - ss_bcs_passives
     - 14.57
     - -0.1894
     - 0.9185
     - -0.1894
     - 0.9185
     - ran
   * - ss_high_cold
     - 16.32
     - -0.3732
     - 0.8948
     - -0.3732
     - 0.8948
     - ran
   * - ss_high_hot
     - 14.69
     - -0.2982
     - 0.9138
     - -0.2982
     - 0.9138
     - ran

Bench idle:

.. list-table::
   :header-rows: 1

   * - Corner
     - pq_mw
     - iq1_ma
     - vce_max_idle_v
     - iq1_spread_pct
     - Result
   * - ff_low_cold
     - 6.129
     - 2.287
     - 0.9608
     - 4.113
     - ran
   * - ff_low_hot
     - 6.954
     - 2.65
     - 0.8453
     - 3.577
     - ran
   * - ff_wcs_passives
     - 7.432
     - 2.246
     - 1.081
     - 3.971
     - ran
   * - ss_bcs_passives
     - 6.138
     - 2.295
     - 0.8731
     - 3.67
     - ran
   * - ss_high_cold
     - 7.054
     - 2.118
     - 1.028
     - 4.194
     - ran
   * - ss_high_hot
     - 7.457
     - 2.259
     - 1.075
     - 3.549
     - ran

Bench loopgain:

.. list-table::
   :header-rows: 1

   * - Corner
     - loopgain_peak
     - Result
   * - ff_low_cold
     - 
     - ran
   * - ff_low_hot
     - 
     - ran
   * - ff_wcs_passives
     - 
     - ran
   * - ss_bcs_passives
     - 
     - ran
   * - ss_high_cold
     - 
     - ran
   * - ss_high_hot
     - 
     - ran

Bench settle:

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ns
     - ipd_ua
     - Result
   * - ff_low_cold
     - 91.91
     - 0.003821
     - ran
   * - ff_low_hot
     - 90.98
     - 0.007239
     - ran
   * - ff_wcs_passives
     - 158.3
     - 0.003915
     - ran
   * - ss_bcs_passives
     - 172.9
     - 0.007612
     - ran
   * - ss_high_cold
     - 219.6
     - 0.004155
     - ran
   * - ss_high_hot
     - 203.4
     - 0.008164
     - ran

Rows as signoff judged them:

- function_tt, met on the schematic: 14.3019 dB (at least 14) at ss_high_hot; 6 values from 14.302 to 17.243
- function, met on the schematic: 14.3019 dB (at least 14) at ss_high_hot; 6 values from 14.302 to 17.243
- gain, met on the schematic: 14.5656 dB (at least 14) at ss_bcs_passives; 6 values from 14.566 to 17.334
- k_min, missed on the schematic: -0.3954875 (at least 1) at ff_wcs_passives; 6 values from -0.39549 to -0.18942, 6 outside
- mu_min, missed on the schematic: 0.8881259 (at least 1) at ff_low_cold; 6 values from 0.88813 to 0.91853, 6 outside
- pq, met on the schematic: 7.45656 mW (at most 8) at ss_high_hot; 6 values from 6.1291 to 7.4566
- settle, met on the schematic: 219.622 ns (at most 1000) at ss_high_cold; 6 values from 90.985 to 219.62
- loop_gain, met on the schematic: 0.1968982 (at most 0.8) at ff_low_hot; 6 values from 0.14921 to 0.1969
- idle_supply, met on the schematic: 4.19356 % (at most 10) at ss_high_cold; 6 values from 3.5489 to 4.1936
- k_min_wide, missed on the schematic: -0.3954732 (at least 1) at ff_wcs_passives; 6 values from -0.39547 to -0.18938, 6 outside
- mu_min_wide, missed on the schematic: 0.8881262 (at least 1) at ff_low_cold; 6 values from 0.88813 to 0.91853, 6 outside

Datasheet runs on the extracted core
------------------------------------

Every bench of signoff/pa.toml at every corner, with its own mismatch samples, on the drawn core's extraction. The datasheet's curves and its extracted column are read from this run. The five corners replace each row's own, so a row held at tt alone is judged here at every corner too.

``make datasheet-extracted`` ran ``signoff sim signoff/pa.toml p1db tone sparam idle settle loopgain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4 --out build/sweeps/datasheet-extracted`` on commit f7558b5, starting 2026-12-23 05:45 UTC, with pa_rf extracted, pa_bias extracted, pa_gate schematic. It took 28.9 minutes and signoff exited with 1.

Bench p1db:

.. list-table::
   :header-rows: 1

   * - Corner
     - Minutes
     - op1db_dbm
     - ip1db_dbm
     - pae_pct
     - icc_ratio
     - vce_peak_v
     - vds_peak_v
     - drain_peak_v
     - q1_vce_min_v
     - m1_vgs_swing_v
     - q2_ia_ratio
     - q2_vce_min_v
     - recover_ns
     - Result
   * - ff_cold
     - 8.0
     - 13.59
     - -4.22
     - 38.4
     - 7.372
     - 1.424 (q1h)
     - 3.293 (m1)
     - 4.715
     - 0.1376
     - 0.5724
     - 1
     - 0.0384
     - 124.5
     - ran
   * - ff_cold_vdd_2.75
     - 8.5
     - 13.59
     - -4.22
     - 38.4
     - 7.372
     - 1.424 (q1h)
     - 3.293 (m1)
     - 4.715
     - 0.1376
     - 0.5724
     - 1
     - 0.0384
     - 124.5
     - ran
   * - ff_hot
     - 7.3
     - 12.42
     - -4.267
     - 34.27
     - 5.549
     - 1.405 (q1h)
     - 3.055 (m1)
     - 4.455
     - 0.1374
     - 0.5878
     - 1
     - 0.04782
     - 132.5
     - ran
   * - ff_hot_vdd_2.75
     - 7.8
     - 12.42
     - -4.267
     - 34.27
     - 5.549
     - 1.405 (q1h)
     - 3.055 (m1)
     - 4.455
     - 0.1374
     - 0.5878
     - 1
     - 0.04782
     - 132.5
     - ran
   * - ss_cold
     - 9.0
     - 9.812
     - -5.746
     - 30.92
     - 5.451
     - 1.126 (q1h)
     - 2.384 (m1)
     - 3.497
     - 0.1441
     - 0.4383
     - 1
     - 0.06557
     - 170.1
     - ran
   * - ss_cold_vdd_2.75
     - 8.6
     - 11.79
     - -4.059
     - 32.39
     - 6.434
     - 1.349 (q1a)
     - 2.941 (m1)
     - 4.289
     - 0.182
     - 0.5218
     - 1
     - 0.06688
     - 166.7
     - ran
   * - ss_hot
     - 8.3
     - 8.157
     - -5.579
     - 25.04
     - 4.267
     - 1.125 (q1h)
     - 2.304 (mninv)
     - 3.27
     - 0.1465
     - 0.4606
     - 1
     - 0.07702
     - 160.9
     - ran
   * - ss_hot_vdd_2.75
     - 9.0
     - 10.3
     - -3.751
     - 26.98
     - 5.115
     - 1.363 (q1h)
     - 2.823 (mninv)
     - 4.07
     - 0.1771
     - 0.5567
     - 1
     - 0.07561
     - 157.2
     - ran
   * - tt
     - 7.9
     - 11.23
     - -4.956
     - 33
     - 5.585
     - 1.262 (q1h)
     - 2.74 (m1)
     - 3.996
     - 0.1395
     - 0.5137
     - 1
     - 0.05501
     - 149.7
     - ran
   * - tt_vdd_2.75
     - 7.8
     - 12.17
     - -4.147
     - 33.68
     - 6.053
     - 1.375 (q1h)
     - 3.009 (m1)
     - 4.379
     - 0.16
     - 0.5545
     - 1
     - 0.05631
     - 148.1
     - ran

Bench tone:

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_db
     - Result
   * - ff_cold
     - 18.87
     - ran
   * - ff_hot
     - 17.74
     - ran
   * - ss_cold
     - 16.49
     - ran
   * - ss_hot
     - 14.56
     - ran
   * - tt
     - 17.16
     - ran

Bench sparam:

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_db
     - k_min
     - mu_min
     - k_min_wide
     - mu_min_wide
     - Result
   * - ff_cold
     - 19.12
     - 1.135
     - 1.001
     - 1.135
     - 1
     - ran
   * - ff_hot
     - 17.88
     - 1.433
     - 1.001
     - 1.433
     - 1
     - ran
   * - ss_cold
     - 16.98
     - 1.653
     - 1.001
     - 1.581
     - 1
     - ran
   * - ss_hot
     - 15.05
     - 2.137
     - 1.001
     - 1.534
     - 1
     - ran
   * - tt
     - 17.49
     - 1.633
     - 1.001
     - 1.57
     - 1
     - ran

Bench idle:

.. list-table::
   :header-rows: 1

   * - Corner
     - pq_mw
     - iq1_ma
     - vce_max_idle_v
     - iq1_spread_pct
     - vce_pd_max_v
     - vce_enable_max_v
     - Result
   * - ff_cold
     - 8.073
     - 2.483
     - 1.175
     - 4.615
     - 0.2779
     - 1.175
     - ran
   * - ff_cold_sample_1
     - 8.121
     - 2.503
     - 1.172
     - 4.568
     - 0.2767
     - 1.172
     - ran
   * - ff_cold_sample_2
     - 7.733
     - 2.364
     - 1.177
     - 4.755
     - 0.278
     - 1.177
     - ran
   * - ff_cold_sample_3
     - 7.146
     - 2.153
     - 1.188
     - 4.861
     - 0.2796
     - 1.188
     - ran
   * - ff_cold_sample_4
     - 7.708
     - 2.355
     - 1.183
     - 4.66
     - 0.2787
     - 1.183
     - ran
   * - ff_cold_sample_5
     - 7.338
     - 2.219
     - 1.186
     - 4.758
     - 0.2772
     - 1.186
     - ran
   * - ff_cold_sample_6
     - 7.666
     - 2.332
     - 1.18
     - 4.783
     - 0.2778
     - 1.18
     - ran
   * - ff_cold_sample_7
     - 7.566
     - 2.298
     - 1.184
     - 4.753
     - 0.2783
     - 1.184
     - ran
   * - ff_cold_sample_8
     - 7.456
     - 2.269
     - 1.187
     - 4.859
     - 0.2763
     - 1.187
     - ran
   * - ff_hot
     - 9.131
     - 2.866
     - 1.227
     - 4.254
     - 0.3176
     - 1.227
     - ran
   * - ff_hot_sample_1
     - 
     - 
     - 
     - 
     - 
     - 
     - failed (below)
   * - ff_hot_sample_2
     - 8.773
     - 2.74
     - 1.231
     - 4.375
     - 0.3205
     - 1.231
     - ran
   * - ff_hot_sample_3
     - 8.069
     - 2.486
     - 1.233
     - 4.524
     - 0.3183
     - 1.233
     - ran
   * - ff_hot_sample_4
     - 8.713
     - 2.718
     - 1.231
     - 4.328
     - 0.3201
     - 1.232
     - ran
   * - ff_hot_sample_5
     - 8.296
     - 2.565
     - 1.234
     - 4.434
     - 0.318
     - 1.234
     - ran
   * - ff_hot_sample_6
     - 8.583
     - 2.665
     - 1.233
     - 4.43
     - 0.3167
     - 1.233
     - ran
   * - ff_hot_sample_7
     - 
     - 
     - 
     - 
     - 
     - 
     - failed (below)
   * - ff_hot_sample_8
     - 8.445
     - 2.625
     - 1.237
     - 4.523
     - 0.3147
     - 1.237
     - ran
   * - ss_cold
     - 5.637
     - 2.085
     - 1.026
     - 4.495
     - 0.2159
     - 1.118
     - ran
   * - ss_cold_sample_1
     - 5.661
     - 2.098
     - 1.031
     - 4.463
     - 0.2148
     - 1.125
     - ran
   * - ss_cold_sample_2
     - 5.435
     - 2
     - 1.024
     - 4.623
     - 0.2162
     - 1.112
     - ran
   * - ss_cold_sample_3
     - 5.065
     - 1.838
     - 1.028
     - 4.712
     - 0.2174
     - 1.108
     - ran
   * - ss_cold_sample_4
     - 5.405
     - 1.986
     - 1.024
     - 4.531
     - 0.2166
     - 1.115
     - ran
   * - ss_cold_sample_5
     - 5.177
     - 1.883
     - 1.034
     - 4.628
     - 0.2154
     - 1.122
     - ran
   * - ss_cold_sample_6
     - 5.411
     - 1.982
     - 1.049
     - 4.659
     - 0.2157
     - 1.118
     - ran
   * - ss_cold_sample_7
     - 5.326
     - 1.947
     - 1.045
     - 4.623
     - 0.2161
     - 1.124
     - ran
   * - ss_cold_sample_8
     - 5.257
     - 1.926
     - 1.033
     - 4.697
     - 0.2144
     - 1.109
     - ran
   * - ss_hot
     - 5.979
     - 2.232
     - 0.9193
     - 3.89
     - 0.3245
     - 1.01
     - ran
   * - ss_hot_sample_1
     - 6.014
     - 2.249
     - 0.9176
     - 3.857
     - 0.323
     - 1.018
     - ran
   * - ss_hot_sample_2
     - 5.796
     - 2.154
     - 0.9218
     - 3.991
     - 0.3283
     - 1.005
     - ran
   * - ss_hot_sample_3
     - 5.422
     - 1.99
     - 0.932
     - 4.098
     - 0.3252
     - 1.001
     - ran
   * - ss_hot_sample_4
     - 5.754
     - 2.135
     - 0.9262
     - 3.938
     - 0.3261
     - 1.007
     - ran
   * - ss_hot_sample_5
     - 5.528
     - 2.034
     - 0.9306
     - 4.031
     - 0.326
     - 1.014
     - ran
   * - ss_hot_sample_6
     - 5.731
     - 2.12
     - 0.9241
     - 4.036
     - 0.3223
     - 1.009
     - ran
   * - ss_hot_sample_7
     - 5.657
     - 2.089
     - 0.9282
     - 4.012
     - 0.3207
     - 1.016
     - ran
   * - ss_hot_sample_8
     - 5.617
     - 2.078
     - 0.9297
     - 4.076
     - 0.323
     - 1.002
     - ran
   * - tt
     - 7.155
     - 2.426
     - 1.051
     - 4.248
     - 0.251
     - 1.051
     - ran
   * - tt_sample_1
     - 7.198
     - 2.444
     - 1.049
     - 4.208
     - 0.2495
     - 1.052
     - ran
   * - tt_sample_2
     - 6.889
     - 2.323
     - 1.054
     - 4.37
     - 0.2521
     - 1.054
     - ran
   * - tt_sample_3
     - 6.383
     - 2.123
     - 1.065
     - 4.48
     - 0.2526
     - 1.065
     - ran
   * - tt_sample_4
     - 6.846
     - 2.305
     - 1.059
     - 4.297
     - 0.2522
     - 1.059
     - ran
   * - tt_sample_5
     - 6.539
     - 2.181
     - 1.063
     - 4.393
     - 0.2508
     - 1.063
     - ran
   * - tt_sample_6
     - 6.808
     - 2.284
     - 1.057
     - 4.408
     - 0.2505
     - 1.057
     - ran
   * - tt_sample_7
     - 6.723
     - 2.252
     - 1.061
     - 4.381
     - 0.2504
     - 1.061
     - ran
   * - tt_sample_8
     - 6.65
     - 2.232
     - 1.063
     - 4.469
     - 0.2491
     - 1.063
     - ran

Failures:

- idle at ff_hot_sample_1: doAnalyses: TRAN:  Timestep too small; time = 7.05329e-07, timestep = 1.25e-20: trouble with xoq3d:npn13g2_nx_vbic-instance q.xoq3d.qnpn13g2
- idle at ff_hot_sample_7: doAnalyses: TRAN:  Timestep too small; time = 7.05357e-07, timestep = 1.25e-20: trouble with xdut.xrf.xq2:npn13g2_nx_vbic-instance q.xdut.xrf.xq2.qnpn13g2

Bench loopgain:

.. list-table::
   :header-rows: 1

   * - Corner
     - loopgain_peak
     - Result
   * - ff_cold
     - 
     - ran
   * - ff_hot
     - 
     - ran
   * - ss_cold
     - 
     - ran
   * - ss_hot
     - 
     - ran
   * - tt
     - 
     - ran

Bench settle:

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ns
     - ipd_ua
     - Result
   * - ff_cold
     - 129.6
     - 0.004532
     - ran
   * - ff_hot
     - 130.1
     - 0.00713
     - ran
   * - ss_cold
     - 245.8
     - 0.005115
     - ran
   * - ss_hot
     - 232.8
     - 0.01847
     - ran
   * - tt
     - 107.7
     - 0.005617
     - ran

Rows as signoff judged them:

- function_tt, met on the schematic: 14.5577 dB (at least 14) at ss_hot; 5 values from 14.558 to 18.874
- function, met on the schematic: 14.5577 dB (at least 14) at ss_hot; 5 values from 14.558 to 18.874
- gain, met on the schematic: 15.0543 dB (at least 14) at ss_hot; 5 values from 15.054 to 19.118
- k_min, met on the schematic: 1.134566 (at least 1) at ff_cold; 5 values from 1.1346 to 2.1367
- mu_min, met on the schematic: 1.000553 (at least 1) at ss_cold; 5 values from 1.0006 to 1.0006
- op1db, met on the schematic: 8.15651 dBm (at least 8) at ss_hot; 5 values from 8.1565 to 13.586
- pae, met on the schematic: 25.0366 % (at least 15) at ss_hot; 5 values from 25.037 to 38.403
- icc_ratio, met on the schematic: 4.26659 (at least 3) at ss_hot; 5 values from 4.2666 to 7.3723
- vce_peak, met on the schematic: 1.42395 V (at most 1.5) at ff_cold vdd=2.75; 5 values from 1.3494 to 1.424
- vce_peak_fast, met on the schematic: 1.42395 V (at most 1.5) at ff_cold; 5 values from 1.125 to 1.424
- vds_peak, met on the schematic: 3.2931 V (at most 3.3) at ff_cold vdd=2.75; 5 values from 2.8229 to 3.2931
- vds_peak_fast, met on the schematic: 3.2931 V (at most 3.3) at ff_cold; 5 values from 2.3035 to 3.2931
- pq, missed on the schematic: 9.13067 mW (at most 8) at ff_hot; 5 values from 5.6369 to 9.1307, 2 outside
- pq_mismatch, not measured: 2 of 40 runs gave no value: at ff_hot sample 1, ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.05329e-07, timestep = 1.25e-20: trouble with xoq3d:npn13g2_nx_vbic-instance q.xoq3d.qnpn13g2, tran simulation(s) aborted; see build/sweeps/datasheet-extracted/spec/idle/ff_hot_sample_1/run.log
- settle, met on the schematic: 245.837 ns (at most 1000) at ss_cold; 5 values from 107.74 to 245.84
- loop_gain, met on the schematic: 0.1879267 (at most 0.8) at ff_hot; 5 values from 0.14218 to 0.18793
- idle_supply, met on the schematic: 4.61473 % (at most 10) at ff_cold; 5 values from 3.8898 to 4.6147
- k_min_wide, met on the schematic: 1.134573 (at least 1) at ff_cold; 5 values from 1.1346 to 1.5808
- mu_min_wide, met on the schematic: 1.000004 (at least 1) at tt; 5 values from 1 to 1
- sense_headroom, missed on the schematic: 1.00006 (at most 0.8) at ff_cold; 5 values from 1 to 1.0001, 5 outside
- sense_vce, missed on the schematic: 0.0384001 V (at least 0.3) at ff_cold; 5 values from 0.0384 to 0.077024, 5 outside
- recover, met on the schematic: 170.137 ns (at most 1000) at ss_cold; 5 values from 124.5 to 170.14
- vce_enable, met on the schematic: 1.22712 V (at most 1.5) at ff_hot; 5 values from 1.0098 to 1.2271

Datasheet runs on the schematic
-------------------------------

Every bench of signoff/pa.toml at every corner, with its own mismatch samples, on the schematics. The datasheet's schematic column is read from this run. The five corners replace each row's own, as in the extracted run.

``make datasheet-schematic`` ran ``signoff sim signoff/pa.toml p1db tone sparam idle settle loopgain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic -j 3 --out build/sweeps/datasheet-schematic`` on commit 1ce5617, starting 2026-12-23 04:42 UTC, with pa_rf schematic, pa_bias schematic, pa_gate schematic. It took 13.9 minutes and signoff exited with 1.

Bench p1db:

.. list-table::
   :header-rows: 1

   * - Corner
     - Minutes
     - op1db_dbm
     - ip1db_dbm
     - pae_pct
     - icc_ratio
     - vce_peak_v
     - vds_peak_v
     - drain_peak_v
     - q1_vce_min_v
     - m1_vgs_swing_v
     - q2_ia_ratio
     - q2_vce_min_v
     - recover_ns
     - Result
   * - ff_cold
     - 2.2
     - 12.4
     - -4.118
     - 32.67
     - 6.647
     - 1.409 (q1a)
     - 3.117 (m1)
     - 4.467
     - 0.1888
     - 0.5232
     - 1
     - 0.04535
     - 111.4
     - ran
   * - ff_cold_vdd_2.75
     - 2.2
     - 12.4
     - -4.118
     - 32.67
     - 6.647
     - 1.409 (q1a)
     - 3.117 (m1)
     - 4.467
     - 0.1888
     - 0.5232
     - 1
     - 0.04535
     - 111.4
     - ran
   * - ff_hot
     - 2.0
     - 11.18
     - -4.332
     - 28.02
     - 5.152
     - 1.415 (q1a)
     - 2.937 (m1)
     - 4.278
     - 0.1967
     - 0.5409
     - 0.9999
     - 0.05137
     - 117.2
     - ran
   * - ff_hot_vdd_2.75
     - 1.9
     - 11.18
     - -4.332
     - 28.02
     - 5.152
     - 1.415 (q1a)
     - 2.937 (m1)
     - 4.278
     - 0.1967
     - 0.5409
     - 0.9999
     - 0.05137
     - 117.2
     - ran
   * - ss_cold
     - 2.6
     - 7.443
     - -7.721
     - 22.44
     - 4.415
     - 1.128 (q1a)
     - 2.298 (mninv)
     - 3.245
     - 0.2099
     - 0.3994
     - 1
     - 0.07091
     - 157.3
     - ran
   * - ss_cold_vdd_2.75
     - 2.5
     - 5.571
     - -9.817
     - 14.54
     - 3.454
     - 1.328 (q1a)
     - 2.786 (mninv)
     - 3.555
     - 0.5304
     - 0.346
     - 1
     - 0.07915
     - 152.7
     - ran
   * - ss_hot
     - 2.6
     - 2.074
     - -11.43
     - 11.22
     - 2.52
     - 1.101 (q1a)
     - 2.279 (mninv)
     - 2.883
     - 0.362
     - 0.3394
     - 0.9995
     - 0.253
     - 146.9
     - ran
   * - ss_hot_vdd_2.75
     - 2.6
     - -0.1193
     - -13.86
     - 6.771
     - 1.983
     - 1.324 (q1a)
     - 2.779 (mninv)
     - 3.388
     - 0.5702
     - 0.3451
     - 0.9967
     - 0.3248
     - 142.4
     - ran
   * - tt
     - 2.2
     - 9.162
     - -6.231
     - 24.75
     - 4.681
     - 1.264 (q1a)
     - 2.557 (mninv)
     - 3.671
     - 0.2391
     - 0.4479
     - 1
     - 0.06119
     - 135.5
     - ran
   * - tt_vdd_2.75
     - 2.1
     - 8.802
     - -6.686
     - 21.68
     - 4.385
     - 1.37 (q1a)
     - 2.806 (mninv)
     - 3.924
     - 0.3344
     - 0.4501
     - 1
     - 0.06201
     - 133.4
     - ran

Bench tone:

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_db
     - Result
   * - ff_cold
     - 17.24
     - ran
   * - ff_hot
     - 16.33
     - ran
   * - ss_cold
     - 15.7
     - ran
   * - ss_hot
     - 14.02
     - ran
   * - tt
     - 16.05
     - ran

Bench sparam:

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_db
     - k_min
     - mu_min
     - k_min_wide
     - mu_min_wide
     - Result
   * - ff_cold
     - 17.81
     - 1.507
     - 1.001
     - 1.507
     - 1
     - ran
   * - ff_hot
     - 16.68
     - 1.862
     - 1.001
     - 1.862
     - 1
     - ran
   * - ss_cold
     - 16.63
     - 1.74
     - 1.001
     - 1.74
     - 1
     - ran
   * - ss_hot
     - 14.84
     - 2.437
     - 1.001
     - 2.437
     - 1
     - ran
   * - tt
     - 16.7
     - 1.777
     - 1.001
     - 1.777
     - 1
     - ran

Bench idle:

.. list-table::
   :header-rows: 1

   * - Corner
     - pq_mw
     - iq1_ma
     - vce_max_idle_v
     - iq1_spread_pct
     - vce_pd_max_v
     - vce_enable_max_v
     - Result
   * - ff_cold
     - 8.073
     - 2.483
     - 1.175
     - 4.615
     - 0.02296
     - 1.175
     - ran
   * - ff_cold_sample_1
     - 7.935
     - 2.444
     - 1.173
     - 4.581
     - 0.02294
     - 1.173
     - ran
   * - ff_cold_sample_2
     - 7.6
     - 2.319
     - 1.183
     - 4.75
     - 0.02297
     - 1.183
     - ran
   * - ff_cold_sample_3
     - 9.311
     - 2.931
     - 1.161
     - 4.261
     - 0.02295
     - 1.161
     - ran
   * - ff_cold_sample_4
     - 6.883
     - 2.046
     - 1.192
     - 5.016
     - 0.02296
     - 1.192
     - ran
   * - ff_cold_sample_5
     - 7.521
     - 2.285
     - 1.184
     - 4.755
     - 0.02297
     - 1.184
     - ran
   * - ff_cold_sample_6
     - 8.948
     - 2.805
     - 1.163
     - 4.398
     - 0.023
     - 1.163
     - ran
   * - ff_cold_sample_7
     - 8.669
     - 2.704
     - 1.173
     - 4.424
     - 0.02296
     - 1.173
     - ran
   * - ff_cold_sample_8
     - 8.145
     - 2.51
     - 1.177
     - 4.609
     - 0.02297
     - 1.177
     - ran
   * - ff_hot
     - 9.131
     - 2.866
     - 1.227
     - 4.254
     - 0.1377
     - 1.227
     - ran
   * - ff_hot_sample_1
     - 9.048
     - 2.845
     - 1.221
     - 4.2
     - 0.1341
     - 1.221
     - ran
   * - ff_hot_sample_2
     - 8.584
     - 2.673
     - 1.236
     - 4.42
     - 0.1363
     - 1.236
     - ran
   * - ff_hot_sample_3
     - 10.65
     - 3.417
     - 1.216
     - 3.862
     - 0.1452
     - 1.216
     - ran
   * - ff_hot_sample_4
     - 7.674
     - 2.333
     - 1.238
     - 4.702
     - 0.1342
     - 1.238
     - ran
   * - ff_hot_sample_5
     - 8.477
     - 2.63
     - 1.234
     - 4.428
     - 0.1389
     - 1.234
     - ran
   * - ff_hot_sample_6
     - 
     - 
     - 
     - 
     - 
     - 
     - failed (below)
   * - ff_hot_sample_7
     - 9.855
     - 3.132
     - 1.222
     - 4.07
     - 0.143
     - 1.222
     - ran
   * - ff_hot_sample_8
     - 9.239
     - 2.905
     - 1.22
     - 4.241
     - 0.1364
     - 1.22
     - ran
   * - ss_cold
     - 5.637
     - 2.085
     - 1.026
     - 4.495
     - 0.01763
     - 1.118
     - ran
   * - ss_cold_sample_1
     - 5.545
     - 2.054
     - 1.006
     - 4.448
     - 0.01677
     - 1.1
     - ran
   * - ss_cold_sample_2
     - 5.342
     - 1.961
     - 1.044
     - 4.6
     - 0.01707
     - 1.119
     - ran
   * - ss_cold_sample_3
     - 6.377
     - 2.411
     - 0.9995
     - 4.195
     - 0.02239
     - 1.123
     - ran
   * - ss_cold_sample_4
     - 4.911
     - 1.759
     - 1.057
     - 4.875
     - 0.01678
     - 1.127
     - ran
   * - ss_cold_sample_5
     - 5.304
     - 1.939
     - 1.033
     - 4.615
     - 0.01762
     - 1.118
     - ran
   * - ss_cold_sample_6
     - 6.161
     - 2.321
     - 1.014
     - 4.303
     - 0.02043
     - 1.119
     - ran
   * - ss_cold_sample_7
     - 5.99
     - 2.245
     - 1.026
     - 4.309
     - 0.02121
     - 1.122
     - ran
   * - ss_cold_sample_8
     - 5.687
     - 2.108
     - 1.021
     - 4.491
     - 0.01713
     - 1.117
     - ran
   * - ss_hot
     - 5.979
     - 2.232
     - 0.9194
     - 3.89
     - 0.1709
     - 1.009
     - ran
   * - ss_hot_sample_1
     - 
     - 
     - 
     - 
     - 
     - 
     - failed (below)
   * - ss_hot_sample_2
     - 5.689
     - 2.108
     - 0.9264
     - 3.999
     - 0.1697
     - 1.013
     - ran
   * - ss_hot_sample_3
     - 6.737
     - 2.566
     - 0.9056
     - 3.614
     - 0.18
     - 1.014
     - ran
   * - ss_hot_sample_4
     - 5.224
     - 1.894
     - 0.9348
     - 4.25
     - 0.1673
     - 1.018
     - ran
   * - ss_hot_sample_5
     - 
     - 
     - 
     - 
     - 
     - 
     - failed (below)
   * - ss_hot_sample_6
     - 6.53
     - 2.478
     - 0.9079
     - 3.688
     - 0.1778
     - 1.012
     - ran
   * - ss_hot_sample_7
     - 
     - 
     - 
     - 
     - 
     - 
     - failed (below)
   * - ss_hot_sample_8
     - 6.041
     - 2.259
     - 0.9205
     - 3.885
     - 0.1695
     - 1.009
     - ran
   * - tt
     - 7.155
     - 2.426
     - 1.051
     - 4.248
     - 0.06139
     - 1.051
     - ran
   * - tt_sample_1
     - 7.062
     - 2.398
     - 1.049
     - 4.206
     - 0.05787
     - 1.049
     - ran
   * - tt_sample_2
     - 6.759
     - 2.274
     - 1.059
     - 4.374
     - 0.0602
     - 1.059
     - ran
   * - tt_sample_3
     - 8.202
     - 2.842
     - 1.037
     - 3.923
     - 0.06868
     - 1.049
     - ran
   * - tt_sample_4
     - 6.137
     - 2.015
     - 1.068
     - 4.635
     - 0.05839
     - 1.068
     - ran
   * - tt_sample_5
     - 6.693
     - 2.242
     - 1.061
     - 4.384
     - 0.06192
     - 1.061
     - ran
   * - tt_sample_6
     - 7.907
     - 2.729
     - 1.039
     - 4.034
     - 0.06756
     - 1.047
     - ran
   * - tt_sample_7
     - 7.656
     - 2.629
     - 1.048
     - 4.071
     - 0.06675
     - 1.049
     - ran
   * - tt_sample_8
     - 7.227
     - 2.454
     - 1.053
     - 4.241
     - 0.06034
     - 1.053
     - ran

Failures:

- idle at ff_hot_sample_6: doAnalyses: TRAN:  Timestep too small; time = 1.03926e-08, timestep = 1.25e-21: trouble with xdut.xrf.xq1a:npn13g2_nx_vbic-instance q.xdut.xrf.xq1a.qnpn13g2; Error: incomplete or empty netlist
- idle at ss_hot_sample_1: doAnalyses: TRAN:  Timestep too small; time = 7.05298e-07, timestep = 1.25e-21: trouble with xdut.xrf.xq1b:npn13g2_nx_vbic-instance q.xdut.xrf.xq1b.qnpn13g2; doAnalyses: TRAN:  Timestep too small; time = 1.26652e-08, timestep = 1.25e-21: trouble with xdut.xrf.xq1a:npn13g2_nx_vbic-instance q.xdut.xrf.xq1a.qnpn13g2
- idle at ss_hot_sample_5: doAnalyses: TRAN:  Timestep too small; time = 7.05422e-07, timestep = 1.25e-21: trouble with xdut.xrf.xq1a:npn13g2_nx_vbic-instance q.xdut.xrf.xq1a.qnpn13g2
- idle at ss_hot_sample_7: doAnalyses: TRAN:  Timestep too small; time = 7.05236e-07, timestep = 1.25e-21: trouble with xdut.xrf.xq1a:npn13g2_nx_vbic-instance q.xdut.xrf.xq1a.qnpn13g2

Bench loopgain:

.. list-table::
   :header-rows: 1

   * - Corner
     - loopgain_peak
     - Result
   * - ff_cold
     - 
     - ran
   * - ff_hot
     - 
     - ran
   * - ss_cold
     - 
     - ran
   * - ss_hot
     - 
     - ran
   * - tt
     - 
     - ran

Bench settle:

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ns
     - ipd_ua
     - Result
   * - ff_cold
     - 126.7
     - 0.004468
     - ran
   * - ff_hot
     - 126.9
     - 0.00908
     - ran
   * - ss_cold
     - 245.1
     - 0.004963
     - ran
   * - ss_hot
     - 231.2
     - 0.01614
     - ran
   * - tt
     - 107.9
     - 0.005486
     - ran

Rows as signoff judged them:

- function_tt, met on the schematic: 14.0181 dB (at least 14) at ss_hot; 5 values from 14.018 to 17.238
- function, met on the schematic: 14.0181 dB (at least 14) at ss_hot; 5 values from 14.018 to 17.238
- gain, met on the schematic: 14.8396 dB (at least 14) at ss_hot; 5 values from 14.84 to 17.81
- k_min, met on the schematic: 1.506863 (at least 1) at ff_cold; 5 values from 1.5069 to 2.4369
- mu_min, met on the schematic: 1.000567 (at least 1) at ss_cold; 5 values from 1.0006 to 1.0006
- op1db, missed on the schematic: 2.07413 dBm (at least 8) at ss_hot; 5 values from 2.0741 to 12.399, 2 outside
- pae, missed on the schematic: 11.2226 % (at least 15) at ss_hot; 5 values from 11.223 to 32.671, 1 outside
- icc_ratio, missed on the schematic: 2.52001 (at least 3) at ss_hot; 5 values from 2.52 to 6.6469, 1 outside
- vce_peak, met on the schematic: 1.41526 V (at most 1.5) at ff_hot vdd=2.75; 5 values from 1.3242 to 1.4153
- vce_peak_fast, met on the schematic: 1.41526 V (at most 1.5) at ff_hot; 5 values from 1.1011 to 1.4153
- vds_peak, met on the schematic: 3.11687 V (at most 3.3) at ff_cold vdd=2.75; 5 values from 2.7787 to 3.1169
- vds_peak_fast, met on the schematic: 3.11687 V (at most 3.3) at ff_cold; 5 values from 2.2793 to 3.1169
- pq, missed on the schematic: 9.13067 mW (at most 8) at ff_hot; 5 values from 5.6369 to 9.1307, 2 outside
- pq_mismatch, not measured: 4 of 40 runs gave no value: at ss_hot sample 1, ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.05298e-07, timestep = 1.25e-21: trouble with xdut.xrf.xq1b:npn13g2_nx_vbic-instance q.xdut.xrf.xq1b.qnpn13g2, tran simulation(s) aborted and 2 more; see build/sweeps/datasheet-schematic/spec/idle/ss_hot_sample_1/run.log
- settle, met on the schematic: 245.129 ns (at most 1000) at ss_cold; 5 values from 107.89 to 245.13
- loop_gain, met on the schematic: 0.1879269 (at most 0.8) at ff_hot; 5 values from 0.14218 to 0.18793
- idle_supply, met on the schematic: 4.61473 % (at most 10) at ff_cold; 5 values from 3.8898 to 4.6147
- k_min_wide, met on the schematic: 1.506858 (at least 1) at ff_cold; 5 values from 1.5069 to 2.4369
- mu_min_wide, met on the schematic: 1.000004 (at least 1) at tt; 5 values from 1 to 1
- sense_headroom, missed on the schematic: 1.00005 (at most 0.8) at ss_cold; 5 values from 0.99949 to 1.0001, 5 outside
- sense_vce, missed on the schematic: 0.0453455 V (at least 0.3) at ff_cold; 5 values from 0.045345 to 0.25298, 5 outside
- recover, met on the schematic: 157.269 ns (at most 1000) at ss_cold; 5 values from 111.44 to 157.27
- vce_enable, met on the schematic: 1.227 V (at most 1.5) at ff_hot; 5 values from 1.0095 to 1.227

Two tones on the transistors
----------------------------

The model bench takes IM3 from the fitted model alone. This run drives the transistors with the same two tones (2.43 and 2.45 GHz, each at the power available named in the run) at every corner, and the last table reads IM3 where the weaker tone reaches 2 dBm, between the two runs around it.

``make twotone`` ran ``signoff sim sweeps/pa_sweeps.toml twotone --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at ptone=-17.5,-16,-14.5,-13,-11.5 -j 3 --out build/sweeps/twotone`` on commit 7ab6fcd, starting 2026-12-23 06:57 UTC, with pa_rf extracted, pa_bias extracted, pa_gate schematic. It took 10.1 minutes and signoff exited with 0.

.. list-table::
   :header-rows: 1

   * - Run
     - Minutes
     - tone_dbm
     - im3_dbc
     - Result
   * - ff_cold_ptone_-11.5
     - 1.2
     - 7.522
     - -30.47
     - ran
   * - ff_cold_ptone_-13.0
     - 1.1
     - 6.372
     - -33.85
     - ran
   * - ff_cold_ptone_-14.5
     - 0.9
     - 4.912
     - -28.08
     - ran
   * - ff_cold_ptone_-16.0
     - 1.0
     - 3.377
     - -25.95
     - ran
   * - ff_cold_ptone_-17.5
     - 0.9
     - 1.847
     - -24.97
     - ran
   * - ff_hot_ptone_-11.5
     - 1.1
     - 6.435
     - -34.17
     - ran
   * - ff_hot_ptone_-13.0
     - 1.1
     - 5.327
     - -27.45
     - ran
   * - ff_hot_ptone_-14.5
     - 1.3
     - 3.854
     - -25.28
     - ran
   * - ff_hot_ptone_-16.0
     - 1.2
     - 2.302
     - -24.47
     - ran
   * - ff_hot_ptone_-17.5
     - 1.1
     - 0.7464
     - -24.3
     - ran
   * - ss_cold_ptone_-11.5
     - 1.4
     - 4.573
     - -29.87
     - ran
   * - ss_cold_ptone_-13.0
     - 1.3
     - 3.818
     - -28.91
     - ran
   * - ss_cold_ptone_-14.5
     - 1.3
     - 2.673
     - -24.51
     - ran
   * - ss_cold_ptone_-16.0
     - 1.3
     - 1.193
     - -23.23
     - ran
   * - ss_cold_ptone_-17.5
     - 1.4
     - -0.4431
     - -23.14
     - ran
   * - ss_hot_ptone_-11.5
     - 1.2
     - 2.791
     - -23.75
     - ran
   * - ss_hot_ptone_-13.0
     - 1.1
     - 1.995
     - -22.24
     - ran
   * - ss_hot_ptone_-14.5
     - 1.0
     - 0.7702
     - -21.27
     - ran
   * - ss_hot_ptone_-16.0
     - 1.0
     - -0.7916
     - -21.19
     - ran
   * - ss_hot_ptone_-17.5
     - 1.0
     - -2.433
     - -21.47
     - ran
   * - tt_ptone_-11.5
     - 1.3
     - 5.617
     - -33.47
     - ran
   * - tt_ptone_-13.0
     - 1.2
     - 4.674
     - -27.63
     - ran
   * - tt_ptone_-14.5
     - 1.0
     - 3.314
     - -24.69
     - ran
   * - tt_ptone_-16.0
     - 1.0
     - 1.795
     - -23.58
     - ran
   * - tt_ptone_-17.5
     - 1.0
     - 0.1914
     - -23.58
     - ran

IM3 at 2 dBm a tone, interpolated in tone power:

.. list-table::
   :header-rows: 1

   * - Corner
     - im3_dbc
   * - ff_cold
     - -25.06
   * - ff_hot
     - -24.44
   * - ss_cold
     - -23.93
   * - ss_hot
     - -22.25
   * - tt
     - -23.73

Stability with pre_layout=1 on the extracted MOS
------------------------------------------------

The sparam bench at every corner on the drawn core's extraction with pre_layout=1 on every MOS (sweeps/pa_prelayout.toml), where the sign-off's netlist has pre_layout=0. The kit's model then keeps each finger's outer gate fringe and overlap, which the extraction leaves mostly out, so the true gate capacitance lies between the two netlists. The design must be stable on both.

``make prelayout`` ran ``signoff sim sweeps/pa_prelayout.toml sparam --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5 --out build/sweeps/prelayout`` on commit 839c35e with uncommitted changes, starting 2026-12-23 03:38 UTC, with pa_rf extracted (the project's netlist), pa_bias extracted (the project's netlist), pa_gate schematic. It took 0.4 minutes and signoff exited with 0.

.. list-table::
   :header-rows: 1

   * - Corner
     - Minutes
     - gain_db
     - k_min
     - mu_min
     - k_min_wide
     - mu_min_wide
     - Result
   * - ff_cold
     - 0.2
     - 18.69
     - 1.343
     - 1.001
     - 1.343
     - 1
     - ran
   * - ff_hot
     - 0.3
     - 17.42
     - 1.582
     - 1.001
     - 1.401
     - 1
     - ran
   * - ss_cold
     - 0.2
     - 16.47
     - 1.482
     - 1.001
     - 1.442
     - 1
     - ran
   * - ss_hot
     - 0.3
     - 14.5
     - 1.945
     - 1.001
     - 1.429
     - 1
     - ran
   * - tt
     - 0.2
     - 17.01
     - 1.513
     - 1.001
     - 1.423
     - 1
     - ran

Rows as signoff judged them:

- gain, met on the schematic: 14.5011 dB (at least 14) at ss_hot; 5 values from 14.501 to 18.692
- k_min, met on the schematic: 1.342796 (at least 1) at ff_cold; 5 values from 1.3428 to 1.9449
- mu_min, met on the schematic: 1.000532 (at least 1) at ss_cold; 5 values from 1.0005 to 1.0006

Datasheet runs of the model bench
---------------------------------

The model bench at every corner: the transistors (extracted core) driven up the staircase, the model fitted to them and run at the same drive, and the model's two-tone test. The datasheet's model column is read from this run.

``make datasheet-model`` ran ``signoff sim signoff/pa.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3 --out build/sweeps/datasheet-model`` on commit 3f267d4, starting 2026-12-23 05:19 UTC, with pa_rf extracted, pa_bias extracted, pa_gate schematic. It took 10.6 minutes and signoff exited with 0.

.. list-table::
   :header-rows: 1

   * - Corner
     - Minutes
     - error_db
     - im3_dbc
     - transistor_op1db_dbm
     - model_op1db_dbm
     - transistor_gain_db
     - model_gain_db
     - transistor_pae_pct
     - model_pae_pct
     - transistor_ampm_deg
     - model_ampm_deg
     - bias_tau_ns
     - Result
   * - ff_cold
     - 5.6
     - 0.0102
     - -25.43
     - 13.61
     - 13.61
     - 18.76
     - 18.69
     - 38.45
     - 38.64
     - 5.477
     - 5.295
     - 13.17
     - ran
   * - ff_hot
     - 4.8
     - 0.01284
     - -25.97
     - 12.43
     - 12.47
     - 17.66
     - 17.56
     - 34.3
     - 34.56
     - 12.15
     - 11.4
     - 11.07
     - ran
   * - ss_cold
     - 6.1
     - 0.02267
     - -28.77
     - 9.835
     - 9.905
     - 16.5
     - 16.31
     - 30.97
     - 31.32
     - 12.77
     - 11.8
     - 14.52
     - ran
   * - ss_hot
     - 4.9
     - 0.008982
     - -27.82
     - 8.184
     - 8.274
     - 14.66
     - 14.37
     - 25.1
     - 25.42
     - 16.73
     - 15.78
     - 12.62
     - ran
   * - tt
     - 4.9
     - 0.01465
     - -26.58
     - 11.25
     - 11.3
     - 17.13
     - 16.97
     - 33.04
     - 33.33
     - 12.72
     - 11.91
     - 12.65
     - ran

Rows as signoff judged them:

- model_error, met on the schematic: 0.0226684 dB (at most 0.5) at ss_cold; 5 values from 0.0089817 to 0.022668
- im3, met on the schematic: -25.4264 dBc (at most -25) at ff_cold; 5 values from -28.771 to -25.426

Model against transistors at 2.25 and 2.75 V
--------------------------------------------

The model bench at tt, ss_hot and ff_cold with the supply moved to 2.25 and 2.75 V. Each run fits the model at the corner's own supply (the column Fit supply) with its supply terms from staircases at the other two of 2.25, 2.5 and 2.75 V, all below compression, then runs the fitted model and the transistors, the latter with the p1db bench's deck, at the moved supply. Each figure is read at its own P1dB, the supply current as its mean there.

``make model-supply`` ran ``signoff sim signoff/pa.toml model --corner tt,ss_hot,ff_cold --at vdd=2.25,2.75 -j 2 --out build/sweeps/model-supply`` on commit 4d7cee9, starting 2026-12-23 08:58 UTC, with pa_rf extracted, pa_bias extracted, pa_gate schematic. It took 18.0 minutes and signoff exited with 0.

.. list-table::
   :header-rows: 1

   * - Run
     - Minutes
     - Fit supply (V)
     - P1dB out (dBm) transistors
     - model
     - difference
     - PAE (%) transistors
     - model
     - difference
     - Supply current (mA) transistors
     - model
     - difference
     - error_db
     - Result
   * - ff_cold_vdd_2.25
     - 5.9
     - 2.75
     - 11.63
     - 11.76
     - +0.128
     - 37.07
     - 38.16
     - +1.086
     - 17.14
     - 17.17
     - +0.024
     - 0.07069
     - ran
   * - ff_cold_vdd_2.75
     - 5.8
     - 2.75
     - 13.59
     - 13.74
     - +0.159
     - 38.4
     - 40.12
     - +1.719
     - 21.26
     - 21.11
     - -0.147
     - 0.0708
     - ran
   * - ss_hot_vdd_2.25
     - 6.0
     - 2.25
     - 8.157
     - 8.051
     - -0.106
     - 25.04
     - 24.88
     - -0.153
     - 11.12
     - 10.89
     - -0.230
     - 0.1208
     - ran
   * - ss_hot_vdd_2.75
     - 6.1
     - 2.25
     - 10.3
     - 10.02
     - -0.279
     - 26.98
     - 26.82
     - -0.161
     - 13.88
     - 13.04
     - -0.837
     - 0.2804
     - ran
   * - tt_vdd_2.25
     - 6.0
     - 2.5
     - 10.15
     - 10.02
     - -0.127
     - 32.04
     - 31.67
     - -0.372
     - 13.99
     - 13.73
     - -0.250
     - 0.1261
     - ran
   * - tt_vdd_2.75
     - 5.9
     - 2.5
     - 12.17
     - 11.98
     - -0.182
     - 33.68
     - 33.74
     - +0.062
     - 17.36
     - 16.6
     - -0.761
     - 0.1824
     - ran

The largest P1dB difference is -0.279 dB (ss_hot_vdd_2.75), outside the aim of 0.25 dB.

Rows as signoff judged them:

- model_error, met on the schematic: 0.280353 dB (at most 0.5) at ss_hot vdd=2.75; 6 values from 0.07069 to 0.28035
- im3, met on the schematic: -25.1896 dBc (at most -25) at ff_cold vdd=2.75; 6 values from -28.855 to -25.19
