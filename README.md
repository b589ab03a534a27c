# pa_driver: 2.44 GHz transmit driver on IHP SG13G2

pa_driver is the transmit driver of a wearable radio chip. It takes a 2.44 GHz signal from a 50 ohm source and drives a
50 ohm load, from a 2.25 to 2.75 V supply over -20 to 85 C. The signal path is one common-emitter npn13G2 stage (Q1,
eight Nx=5 units, each with 58 ohm of emitter ballast) under a common-gate sg13_hv_nmos cascode (M1, 0.77 mm, one
96 um unit over each Q1 unit with its own gate resistor). An
adaptive current-mirror bias senses Q1's collector current through a 1/40 replica (Q2) and raises Q1's base drive as
the RF drive grows, so the driver idles at about 2.3 mA in Q1 and draws more only when it delivers power. The stack
replica Qd2 runs at twice Q1's current density, so part of Q1's idle current is proportional to absolute temperature
and holds the gain at the hot corners. The cascode gate divider is referred to an hv nmos diode. The matching
networks, the output choke and the package are lumped elements of the testbench, each with a stated Q: the drain
sees about 93 ohm through a high-pass L-section, the vdd pin has a 0.15 nH bond wire and vss leaves on three coupled bond wires.

```
              vdd                                        vdd
               |                                          |
        +------+------+       +-------------+        choke (bench)
 iref ->|   pa_bias   |  vb   |    pa_rf    |  rfout      |
        | Qd1 stack   |------>| Q1 8 x Nx=5 |-------------+--> output network --> 50 ohm
 pd --+ | Q3 inverter |   q   | Q2, Qd2     |
      | | Q4 follower |<------| ballast     |<-- rfin <-- input network <-- 50 ohm source
      | +------+------+   m   | M1 cascode  |
      |        ^ pdb, cg      +------+------+
      |  +-----+-------+             ^ cg
      +->|   pa_gate   |-------------+
         | divider,    |
         | pd inverter |
         +-------------+
```

pa_rf and pa_bias are drawn (layout/, Magic Tcl scripts over the kit's device cells); pa_gate stays a schematic.
The IP has no logic: pd drives one inverter in pa_gate, so the specification's checks of logic (a self-checking
bench, a reset test in Icarus and the OpenROAD flow) do not apply to it.

| pa_rf | pa_bias |
|---|---|
| ![pa_rf layout](layout/pa_rf.png) | ![pa_bias layout](layout/pa_bias.png) |

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the ports, the conditions, the curves and every row at
every corner on the schematics, the extracted core and the model. The summary below comes from the clean-clone
`.ci/run` of commit 92e13f2 (`signoff run` on every configuration in signoff/), with pa_rf and pa_bias extracted
(capacitance only) and pa_gate as schematic. The limits are the specification's. Rows not met are on
signoff/pending.

| Row | Limit | Extracted, tt | Extracted, worst corner | Status |
|---|---|---|---|---|
| Gain of a -20 dBm tone (function, function_tt) | at least 14 dB | 17.16 dB | 14.56 dB ss_hot | met |
| Small-signal gain S21 (gain) | at least 14 dB | 17.49 dB | 15.05 dB ss_hot | met |
| Rollett K, 0.5 to 10 GHz, lossless networks (k_min) | above 1 | 1.63 | 1.13 ff_cold | met |
| mu, 0.5 to 10 GHz, lossless networks (mu_min) | above 1 | 1.00057 | 1.00055 ss_cold | met |
| K and mu, 50 MHz to 20 GHz (own rows k_min_wide, mu_min_wide) | above 1 | 1.57 and 1.000004 | 1.13 ff_cold and 1.000004 | met |
| Output P1dB (op1db) | at least 8 dBm | 11.23 dBm | 8.16 dBm ss_hot | met |
| PAE at P1dB | at least 15 % | 33.0 % | 25.0 % ss_hot | met |
| Supply current at P1dB over idle | at least 3 | 5.59 | 4.27 ss_hot | met |
| Peak npn13G2 Vce at 2.75 V (vce_peak, vce_peak_fast) | at most 1.5 V | 1.38 V | 1.42 V ff_cold | met |
| Peak sg13_hv Vds at 2.75 V (vds_peak, vds_peak_fast) | at most 3.3 V | 3.01 V | 3.29 V ff_cold | met |
| Quiescent power (pq) | at most 8 mW | 7.16 mW | | met |
| Quiescent power, 8 mismatch samples | at most 8 mW | 7.20 mW highest | | met |
| Bias settled after pd falls (settle) | at most 1000 ns | 108 ns | 246 ns ss_cold | met |
| Bias loop gain, broken at q (loop_gain, own row) | at most 0.8 | 0.16 | 0.19 ff_hot | met |
| Q1 idle current over 2.25 to 2.75 V (idle_supply, own row) | at most 10 % | 4.2 % | 4.6 % ff_cold | met |
| Q2's current over Ia at the P1dB step (sense_headroom, own row) | at most 0.8 | 1.00 | 1.00 at every corner | missed, pending |
| Q2's least Vce at the P1dB step (sense_vce, own row) | at least 0.3 V | 0.055 V | 0.038 V ff_cold | missed, pending |
| Supply current back within 2 % after the drive (recover, own row) | at most 1000 ns | 150 ns | 170 ns ss_cold | met |
| Highest Vce of a conducting npn13G2 through the enable (vce_enable, own row) | at most 1.5 V | 1.05 V | 1.23 V ff_hot | met |
| Model against transistors' own p1db run, output power at P1dB drive (model_error) | at most 0.5 dB | 0.171 dB | 0.171 dB tt | met |
| Two-tone IM3 at 2 dBm a tone, from the model (im3, stretch) | at most -25 dBc | -25.9 dBc | -25.2 dBc ff_cold | met at every corner (stretch); the transistors give -22.3 to -25.1 dBc |

