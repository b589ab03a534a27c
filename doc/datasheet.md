# pa_driver datasheet

pa_driver is a 2.44 GHz transmit driver for a wearable radio on IHP SG13G2. One common-emitter npn13G2 stage (Q1,
eight Nx=5 units with emitter ballast) sits under a common-gate sg13_hv_nmos cascode (M1, 0.77 mm), and drives a
50 ohm load through an off-chip high-pass L-section that presents about 93 ohm to the drain. An adaptive
current-mirror bias senses Q1's current in a 1/40 replica (Q2) and raises Q1's base drive with the RF drive, so the
driver idles at about 7 mW and draws more current only while it delivers power. The IP has no logic: pd drives one
inverter in pa_gate.

The driver is three leaf cells. pa_rf (Q1, Q2, M1, the input coupling and the output stabiliser) and pa_bias (the
mirror, the stack replicas and the follower) are drawn; pa_gate (the cascode gate divider, its bypass, the supply
decoupling and the pd inverter) is a schematic. A Verilog-A model (model/pa_driver.va) is fitted to the transistors
at every corner for system simulation.

| pa_rf layout | pa_bias layout |
|---|---|
| ![pa_rf](../layout/pa_rf.png) | ![pa_bias](../layout/pa_bias.png) |

## Ports

| Pin | Direction | Description |
|---|---|---|
| rfin | input | RF input, DC-blocked inside. Matched to 50 ohm by an 8.6 nH series inductor on the board |
| rfout | output | Drain of M1. Fed from the supply through a 3.2 nH choke, and coupled to the load through 1.45 pF |
| vdd | supply | 2.25 to 2.75 V. Carries RF current, because the cascode gate bypass and the decoupling return to it |
| vss | ground | Three pads side by side, each bonded to the board ground (0.15 nH and 0.05 ohm a wire, neighbouring wires coupled with k = 0.4) |
| iref | input | 50 uA reference current, sunk into the pin from a source on vdd |
| pd | input | Power-down, active high, 0 to vdd |

## Conditions

Every figure below is taken with the board network of the testbenches: a 50 ohm source and load, the input and
output networks above with inductors at Q 15 and capacitors at Q 50 at 2.44 GHz, a 0.15 nH bond wire in the vdd pin
and three coupled bond wires on the vss pads. The large-signal figures (P1dB, PAE, supply current and peak
voltages) come from transients at a 10 ps maximum step, reltol 1e-3 and gear integration. The npn13G2 model does
not converge with the step once a device saturates, as Q1 and Q2 do near P1dB, so a finer step reads a lower
output. At ss_hot P1dB sits at the 8 dBm limit with a 2 ps step and fails it with a 0.5 ps step. The stability
factors are taken with lossless networks. Power is the power available from the source or delivered into the 50 ohm
load.

| Corner | Process | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | tt | 2.5 V | 27 C | typical |
| ss_cold | ss | 2.25 V | -20 C | wcs |
| ss_hot | ss | 2.25 V | 85 C | wcs |
| ff_cold | ff | 2.75 V | -20 C | bcs |
| ff_hot | ff | 2.75 V | 85 C | bcs |

## Results by corner

The limits are the specification's. The sign-off (`signoff run signoff/pa.toml`) judges each row at its own
corners, and the runs below hold every row at every corner. On the extracted core every row of the specification
is met at its own corners. The two own rows of the bias loop's range (sense_headroom, sense_vce) are missed and
stand on the pending list (see Open items). Note that the quiescent power, bounded at the typical corner, reaches
9.1 mW at ff_hot, where the supply is 2.75 V.

The schematic column differs from the extracted one under drive. At ss_hot the schematics lose gain from the first
drive step and compress 1 dB at 2.1 dBm, where the extracted core expands by 0.3 dB first and reaches 8.16 dBm; the
design notes give the figures ("P1dB at ss_hot rests on the drawn core's gain expansion"). The mismatch samples
of the two netlists are different draws, because the extraction renumbers the devices, so the schematic's tt
samples reach 8.2 mW where the extracted core's reach 7.2 mW. A sample whose run stopped is counted in its cell.
The runs below read Q2's current in p1db before that reading was mended (design notes, "The bias loop saturates
below P1dB"). Where Q2 takes all of Ia, as it does at every corner here, the old reading and the new one both give
1.0.

