# pa_driver: 2.44 GHz transmit driver on IHP SG13G2

pa_driver is the transmit driver of a wearable radio chip. It takes a 2.44 GHz signal from a 50 ohm source and drives a
50 ohm load, from a 2.25 to 2.75 V supply over -20 to 85 C. The signal path is one common-emitter npn13G2 stage (Q1,
eight Nx=5 units) under a common-gate sg13_hv_nmos cascode (M1, 1.5 mm). An adaptive current-mirror bias senses Q1's
collector current through a 1/40 replica (Q2) and raises Q1's base drive as the RF drive grows, so the driver idles at
about 2 mA in Q1 and draws more only when it delivers power. The matching networks, the output choke and the package
ground are lumped elements of the testbench, each with a stated Q.

```
              vdd                                        vdd
               |                                          |
        +------+------+       +-------------+        choke (bench)
 iref ->|   pa_bias   |  vb   |    pa_rf    |  rfout      |
        | Qd stack    |------>| Q1 8 x Nx=5 |-------------+--> output network --> 50 ohm
 pd --+ | Q3 inverter |   q   | Q2 Nx=1     |
      | | Q4 follower |<------| ballast     |<-- rfin <-- input network <-- 50 ohm source
      | +------+------+       | M1 cascode  |
      |        ^ pdb, cg      +------+------+
      |  +-----+-------+             ^ cg
      +->|   pa_gate   |-------------+
         | divider,    |
         | pd inverter |
         +-------------+
```

## Results

All figures below come from the schematic (the xschem cells with estimated wire loads) in ngspice, from the
whole `signoff run` of commit 6438fdc in a clean clone, and from no extracted layout or model. The limits are the
specification's. Rows not met are on signoff/pending with their reasons.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Gain of a -20 dBm tone (tone) | at least 14 dB | 16.29 dB | 12.61 dB at ss_hot | met at tt only |
| Small-signal gain S21 (sparam) | at least 14 dB | 14.99 dB | 11.92 dB at ss_hot | missed at ss_hot |
| Rollett K, 0.5 to 10 GHz, lossless networks | above 1 | 1.41 | 1.20 at ss_cold | met |
| mu, 0.5 to 10 GHz, lossless networks | above 1 | 1.014 | 1.011 at ss_cold | met |
| Output P1dB (p1db) | at least 8 dBm | 13.2 dBm | 11.7 dBm at ss_cold, none at the hot corners (1) | open |
| PAE at P1dB | at least 15 % | 33.6 % | 32.0 % at ss_cold (1) | open |
| Supply current at P1dB over idle | at least 3 | 9.5 | 8.4 at ss_cold (1) | open |
| Peak npn13G2 Vce at 2.75 V | at most 1.5 V | 1.40 V | 1.53 V at ff_cold (1) | open |
| Peak sg13_hv Vds at 2.75 V | at most 3.3 V | 2.91 V | 3.29 V at ff_cold (1) | open |
| Quiescent power (idle) | at most 8 mW | 6.38 mW | | met |
| Quiescent power, 8 mismatch samples | at most 8 mW | 7.18 mW highest | | met |
| Bias settled after pd falls (settle) | at most 1000 ns | 129 ns | 197 ns at ss_cold | met |
| Bias loop gain, broken at q (loopgain) | at most 0.8 | 0.16 | 0.18 at ff_hot | met |
| Q1 idle current over 2.25 to 2.75 V (idle) | at most 10 % | 8.7 % | 9.1 % at ff_cold | met |
| Model against transistors | at most 0.5 dB | | | not built yet |

(1) At ss_hot and ff_hot the p1db transient stops with 'timestep too small' in Q1 at the +4 dBm step, so the
worst corner is taken over tt, ss_cold and ff_cold only, and the row stays open.

## Build and test

```
make          # netlists the xschem cells into build/cells
make test     # pytest, then the whole sign-off: signoff run signoff/pa.toml
```

`.ci/run` installs the Python packages, runs `make` and `make test`, and prints signoff/pending.

## Ports

| Pin | Direction | Use |
|---|---|---|
| rfin | input | RF input, DC-blocked inside; the bench's input network matches it to 50 ohm |
| rfout | output | M1's drain, fed from vdd through the bench's choke |
| vdd | supply | 2.25 to 2.75 V |
| vss | ground | returns to the board through 0.15 nH in every bench |
| iref | input | 50 uA reference current, sunk into the pin from a source on vdd |
| pd | input | power-down, active high, 0 to vdd |

## Files

| Folder | Holds |
|---|---|
| cells | xschem leaf cells pa_rf, pa_bias and pa_gate, and the xschemrc that points at the PDK |
| spice | pa_driver.spice, the wiring above the cells |
| benches | ngspice testbenches and the bench network |
| rfmeas | the Python measurement code that the benches' post scripts call |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | pytest tests of the measurement code and the bench network |
| doc | the design review table and the design notes |

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs every bench at every corner and holds each figure to the specification's
  limits. Only its last line SIGNOFF PASS means that the design is signed off. SIGNOFF OPEN means that everything that
  failed is on signoff/pending.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (the OSDI models of the PDK included).
- xschem 3.4 with the PDK's xschem set-up.
- Python 3 with numpy and pytest.
