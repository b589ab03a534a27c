Sweeps outside CI
=================

These runs are too long for CI and are started by hand with ``make TARGET``. Each section below is written by
sweeps/sweep.py from the run it names, failures included, and is replaced when the target runs again. Every figure
comes from the schematic netlists (the xschem cells with estimated wire loads) in ngspice. A run time is the wall
time of one ngspice run and its measurement, from the files of its run folder, with up to the target's number of
runs in parallel.

P1dB bench at the typical corner
--------------------------------

The CI plan of the p1db bench at tt alone, for its figures and its run time.

``make p1db-tt`` ran ``signoff sim sweeps/pa_sweeps.toml p1db --corner tt -j 2 --out build/sweeps/p1db-tt --schematic`` on commit 4b917a1 with uncommitted changes, starting 2026-12-22 05:56 UTC, with pa_rf schematic, pa_bias schematic, pa_gate schematic. It took 2.5 minutes and signoff exited with 0.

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
     - 2.4
     - 10.3
     - -3.391
     - 28.09
     - 5.446
     - 1.129 (q1a)
     - 2.682 (m1)
     - 3.775
     - 0.1407
     - 0.3418
     - ran
   * - tt_vdd_2.75
     - 2.3
     - 11.05
     - -2.773
     - 28.2
     - 5.752
     - 1.209 (q1a)
     - 3.005 (m1)
     - 4.174
     - 0.1478
     - 0.363
     - ran

Rows as signoff judged them:

- op1db, met on the schematic: 10.3029 dBm (at least 8) at tt
- pae, met on the schematic: 28.0937 % (at least 15) at tt
- icc_ratio, met on the schematic: 5.44617 (at least 3) at tt
- vce_peak, met on the schematic: 1.20889 V (at most 1.5) at tt vdd=2.75
- vce_peak_fast, met on the schematic: 1.1295 V (at most 1.5) at tt
- vds_peak, met on the schematic: 3.00524 V (at most 3.3) at tt vdd=2.75
- vds_peak_fast, met on the schematic: 2.68222 V (at most 3.3) at tt

Deep drive to +5 dBm
--------------------

The p1db bench with its top step raised to +5 dBm available, at every corner.

``make deepdrive`` ran ``signoff sim sweeps/pa_sweeps.toml p1db --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at ptop=5 -j 2 --out build/sweeps/deepdrive --schematic`` on commit 4b917a1 with uncommitted changes, starting 2026-12-22 06:03 UTC, with pa_rf schematic, pa_bias schematic, pa_gate schematic. It took 14.7 minutes and signoff exited with 1.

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
     - 3.3
     - 12.63
     - -2.011
     - 31.92
     - 7.334
     - 1.232 (q1a)
     - 3.23 (m1)
     - 4.417
     - 0.1371
     - 0.353
     - ran
   * - ff_cold_ptop_5.0_vdd_2.75
     - 3.0
     - 12.63
     - -2.011
     - 31.92
     - 7.334
     - 1.232 (q1a)
     - 3.23 (m1)
     - 4.417
     - 0.1371
     - 0.353
     - ran
   * - ff_hot_ptop_5.0
     - 2.6
     - 11.35
     - -2.409
     - 28.15
     - 5.469
     - 1.223 (q4)
     - 3.028 (m1)
     - 4.208
     - 0.1365
     - 0.3751
     - ran
   * - ff_hot_ptop_5.0_vdd_2.75
     - 2.6
     - 11.35
     - -2.409
     - 28.15
     - 5.469
     - 1.223 (q4)
     - 3.028 (m1)
     - 4.208
     - 0.1365
     - 0.3751
     - ran
   * - ss_cold_ptop_5.0
     - 3.1
     - 9.165
     - -4.321
     - 27.59
     - 5.389
     - 1.041 (q1a)
     - 2.37 (mninv)
     - 3.356
     - 0.1399
     - 0.3137
     - ran
   * - ss_cold_ptop_5.0_vdd_2.75
     - 3.3
     - 10.68
     - -3.103
     - 27.71
     - 5.972
     - 1.193 (q1a)
     - 2.89 (m1)
     - 4.051
     - 0.1646
     - 0.3502
     - ran
   * - ss_hot_ptop_5.0
     - 2.8
     - 7.528
     - -4.476
     - 22.2
     - 4.262
     - 1.028 (q1a)
     - 2.345 (mninv)
     - 3.168
     - 0.1448
     - 0.3302
     - ran
   * - ss_hot_ptop_5.0_vdd_2.75
     - 2.7
     - 9.149
     - -3.153
     - 22.71
     - 4.786
     - 1.189 (q1a)
     - 2.863 (mninv)
     - 3.838
     - 0.1752
     - 0.3718
     - ran
   * - tt_ptop_5.0
     - 2.6
     - 10.3
     - -3.391
     - 28.09
     - 5.446
     - 1.129 (q1a)
     - 2.682 (m1)
     - 3.775
     - 0.1407
     - 0.3418
     - ran
   * - tt_ptop_5.0_vdd_2.75
     - 2.8
     - 11.05
     - -2.773
     - 28.2
     - 5.752
     - 1.209 (q1a)
     - 3.005 (m1)
     - 4.174
     - 0.1478
     - 0.363
     - ran