<!-- results by corner: written by plots/table.py from the runs it names; do not edit by hand -->
Each value is the worst at that corner over its samples and supply points. The extracted netlists are pa_rf and pa_bias extracted by Magic (capacitance only) with pa_gate as schematic, and the schematic netlists are the three xschem cells. The runs hold every row at every corner, so a value marked * lies outside the row's own corners and is not judged against its limit.

The model column gives what the fitted model itself delivers on the model bench's drive staircase (gain at -20 dBm, P1dB, PAE and supply current ratio at its own P1dB), with the model's agreement and its two-tone IM3.

'not run' marks a column whose run folder is absent, 'no value' a row whose bench ran but gave no value at the corner (its run.log tells why), and 'n/a' a row whose bench the run left out or that the model has no figure for. This table is generated by plots/table.py from these runs:

- Schematic: `make datasheet-schematic`, which ran `signoff sim signoff/pa.toml p1db tone sparam idle settle loopgain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic -j 3 --out build/sweeps/datasheet-schematic` on commit 1ce5617.
- Extracted: `make datasheet-extracted`, which ran `signoff sim signoff/pa.toml p1db tone sparam idle settle loopgain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4 --out build/sweeps/datasheet-extracted` on commit f7558b5.
- Model: `make datasheet-model`, which ran `signoff sim signoff/pa.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3 --out build/sweeps/datasheet-model` on commit 3f267d4.