The drawn core's own configurations, signoff/pa_rf.toml and signoff/pa_bias.toml, end in SIGNOFF PASS in the same
run: zero DRC errors, an LVS match, Q1's idle current over Q2's within 36 to 44 and pa_bias's idle current within
10 % of its design value at every corner, and their faults caught.

The margins that the redraw aimed at are not all reached. P1dB at ss_hot is 8.16 dBm against an aim of 8.5 dBm, and
the drain peak at ff_cold leaves 7 mV under the 3.3 V row where 50 mV was aimed at. The design notes give the
attempts ("Output P1dB at ss_hot after the stabilised redraw"). With pre_layout=1 on every extracted MOS, `make
prelayout` gives K of 1.34 or more at every corner, and S21 moves 0.43 to 0.55 dB from the sign-off's netlist
(doc/sweeps.rst). P1dB at ss_hot rests on a gain expansion of about 0.3 dB that the extracted core shows: the same
core with pre_layout=1 gives 7.90 dBm there, and the schematics, which lose gain from the first drive step, give
2.07 dBm (design notes, "P1dB at ss_hot rests on the drawn core's gain expansion"). P1dB at ss_hot also lies within
the step error of the npn13G2 model, and fails the row at a 0.5 ps maximum step (datasheet, Conditions).

The bias loop's range (sense_headroom, sense_vce) is open after six recorded attempts. Q2 takes all of Ia at the
P1dB step at every corner. A capacitive divider at Q2's base, with a threshold in Q3's emitter and Ia raised to
250 or 275 uA, met both rows and held P1dB, but put two or three of the eight fixed-seed samples of the quiescent
power above 8 mW, so the design stays as it is (design notes, "The bias loop saturates below P1dB").

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, and must turn a passing row
into a failing one. The two circuit slips are made in the schematic and the layout script alike, so LVS still
matches and the row itself must find them.

| Fault | Slip | Caught by | With the fault (clean-clone CI run of commit 92e13f2) |
|---|---|---|---|
| pa_rf_q1a_emitter | the vss tie of Q1a's emitter ballast left out of the layout | lvs:pa_rf (signoff/pa_rf.toml) | mismatch |
| pa_rf_q2_unit_size | Q2 drawn at a Q1 unit's size (Nx=5) | spec:pq_mismatch (signoff/pa.toml) | 8.27 mW highest of 8 samples, one above 8 mW (clean: 7.20 mW) |
| pa_rf_q2_ballast_parallel | Q2's five emitter ballast units drawn in parallel | spec:sense_ratio (signoff/pa_rf.toml) | 20.3 to 29.5 at every corner |

Q2 drawn at a Q1 unit's size moves a figure of the model: Q1's idle current, which the model carries as iq, rises
from 2.35 to 2.76 mA at tt (idle bench on a patched copy of the extracted core before the redraw of pa_rf; not rerun
on this core).

Q1's least Vce at P1dB drive is 0.13 to 0.15 V, below the 0.3 V aimed at, and the slow corners reach 8.2 to 9.8 dBm,
below the 10 dBm aimed at. The sweeps outside CI (deep drive, up and down drive, mismatch over 300 samples, the
crossings of the ranges) are recorded in doc/sweeps.rst, each with the commit it ran on. On the redrawn core only `make
prelayout`, `make mismatch` (300 samples) and the datasheet runs were rerun: the quiescent power has a mean of
7.16 mW, a sigma of 0.52 mW and 17 of 300 samples above 8 mW, the highest at 8.75 mW (the row holds at the typical
corner without mismatch, 7.16 mW, and its 8 fixed-seed samples reach 7.20 mW). deepdrive, updown, crossings and
twotone were not rerun on the redrawn core.