Rows as signoff judged them:

- op1db, missed on the schematic: 7.52822 dBm (at least 8) at ss_hot ptop=5.0; 5 values from 7.5282 to 12.627, 1 outside
- pae, met on the schematic: 22.2018 % (at least 15) at ss_hot ptop=5.0; 5 values from 22.202 to 31.922
- icc_ratio, met on the schematic: 4.2616 (at least 3) at ss_hot ptop=5.0; 5 values from 4.2616 to 7.334
- vce_peak, met on the schematic: 1.23235 V (at most 1.5) at ff_cold ptop=5.0 vdd=2.75; 5 values from 1.1889 to 1.2324
- vce_peak_fast, met on the schematic: 1.23235 V (at most 1.5) at ff_cold ptop=5.0; 5 values from 1.0276 to 1.2324
- vds_peak, met on the schematic: 3.22984 V (at most 3.3) at ff_cold ptop=5.0 vdd=2.75; 5 values from 2.8633 to 3.2298
- vds_peak_fast, met on the schematic: 3.22984 V (at most 3.3) at ff_cold ptop=5.0; 5 values from 2.3453 to 3.2298

Drive up and down
-----------------

The p1db bench driven up to its top step and back down, each step held until it settles. The settled supply current of each step on the way down must lie within 2 % of the way up.

``make updown`` ran ``signoff sim sweeps/pa_sweeps.toml updown --corner tt,ss_cold,ff_hot --at sweepdown=1 -j 1 --out build/sweeps/updown --schematic`` on commit 4b917a1 with uncommitted changes, starting 2026-12-22 06:03 UTC, with pa_rf schematic, pa_bias schematic, pa_gate schematic. It took 13.6 minutes and signoff exited with 1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Minutes
     - updown_max_pct
     - Result
   * - ff_hot_sweepdown_1.0
     - 4.2
     - 2.322
     - ran
   * - ss_cold_sweepdown_1.0
     - 9.4
     - 1.178
     - ran
   * - tt_sweepdown_1.0
     - 9.4
     - 2.027
     - ran

Steps at ff_hot_sweepdown_1.0:

.. list-table::
   :header-rows: 1

   * - Drive
     - Up
     - Down
     - Moved
   * - 2.00 dBm
     - 20.6065 mA
     - 20.6060 mA
     - 0.002 %
   * - 1.00 dBm
     - 20.0141 mA
     - 20.0149 mA
     - 0.004 %
   * - 0.00 dBm
     - 19.3553 mA
     - 19.3483 mA
     - 0.036 %
   * - -1.00 dBm
     - 18.5880 mA
     - 18.5756 mA
     - 0.067 %
   * - -2.00 dBm
     - 17.6997 mA
     - 17.6777 mA
     - 0.124 %
   * - -3.00 dBm
     - 16.6859 mA
     - 16.6508 mA
     - 0.210 %
   * - -4.00 dBm
     - 15.5327 mA
     - 15.4751 mA
     - 0.371 %
   * - -5.00 dBm
     - 14.2347 mA
     - 14.1614 mA
     - 0.515 %
   * - -6.00 dBm
     - 12.8709 mA
     - 12.7964 mA
     - 0.579 %
   * - -7.00 dBm
     - 11.6083 mA
     - 11.5494 mA
     - 0.508 %
   * - -8.00 dBm
     - 10.4888 mA
     - 10.4391 mA
     - 0.474 %
   * - -9.00 dBm
     - 9.5071 mA
     - 9.4642 mA
     - 0.451 %
   * - -10.00 dBm
     - 8.6487 mA
     - 8.6113 mA
     - 0.432 %
   * - -11.00 dBm
     - 7.8982 mA
     - 7.8664 mA
     - 0.403 %
   * - -12.00 dBm
     - 7.2118 mA
     - 7.2160 mA
     - 0.058 %
   * - -15.00 dBm
     - 5.5367 mA
     - 5.6652 mA
     - 2.322 %
   * - -20.00 dBm
     - 4.0071 mA
     - 4.0549 mA
     - 1.193 %
   * - -25.00 dBm
     - 3.4354 mA
     - 3.4677 mA
     - 0.941 %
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
   * - 2.00 dBm
     - 15.9505 mA
     - 15.9451 mA
     - 0.034 %
   * - 1.00 dBm
     - 15.5950 mA
     - 15.5868 mA
     - 0.053 %
   * - 0.00 dBm
     - 15.2102 mA
     - 15.1946 mA
     - 0.103 %
   * - -1.00 dBm
     - 14.7815 mA
     - 14.7706 mA
     - 0.073 %
   * - -2.00 dBm
     - 14.3387 mA
     - 14.3074 mA
     - 0.218 %
   * - -3.00 dBm
     - 13.7933 mA
     - 13.7646 mA
     - 0.208 %
   * - -4.00 dBm
     - 13.1830 mA
     - 13.1364 mA
     - 0.354 %
   * - -5.00 dBm
     - 12.4618 mA
     - 12.3980 mA
     - 0.512 %
   * - -6.00 dBm
     - 11.6301 mA
     - 11.5470 mA
     - 0.715 %
   * - -7.00 dBm
     - 10.6704 mA
     - 10.5677 mA
     - 0.962 %
   * - -8.00 dBm
     - 9.6550 mA
     - 9.5625 mA
     - 0.958 %
   * - -9.00 dBm
     - 8.7378 mA
     - 8.6499 mA
     - 1.006 %
   * - -10.00 dBm
     - 7.9250 mA
     - 7.8462 mA
     - 0.995 %
   * - -11.00 dBm
     - 7.2001 mA
     - 7.1372 mA
     - 0.874 %
   * - -12.00 dBm
     - 6.5419 mA
     - 6.5130 mA
     - 0.442 %
   * - -15.00 dBm
     - 4.9175 mA
     - 4.9755 mA
     - 1.178 %
   * - -20.00 dBm
     - 3.3570 mA
     - 3.3795 mA
     - 0.669 %
   * - -25.00 dBm
     - 2.7166 mA
     - 2.7280 mA
     - 0.421 %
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
   * - 2.00 dBm
     - 18.2207 mA
     - 18.2185 mA
     - 0.012 %
   * - 1.00 dBm
     - 17.7882 mA
     - 17.7844 mA
     - 0.021 %
   * - 0.00 dBm
     - 17.2655 mA
     - 17.2581 mA
     - 0.043 %
   * - -1.00 dBm
     - 16.7008 mA
     - 16.6871 mA
     - 0.082 %
   * - -2.00 dBm
     - 16.0265 mA
     - 16.0015 mA
     - 0.156 %
   * - -3.00 dBm
     - 15.2715 mA
     - 15.2274 mA
     - 0.289 %
   * - -4.00 dBm
     - 14.3929 mA
     - 14.3414 mA
     - 0.358 %
   * - -5.00 dBm
     - 13.3954 mA
     - 13.3121 mA
     - 0.622 %
   * - -6.00 dBm
     - 12.2608 mA
     - 12.1689 mA
     - 0.749 %
   * - -7.00 dBm
     - 11.0887 mA
     - 10.9982 mA
     - 0.816 %
   * - -8.00 dBm
     - 10.0215 mA
     - 9.9460 mA
     - 0.753 %
   * - -9.00 dBm
     - 9.0766 mA
     - 9.0112 mA
     - 0.721 %
   * - -10.00 dBm
     - 8.2447 mA
     - 8.1873 mA
     - 0.696 %
   * - -11.00 dBm
     - 7.5124 mA
     - 7.4633 mA
     - 0.653 %
   * - -12.00 dBm
     - 6.8360 mA
     - 6.8269 mA
     - 0.133 %
   * - -15.00 dBm
     - 5.1789 mA
     - 5.2839 mA
     - 2.027 %
   * - -20.00 dBm
     - 3.6403 mA
     - 3.6784 mA
     - 1.048 %
   * - -25.00 dBm
     - 3.0351 mA
     - 3.0594 mA
     - 0.800 %
   * - no RF
     - 2.7410 mA
     - 2.7410 mA
     - 0.000 %