| Row | Limit | tt schematic | tt extracted | tt model | ss_cold schematic | ss_cold extracted | ss_cold model | ss_hot schematic | ss_hot extracted | ss_hot model | ff_cold schematic | ff_cold extracted | ff_cold model | ff_hot schematic | ff_hot extracted | ff_hot model |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Gain of a -20 dBm tone at 2.44 GHz, whole driver in transient, typical corner (function_tt) | at least 14 dB | 16.05 | 17.16 | 16.97 | 15.7 * | 16.49 * | 16.31 * | 14.018 * | 14.56 * | 14.37 * | 17.24 * | 18.87 * | 18.69 * | 16.33 * | 17.74 * | 17.56 * |
| Gain of a -20 dBm tone at 2.44 GHz, whole driver in transient (function) | at least 14 dB | 16.05 | 17.16 | 16.97 | 15.7 | 16.49 | 16.31 | 14.018 | 14.56 | 14.37 | 17.24 | 18.87 | 18.69 | 16.33 | 17.74 | 17.56 |
| Small-signal gain S21 at 2.44 GHz (gain) | at least 14 dB | 16.7 | 17.49 | n/a | 16.63 | 16.98 | n/a | 14.84 | 15.05 | n/a | 17.81 | 19.12 | n/a | 16.68 | 17.88 | n/a |
| Rollett K, least value from 0.5 to 10 GHz, above 1 (k_min) | at least 1 | 1.777 | 1.633 | n/a | 1.74 | 1.653 | n/a | 2.437 | 2.137 | n/a | 1.507 | 1.135 | n/a | 1.862 | 1.433 | n/a |
| Stability factor mu, least value from 0.5 to 10 GHz, above 1 (mu_min) | at least 1 | 1.00059 | 1.00057 | n/a | 1.00057 | 1.00055 | n/a | 1.0006 | 1.00058 | n/a | 1.00059 | 1.00058 | n/a | 1.00061 | 1.0006 | n/a |
| Output power at 1 dB compression into 50 ohms (op1db) | at least 8 dBm | 9.162 | 11.23 | 11.3 | 7.443 | 9.812 | 9.905 | 2.074 | 8.157 | 8.274 | 12.4 | 13.59 | 13.61 | 11.18 | 12.42 | 12.47 |
| Power-added efficiency at P1dB (pae) | at least 15 % | 24.75 | 33 | 33.33 | 22.44 | 30.92 | 31.32 | 11.22 | 25.04 | 25.42 | 32.67 | 38.4 | 38.64 | 28.02 | 34.27 | 34.56 |
| Supply current at P1dB drive over the no-RF supply current (icc_ratio) | at least 3 | 4.681 | 5.585 | 5.671 | 4.415 | 5.451 | 5.556 | 2.52 | 4.267 | 4.345 | 6.647 | 7.372 | 7.476 | 5.152 | 5.549 | 5.613 |
| Peak npn13G2 collector-emitter voltage at P1dB drive, 2.75 V supply (vce_peak) | at most 1.5 V | 1.37 | 1.375 | n/a | 1.328 | 1.349 | n/a | 1.324 | 1.363 | n/a | 1.409 * | 1.424 * | n/a | 1.415 * | 1.405 * | n/a |
| Peak npn13G2 collector-emitter voltage at P1dB drive, fast corners at their own 2.75 V supply (vce_peak_fast) | at most 1.5 V | 1.264 * | 1.262 * | n/a | 1.128 * | 1.126 * | n/a | 1.101 * | 1.125 * | n/a | 1.409 | 1.424 | n/a | 1.415 | 1.405 | n/a |
| Peak sg13_hv_nmos drain-source voltage at P1dB drive, 2.75 V supply (vds_peak) | at most 3.3 V | 2.806 | 3.009 | n/a | 2.786 | 2.941 | n/a | 2.779 | 2.823 | n/a | 3.117 * | 3.2931 * | n/a | 2.937 * | 3.055 * | n/a |
| Peak sg13_hv_nmos drain-source voltage at P1dB drive, fast corners at their own 2.75 V supply (vds_peak_fast) | at most 3.3 V | 2.557 * | 2.74 * | n/a | 2.298 * | 2.384 * | n/a | 2.279 * | 2.304 * | n/a | 3.117 | 3.2931 | n/a | 2.937 | 3.055 | n/a |
| Quiescent power with no RF, reference current included (pq) | at most 8 mW | 7.155 | 7.155 | n/a | 5.637 * | 5.637 * | n/a | 5.979 * | 5.979 * | n/a | 8.0729 * | 8.0729 * | n/a | 9.131 * | 9.131 * | n/a |
| Quiescent power with no RF over fixed-seed mismatch samples, typical corner (pq_mismatch) | at most 8 mW | 8.202 (highest of 8) | 7.198 (highest of 8) | n/a | 6.377 (highest of 8) * | 5.661 (highest of 8) * | n/a | 6.737 (highest of 5, 3 of 8 samples failed) * | 6.014 (highest of 8) * | n/a | 9.311 (highest of 8) * | 8.121 (highest of 8) * | n/a | 10.65 (highest of 7, 1 of 8 samples failed) * | 8.773 (highest of 6, 2 of 8 samples failed) * | n/a |
| Bias settled within 2% after the power-down pin is released (settle) | at most 1000 ns | 107.9 | 107.7 | n/a | 245.1 | 245.8 | n/a | 231.2 | 232.8 | n/a | 126.7 | 129.6 | n/a | 126.9 | 130.1 | n/a |
| Model against transistors, output power at P1dB drive (model_error) | at most 0.5 dB | n/a | n/a | 0.01465 | n/a | n/a | 0.02267 | n/a | n/a | 0.008982 | n/a | n/a | 0.0102 | n/a | n/a | 0.01284 |
| Two-tone IM3 at 2 dBm output per tone, from the model (im3) | at most -25 dBc | n/a | n/a | -26.58 | n/a | n/a | -28.77 | n/a | n/a | -27.82 | n/a | n/a | -25.43 | n/a | n/a | -25.97 |
| Peak gain of the bias loop, broken at q, over Q2's current from zero to Ia (DC, no drive) (loop_gain) | at most 0.8 | 0.1614 | 0.1614 | n/a | 0.1422 | 0.1422 | n/a | 0.1514 | 0.1514 | n/a | 0.1606 | 0.1606 | n/a | 0.1879 | 0.1879 | n/a |
| Spread of Q1's idle current over 2.25, 2.5 and 2.75 V supply, against its value at 2.5 V (idle_supply) | at most 10 % | 4.248 | 4.248 | n/a | 4.495 | 4.495 | n/a | 3.89 | 3.89 | n/a | 4.615 | 4.615 | n/a | 4.254 | 4.254 | n/a |
| Rollett K with lossless networks, least value from 50 MHz to 20 GHz (k_min_wide) | at least 1 | 1.777 | 1.57 | n/a | 1.74 | 1.581 | n/a | 2.437 | 1.534 | n/a | 1.507 | 1.135 | n/a | 1.862 | 1.433 | n/a |
| Stability factor mu with lossless networks, least value from 50 MHz to 20 GHz (mu_min_wide) | at least 1 | 1.0000042 | 1.0000042 | n/a | 1.0000042 | 1.0000042 | n/a | 1.0000042 | 1.0000042 | n/a | 1.0000042 | 1.0000042 | n/a | 1.0000042 | 1.0000042 | n/a |
| Q2's collector current over Ia, largest cycle mean over the settled window of the P1dB drive step (sense_headroom) | at most 0.8 | 1 | 1 | n/a | 1 | 1 | n/a | 0.9995 | 1 | n/a | 1 | 1 | n/a | 0.9999 | 1 | n/a |
| Least Vce of Q2 over the P1dB drive step (sense_vce) | at least 0.3 V | 0.06119 | 0.05501 | n/a | 0.07091 | 0.06557 | n/a | 0.253 | 0.07702 | n/a | 0.04535 | 0.0384 | n/a | 0.05137 | 0.04782 | n/a |
| Supply current back within 2 % of its final no-RF value after the last drive step of p1db (recover) | at most 1000 ns | 135.5 | 149.7 | n/a | 157.3 | 170.1 | n/a | 146.9 | 160.9 | n/a | 111.4 | 124.5 | n/a | 117.2 | 132.5 | n/a |
| Highest Vce of an npn13G2 carrying more than 1 uA, from the enable after a settled power-down (vce_enable) | at most 1.5 V | 1.051 | 1.051 | n/a | 1.118 | 1.118 | n/a | 1.009 | 1.01 | n/a | 1.175 | 1.175 | n/a | 1.227 | 1.227 | n/a |
<!-- end of results by corner -->