## Behavioural model

model/pa_driver.va is a Verilog-A model of the driver for system simulation, built by `make` with OpenVAF into
build/model/pa_driver.osdi (module pa_driver_va, the driver's six pins in the order of spice/pa_driver.spice). It
works at the carrier: the quadrature of the input voltage at f0 gives its envelope, and the input admittance, the
forward transadmittance (AM-AM and AM-PM), the supply pin's share of the forward current and the supply current
follow that envelope. The supply current rises with the compressed envelope at once and then settles with the time
constant of the adaptive bias loop. The model follows the supply (V(vdd, vss) through a 5 ns low-pass): the drive at
compression in proportion to it, gm and the idle and rectified currents by a linear and a square term about the
supply of the fit. The output, reverse and supply-pin admittances are small-signal. pd powers the model down through a first-order enable
whose time constant is a stated value, not a fit.

The model bench (`python3 -m model`, bench model in signoff/pa.toml) fits the model at each corner and checks it
against a transistor run that the fit never saw. It measures the transistors' admittance matrix at the operating
point (benches/model_ports.sp) and a drive staircase (benches/model_drive.sp), each at the corner's own supply and at
the other two of 2.25, 2.5 and 2.75 V. A staircase has a no-RF step and drive steps at -25,
-15, -11, -9, -8 and -7 dBm, and holds each step until its own settling check passes, as the p1db bench does, so it
ends below the input P1dB of every corner. The steps are read with the functions of rfmeas that p1db's measurement
uses, and a step that has not settled fails the bench. The fit takes the model's shape from the runs at the
corner's supply, with the order of the compression knee stated (2.5), and the supply terms of gm from the admittance
matrices and those of the idle and rectified currents from the staircases at the other two.

The check runs the p1db bench's own deck (benches/p1db.sp) on the same netlist and corner at the run's supply, up
to -1 dBm and without its final long no-RF hold, and measures its P1dB as rfmeas p1db does. The bench fails if that
drive does not lie above the fit's top step. The fitted model then runs the same drive steps plus one step at the
transistors' P1dB drive (benches/model_check.sp), and error_db is the difference in output power there. The model's
own gain, P1dB, PAE and supply current come from its steps. Last, on the model alone, the bench searches the drive
that gives 2 dBm a tone with two tones 20 MHz apart, and prints im3_dbc there (benches/model_twotone.sp).

The fit always runs at the corner's own supply, also when the run is moved with `--at vdd=...`, so the model's
supply terms are checked by `make model-supply`, which runs the bench at tt, ss_hot and ff_cold at 2.25 and 2.75 V
and records both P1dBs, PAEs and supply currents in doc/sweeps.rst. One model bench run starts four transistor
runs, at most three at once, and its fitted card is written to the run folder as model_params.spice, from which
`make model-cards` delivers the cards (below). The model holds
near 2.44 GHz with the bench's 50 uA reference and its package. Its AM-AM and AM-PM are static, so the memory of the
bias loop shows only in the supply current. The transistors have more memory than that: with two tones (`make
twotone`, doc/sweeps.rst) they give -22.3 to -25.1 dBc of IM3 at 2 dBm a tone, and the model reads it better at every
corner, by 0.1 dB at ff_cold up to 6.6 dB at ss_hot (-28.9 dBc in the CI run of commit 92e13f2). The design notes give
three attempts at a lagged gain ("The model's IM3 on the redrawn core, and a lagged gain").

## Using the model

The fitted cards of the five corners are delivered in model/cards, one file a corner (pa_driver_tt.spice,
pa_driver_ss_cold.spice, pa_driver_ss_hot.spice, pa_driver_ff_cold.spice and pa_driver_ff_hot.spice). `make
model-cards` makes them. It runs the model bench at every corner on the extracted core and copies each run's fitted
card under three comment lines, which give the target, the command and the commit, then the corner's process, supply
and temperature, then the model's error against the transistors at their P1dB drive. `python3
model/cards/write_cards.py --run DIR --command ... --commit ...` takes the cards from an earlier run instead, such
as the model bench of a whole sign-off run, and names that run in the same lines. Each card defines the model
pa_model of module pa_driver_va and holds only at its own corner.

A system deck loads build/model/pa_driver.osdi (`make model`) before its netlist is read, either with `pre_osdi` in
a control block or with `osdi build/model/pa_driver.osdi` in .spiceinit. Note that `osdi` in a control block runs
after the netlist is read, so ngspice drops the instance as an unknown model. The deck includes one card and places
the model on the driver's six pins in the order of spice/pa_driver.spice. The cards were fitted with the network of
benches/network.spice around the pins (the 50 uA reference from vdd, the input and output matches, the choke and the
package), so a deck keeps that network or its own equivalent. Run from the project's root, this deck
gives -2.78 dBm at the load for a -20 dBm tone with the typical card:

```
pa_driver model at the typical corner
.include model/cards/pa_driver_tt.spice
.include benches/network.spice

.param vdd=2.5
npa rfin rfout vdd vss iref pd pa_model
vgenerator generator 0 sin(0 {amplitude(-20)} 2.44g)
vpd pddrive 0 dc 0

.control
pre_osdi build/model/pa_driver.osdi
tran 10p 100n
meas tran vpeak max v(load) from=80n to=100n
let pout_dbm = 10*log10(vpeak^2/100/1m)
echo pout_dbm = $&pout_dbm
.endc
.end
```

## Build and test

```
make          # netlists the xschem cells, draws pa_rf and pa_bias, builds the model into build/model
make test     # pytest, then signoff run on every configuration in signoff/
make png      # the layout pictures committed in layout/
make deepdrive updown mismatch crossings twotone model-supply   # sweeps outside CI, recorded in doc/sweeps.rst
make prelayout   # sparam at every corner with pre_layout=1 on the extracted MOS, recorded there too
make datasheet-extracted datasheet-schematic datasheet-model   # the datasheet's runs, recorded there too
make plots    # the datasheet's curves in doc/plots and its table, from those runs and make mismatch
```

`.ci/run` installs the Python packages, runs `make` and `make test`, and prints signoff/pending. The last clean-clone run of `.ci/run`, on commit ff67c18 on 2026-12-23 with an empty HOME, took 36.0 minutes on 8 cores with nothing else running, over the 30-minute aim, and ended green, with SIGNOFF OPEN for pa (the two loop-range rows on the pending list) and SIGNOFF PASS for pa_rf and pa_bias. The spec check of signoff/pa.toml took 25.7 minutes of it, where p1db at eight corner and supply points and the model bench, which runs its own p1db and three staircases, take most of the CPU, and the spec and fault checks of signoff/pa_rf.toml took 2.1 and 6.9 minutes; both run rf_idle, which simulates the whole driver, and the fault check runs it for each of its two faults. The run before it, of commit 92e13f2, took 26.6 minutes, 19.3 of them in signoff/pa.toml; the cause of the difference was not looked for.

## Ports

| Pin | Direction | Use |
|---|---|---|
| rfin | input | RF input, DC-blocked inside; the bench's input network matches it to 50 ohm |
| rfout | output | M1's drain, fed from the board supply through the bench's choke |
| vdd | supply | 2.25 to 2.75 V |
| vss | ground | three pads, each bonded to the board with 0.15 nH and 0.05 ohm; neighbouring wires couple with k = 0.4 in every bench |
| iref | input | 50 uA reference current, sunk into the pin from a source on vdd |
| pd | input | power-down, active high, 0 to vdd |

## Files

| Folder | Holds |
|---|---|
| cells | xschem leaf cells pa_rf, pa_bias and pa_gate, and the xschemrc that points at the PDK |
| spice | pa_driver.spice, the wiring above the cells |
| benches | ngspice testbenches, the bench network, the Vce and Vds probes (probes.spice) and the npn13G2 collector currents (currents.spice) |
| model | the Verilog-A model, the model bench's Python (`python3 -m model`), and in model/cards the fitted cards of the five corners with the script of `make model-cards` |
| plots | the scripts of `make plots` |
| rfmeas | the Python measurement code that the benches' post scripts call |
| layout | the Magic Tcl scripts of pa_rf and pa_bias, the device script they call, and their PNG pictures |
| signoff | the sign-off configurations, the locked limits and the pending list |
| sweeps | the configuration and script of the sweeps outside CI |
| tests | pytest tests of the measurement code, the model, the probes, the bench network and the plots, their cases, and the fault patches |
| doc | the datasheet and its curves, the design review table, the design notes and the sweep records |

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs every bench at every corner and holds each figure to the specification's
  limits. Only its last line SIGNOFF PASS means that the design is signed off. SIGNOFF OPEN means that everything that
  failed is on signoff/pending.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (the OSDI models of the PDK included).
- xschem 3.4 with the PDK's xschem set-up.
- Magic 8.3, Netgen 1.5 and KLayout 0.30 with the PDK's set-ups, and a Python with the klayout module in
  `$PYTHON_EXE` for the kit's PCells.
- OpenVAF, which compiles the Verilog-A model for ngspice.
- Python 3 with numpy and pytest; `make plots` installs matplotlib.