Rows as signoff judged them:

- updown, missed on the schematic: 2.32214 % (at most 2) at ff_hot sweepdown=1.0; 3 values from 1.1777 to 2.3221, 2 outside

Quiescent power over mismatch
-----------------------------

The idle bench at tt over fixed-seed mismatch samples.

``make mismatch`` ran ``signoff sim sweeps/pa_sweeps.toml idle --corner tt -j 3 --out build/sweeps/mismatch --samples 300`` on commit c1a1357 with uncommitted changes, starting 2026-12-22 04:44 UTC, with pa_rf schematic, pa_bias schematic, pa_gate schematic. It took 13.1 minutes and signoff exited with 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Highest
     - Tail
   * - Quiescent power pq_mw
     - 7.069 mW
     - 0.6013 mW
     - 9.116 mW (tt_sample_161)
     - 21 over 8 mW
   * - Q1 idle current iq1_ma
     - 2.383 mA
     - 0.2396 mA
     - 3.196 mA
     - 

300 of 300 samples gave a figure. The nominal tt run gave 7.094 mW. One sample took 0.13 minutes on average.

Rows as signoff judged them:

- pq, met on the schematic: 7.09392 mW (at most 8) at tt
- pq_mismatch, missed on the schematic: 9.1164 mW (at most 8) at tt sample 161; 300 values from 5.4477 to 9.1164, 21 outside
- idle_supply, met on the schematic: 3.87729 % (at most 10) at tt

Crossings of the ranges
-----------------------

Each block's shortest benches, once at each crossing of the specification's ranges: ss at 2.75 V and ff at 2.25 V, each at -20 and 85 C (ss_high_cold, ss_high_hot, ff_low_cold, ff_low_hot), ss transistors with bcs passives at 2.25 V and 85 C (ss_bcs_passives), and ff transistors with wcs passives at 2.75 V and -20 C (ff_wcs_passives). The RF path (pa_rf) runs sparam, its shortest bench, and tone, the driver's main function. The bias (pa_bias) runs idle, which starts it from power-down and sweeps the supply, and loopgain. The cascode gate and the enable (pa_gate) run settle, which enables the driver twice around a burst at the top drive step.

``make crossings`` ran ``signoff sim sweeps/pa_sweeps.toml sparam tone idle loopgain settle --corner ss_high_cold,ss_high_hot,ff_low_cold,ff_low_hot,ss_bcs_passives,ff_wcs_passives --samples 0 -j 2 --out build/sweeps/crossings`` on commit 4b917a1 with uncommitted changes, starting 2026-12-22 05:07 UTC, with pa_rf schematic, pa_bias schematic, pa_gate schematic. It took 5.5 minutes and signoff exited with 1.

