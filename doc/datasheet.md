# pa_driver datasheet

pa_driver is a 2.44 GHz transmit driver for a wearable radio on IHP SG13G2. One common-emitter npn13G2 stage (Q1,
eight Nx=5 units with emitter ballast) sits under a common-gate sg13_hv_nmos cascode (M1, 1.5 mm), and drives a
50 ohm load through an off-chip high-pass L-section that presents about 85 ohm to the drain. An adaptive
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
| rfin | input | RF input, DC-blocked inside. Matched to 50 ohm by a 9.2 nH series inductor on the board |
| rfout | output | Drain of M1. Fed from the supply through a 3.54 nH choke, and coupled to the load through 1.56 pF |
| vdd | supply | 2.25 to 2.75 V. Carries RF current, because the cascode gate bypass and the decoupling return to it |
| vss | ground | Returns to the board through the package (0.15 nH) |
| iref | input | 50 uA reference current, sunk into the pin from a source on vdd |
| pd | input | Power-down, active high, 0 to vdd |

## Conditions

Every figure below is taken with the board network of the testbenches: a 50 ohm source and load, the input and
output networks above with inductors at Q 15 and capacitors at Q 50 at 2.44 GHz, and 0.15 nH bond wires in the vdd
and vss pins. The stability factors are taken with lossless networks. Power is the power available from the source
or delivered into the 50 ohm load.

| Corner | Process | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | tt | 2.5 V | 27 C | typical |
| ss_cold | ss | 2.25 V | -20 C | wcs |
| ss_hot | ss | 2.25 V | 85 C | wcs |
| ff_cold | ff | 2.75 V | -20 C | bcs |
| ff_hot | ff | 2.75 V | 85 C | bcs |

## Results by corner

The limits are the specification's. The sign-off (`signoff run signoff/pa.toml`) judges each row at its own
corners; the runs below hold every row at every corner. Rows K and mu miss on the extracted core and stand on the
pending list (see Open items).

<!-- results by corner: written by plots/table.py from the runs it names; do not edit by hand -->
<!-- end of results by corner -->

## Curves

The curves come from the runs of `make datasheet-extracted` (extracted core) and `make mismatch`, and each picture
names its run and commit in its caption. They are drawn by `make plots`.

![Gain and PAE against output power](plots/gain_pae.png)

![Supply current against output power](plots/supply_current.png)

![AM-PM against output power](plots/am_pm.png)

![K and mu against frequency](plots/stability.png)

![Quiescent power over 300 mismatch samples](plots/quiescent_power.png)

## Behavioural model

The model (module pa_driver_va, built by `make` into build/model/pa_driver.osdi) has the driver's six pins in the
order of spice/pa_driver.spice and works at the carrier f0. Its equations, with A the envelope of the input voltage
at rfin, taken from the input and its quadrature at f0:

- input admittance g11(A) + j w c11(A), each a polynomial of fourth order in A;
- forward transadmittance gm (1 + e x^2) / (1 + x^(2s))^(1/2s) with x = A / asat, at the angle
  theta21 + phimax y / (1 + y) + phi2 x^2 with y = (A / aphi)^2 (AM-AM with gain expansion, and AM-PM);
- a share of the forward current, moving from its small-drive to its large-drive value about a31, returned through
  the vdd pin;
- small-signal reverse, output and supply-pin admittances, the last as a decoupling capacitance with its series
  resistance;
- supply current iq + irect u / (1 + u^k)^(1/k) with u = (A / arect)^n at rfout, and ib plus a share kb of the
  rectified current at vdd; after a change of drive the bias loop adds overshoot times the change and settles with
  tau;
- a first-order enable from pd with a stated time constant (60 ns), not fitted.

The model bench fits these parameters at each corner from the transistors (extracted core), writes the card to its
run folder as model_params.spice, and compares the model with the transistors at the transistors' P1dB drive.
Across the five corners the difference stayed at or below 0.023 dB, the bias loop's time constant came out at 12 to
17 ns, and the model's two-tone IM3 at 2 dBm a tone was -23.7 dBc (ff_cold) to -27.2 dBc (ss_hot), which misses the
-25 dBc stretch row at the fast corners (model bench, `signoff sim signoff/pa.toml model`, commit def3fe7 with the
fitting code of that commit). The model column of the results table gives the fitted model's own gain, P1dB, PAE
and supply current ratio. Its AM-AM and AM-PM are static, so the memory of the bias loop (an output overshoot of
about 0.3 dB for 10 to 20 ns after a 1 dB step near compression) shows only in the supply current.

## Open items

- K and mu on the extracted core: K is -0.36 (ff_cold) to -0.25 (ss_hot) near 5 to 7 GHz and below 1 from about
  1.7 GHz, mu 0.88 to 0.92, where the schematic gives K 1.46 or more. Four recorded attempts at damping (design
  notes) reach K above 1 only for about 1.5 dB of gain, which ss_hot does not have.
- IM3 from the model at the fast corners (stretch row): -23.7 and -24.7 dBc against -25 dBc.
- The aims beyond the limits that the design notes keep open: 15 dB of gain on the schematic, Q1 above 0.3 V at
  P1dB, 10 dBm at the slow corners.
- Quiescent power over 300 mismatch samples at tt: 5 samples lie above 8 mW (highest 8.155 mW, `make mismatch`);
  the limit holds at the typical corner without mismatch (6.98 mW).