## Curves

The curves come from the runs of `make datasheet-extracted` (extracted core) and `make mismatch`, and each picture
names its run and commit in its caption. They are drawn by `make plots`.

![Gain and PAE against output power](plots/gain_pae.png)

![Supply current against output power](plots/supply_current.png)

![AM-PM against output power](plots/am_pm.png)

![K and mu against frequency](plots/stability.png)

![Quiescent power over the mismatch samples of make mismatch](plots/quiescent_power.png)

## Behavioural model

The model (module pa_driver_va, built by `make` into build/model/pa_driver.osdi) has the driver's six pins in the
order of spice/pa_driver.spice and works at the carrier f0. Its equations, with A the envelope of the input voltage
at rfin, taken from the input and its quadrature at f0:

- input admittance g11(A) + j w c11(A), each a polynomial of third order in A, held beyond the largest fitted
  envelope amax;
- forward transadmittance gm (1 + s1 a + s2 a^2) / (1 + (A / asat)^(2s))^(1/2s) with a = min(A, amax) and a stated
  knee order s = 2.5, at the angle theta21 + phimax y / (1 + y) + phi2 (a / amax)^2 with y = (A / aphi)^2 (AM-AM
  and AM-PM);
- a share of the forward current, moving from its small-drive to its large-drive value about a31, returned through
  the vdd pin;
- small-signal reverse, output and supply-pin admittances, the last as a decoupling capacitance with its series
  resistance;
- supply current iq + irect u / (1 + u^k)^(1/k) at rfout with u = (Ac / arect)^n, where Ac = A / (1 + (A /
  asat)^(2s))^(1/2s) is the compressed envelope, so the rectified current stops rising where the output does, and ib
  plus a share kb of the rectified current at vdd; after a change of drive the bias loop adds overshoot times the
  change and settles with tau;
- asat in proportion to the supply V(vdd, vss), taken through a 5 ns low-pass, and gm, iq, ib and irect each scaled
  by 1 + k dv + k2 dv^2, where dv is that supply less vfit, the supply of the fit;
- a first-order enable from pd with a stated time constant (60 ns), not fitted.

The model bench fits these parameters at each corner from the transistors (extracted core) and writes the card to
its run folder as model_params.spice. The fit reads the admittance matrix and a staircase of settled drive steps from
-25 to -7 dBm, which ends below the input P1dB of every corner, at the corner's own supply for the model's shape and
at the other two of 2.25, 2.5 and 2.75 V for the supply terms. Two terms are stated, because no staircase reaches
compression:

- the order of the knee, 2.5. Fits over whole staircases to 0 dBm gave 2.8 to 4.1 at the five corners. Fitted up to
  -7 dBm with 2.5, the transadmittance at -5 and -4 dBm came within 3 % and 4 % of the transistors' at every corner
  (the staircases of the last `make datasheet-model` run, commit 3f267d4);
- the drive at compression in proportion to the supply. Fitted from the staircases, it moved about 5 % from 2.25
  to 2.75 V at ss_hot, where the transistors' input P1dB moved 1.8 dB, and the model missed P1dB at 2.75 V by
  1.7 dB. The transistors' input P1dB moved within 0.1 dB of 20 log of the supply ratio from 2.5 to 2.25 V at tt and
  from 2.25 to 2.75 V at ss_hot.