Bench tone:

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_db
     - Result
   * - ff_low_cold
     - 18.1
     - ran
   * - ff_low_hot
     - 16.83
     - ran
   * - ff_wcs_passives
     - 18.03
     - ran
   * - ss_bcs_passives
     - 14.24
     - ran
   * - ss_high_cold
     - 16.52
     - ran
   * - ss_high_hot
     - 14.35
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
     - 18.1
     - 1.346
     - 1.001
     - 1.346
     - 1
     - ran
   * - ff_low_hot
     - 16.75
     - 1.626
     - 1.001
     - 1.52
     - 1
     - ran
   * - ff_wcs_passives
     - 18.24
     - 1.231
     - 1.001
     - 1.231
     - 1
     - ran
   * - ss_bcs_passives
     - 14.41
     - 2.002
     - 1.001
     - 1.561
     - 1
     - ran
   * - ss_high_cold
     - 16.83
     - 1.357
     - 1.001
     - 1.357
     - 1
     - ran
   * - ss_high_hot
     - 14.68
     - 1.874
     - 1.001
     - 1.531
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
     - Result
   * - ff_low_cold
     - 6.138
     - 2.291
     - 0.9606
     - 4.126
     - ran
   * - ff_low_hot
     - 6.961
     - 2.654
     - 0.8604
     - 3.593
     - ran
   * - ff_wcs_passives
     - 7.443
     - 2.25
     - 1.081
     - 3.981
     - ran
   * - ss_bcs_passives
     - 6.143
     - 2.297
     - 0.8879
     - 3.686
     - ran
   * - ss_high_cold
     - 7.063
     - 2.121
     - 1.034
     - 4.205
     - ran
   * - ss_high_hot
     - 7.463
     - 2.262
     - 1.075
     - 3.561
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
     - 87.76
     - 0.002231
     - ran
   * - ff_low_hot
     - 
     - 
     - failed (below)
   * - ff_wcs_passives
     - 152.7
     - 0.002171
     - ran
   * - ss_bcs_passives
     - 
     - 
     - failed (below)
   * - ss_high_cold
     - 222.2
     - 0.002318
     - ran
   * - ss_high_hot
     - 
     - 
     - failed (below)

Failures:

- settle at ff_low_hot: doAnalyses: TRAN:  Timestep too small; time = 1.24599e-06, timestep = 1.25e-22: trouble with xdut.xrf.xq1a:npn13g2_nx_vbic-instance q.xdut.xrf.xq1a.qnpn13g2; Error: incomplete or empty netlist
- settle at ss_bcs_passives: doAnalyses: TRAN:  Timestep too small; time = 1.24765e-06, timestep = 1.25e-22: trouble with xdut.xbias.xq3:npn13g2_nx_vbic-instance q.xdut.xbias.xq3.qnpn13g2; Error: incomplete or empty netlist
- settle at ss_high_hot: doAnalyses: TRAN:  Timestep too small; time = 1.21896e-06, timestep = 1.25e-22: trouble with xdut.xrf.xq1a:npn13g2_nx_vbic-instance q.xdut.xrf.xq1a.qnpn13g2; Error: incomplete or empty netlist

Rows as signoff judged them:

- function_tt, met on the schematic: 14.2364 dB (at least 14) at ss_bcs_passives; 6 values from 14.236 to 18.101
- function, met on the schematic: 14.2364 dB (at least 14) at ss_bcs_passives; 6 values from 14.236 to 18.101
- gain, met on the schematic: 14.4148 dB (at least 14) at ss_bcs_passives; 6 values from 14.415 to 18.24
- k_min, met on the schematic: 1.23079 (at least 1) at ff_wcs_passives; 6 values from 1.2308 to 2.0021
- mu_min, met on the schematic: 1.00065 (at least 1) at ff_wcs_passives; 6 values from 1.0007 to 1.0008
- pq, met on the schematic: 7.46346 mW (at most 8) at ss_high_hot; 6 values from 6.1376 to 7.4635
- settle, not measured: 3 of 6 runs gave no value: at ss_high_hot, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.21896e-06, timestep = 1.25e-22: trouble with xdut.xrf.xq1a:npn13g2_nx_vbic-instance q.xdut.xrf.xq1a.qnpn13g2, tran simulation(s) aborted and 1 more; see build/sweeps/crossings/spec/settle/ss_high_hot/run.log
- loop_gain, met on the schematic: 0.1970871 (at most 0.8) at ff_low_hot; 6 values from 0.1494 to 0.19709
- idle_supply, met on the schematic: 4.2055 % (at most 10) at ss_high_cold; 6 values from 3.5605 to 4.2055
- k_min_wide, met on the schematic: 1.23077 (at least 1) at ff_wcs_passives; 6 values from 1.2308 to 1.5614
- mu_min_wide, met on the schematic: 1 (at least 1) at ss_high_cold; 6 values from 1 to 1