The bench then runs the p1db bench's deck on the same netlist and corner and compares the model with those
transistors at their own P1dB drive, which the fit never saw.

On the extracted core (`signoff sim signoff/pa.toml model` at tt, ss_hot and ff_cold, commit 2bc4328) the results
were:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| error_db, output power at the transistors' P1dB drive | 0.171 dB | 0.121 dB | 0.071 dB |
| Output P1dB, transistors / model | 11.23 / 11.06 dBm | 8.16 / 8.05 dBm | 13.59 / 13.74 dBm |
| PAE at P1dB, transistors / model | 33.0 / 32.7 % | 25.0 / 24.9 % | 38.4 / 40.1 % |
| Supply current at P1dB, transistors / model | 15.70 / 15.21 mA | 11.12 / 10.89 mA | 21.26 / 21.11 mA |
| Gain at -25 dBm, transistors / model | 17.19 / 17.00 dB | 14.74 / 14.49 dB | 18.81 / 18.64 dB |
| AM-PM at P1dB, transistors / model | 17.2 / 19.1 deg | 20.4 / 19.9 deg | 10.8 / 18.6 deg |
| Bias loop time constant | 14.8 ns | 15.7 ns | 13.3 ns |
| Two-tone IM3 at 2 dBm a tone, model | -25.9 dBc | -28.9 dBc | -25.2 dBc |

The model's small-signal gain lies 0.16 to 0.25 dB below the transistors', which makes up most of error_db. Its
AM-PM, fitted up to -7 dBm and held beyond, reads 8 degrees too much at ff_cold. In the clean-clone CI run of commit
92e13f2 error_db was 0.071 to 0.171 dB at the five corners, and the delivered cards in model/cards come from that
run. `make model-supply` (commit 4d7cee9, doc/sweeps.rst) put the model's P1dB within -0.28 to +0.16 dB of the
transistors' at 2.25 and 2.75 V at tt, ss_hot and ff_cold, outside the 0.25 dB aim only at ss_hot and 2.75 V. `make
datasheet-model` was not run on this model, so the model column of the results table above still comes from the fit
before it (commit 3f267d4), which the table's caption names.

With two tones on the transistors (`make twotone` on commit 7ab6fcd, doc/sweeps.rst) IM3 at 2 dBm a tone is -22.3
dBc (ss_hot) to -25.1 dBc (ff_cold), and the transistors miss the stretch row at every corner but ff_cold. The
model reads IM3 better, by 0.1 dB at ff_cold up to 6.6 dB at ss_hot. Its AM-AM and AM-PM are static, and the runs
put most of the transistors' memory at Q1's base, whose ballast and input capacitance recover in about 20 ns. A
lagged gain brought tt and the fast corners within 1 dB of the transistors in scratch fits and left the slow corners
1.6 and 3.2 dB too good (design notes).

## Open items

- Q2's range up to P1dB (own rows sense_headroom and sense_vce): Q2 takes all of Ia and saturates (least Vce 0.04
  to 0.08 V) at the P1dB step at every corner, so the bias sits at its largest value from about 5 dB below P1dB.
  The design notes record the attempts. A divider at Q2's base that meets both rows costs 0.2 dB of P1dB at ss_hot,
  where the row has 0.16 dB to spare.
- Margins aimed at beyond the limits: P1dB at ss_hot 8.16 dBm against an aim of 8.5 dBm (7.90 dBm with pre_layout=1
  on the extracted MOS, 2.07 dBm on the schematics), and M1's drain peak at ff_cold 7 mV under 3.3 V against an aim
  of 50 mV. Also Q1 above 0.3 V at P1dB and 10 dBm at the slow corners.
- Two-tone IM3: the model reads it 0.1 to 6.6 dB better than the transistors (-22.3 to -25.1 dBc), worst at
  ss_hot; three attempts at a lagged gain are in the design notes.
- The model's supply terms: in `make model-supply` the model's P1dB at ss_hot and 2.75 V lies 0.28 dB under the
  transistors', against an aim of 0.25 dB, and its supply current there 0.84 mA low.
- Quiescent power with mismatch at tt: 17 of 300 samples lie above 8 mW (`make mismatch` on the redrawn core, mean
  7.16 mW, sigma 0.52 mW, highest 8.75 mW); the limit holds at the typical corner without mismatch (7.16 mW) and
  for the sign-off's 8 fixed-seed samples (7.20 mW).
- In the datasheet runs some mismatch samples at ss_hot and ff_hot stop with 'timestep too small' just after the
  enable (design notes).
