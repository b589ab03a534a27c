* ELEMENT VALUES
.param f0=2.44g
.param omega0={6.283185307*f0}
.param qind=15              ; inductor Q at f0, loss as a parallel resistance
.param qcap=50              ; capacitor Q at f0, loss as a series resistance
.param rsource=50           ; RF source impedance
.param rload=50
.param linseries=8.6n       ; series input match, resonates the drawn core's input at rfin
.param lchoke=3.2n          ; shunt arm of the output L-section, with the drain capacitance
.param rchoke=0.2           ; DC resistance of the choke
.param cblock=1.45p         ; series arm, so the drain sees about 93 ohm
.param lground=0.15n        ; each of the three bond wires of the vss pin
.param rground=0.05         ; series resistance of each vss bond wire
.param kground=0.4          ; coupling of neighbouring vss bond wires
.param lsupply=0.15n        ; bond wire of the vdd pin
.param irefdc=50u
.param supplystart=1        ; share of vdd at time zero; 0 powers the board supply up over 20 ns
.func amplitude(dbm) {sqrt(0.4*pwr(10, dbm/10))}   ; open-circuit peak volts for dBm available from 50 ohm

* SUPPLY AND REFERENCE
* The board supply feeds the vdd pin through its bond wire and the choke directly, so M1's gate bypass to vdd
* sees the same package as the ground return.
vsupply supply 0 pwl(0 {supplystart*vdd} 20n {vdd})
vicc supply board dc 0
lsupply board vdd {lsupply}
viref supply irefsupply dc 0
iiref irefsupply iref dc {irefdc}
riref irefsupply iref 1meg

* SOURCE AND INPUT MATCH
rsource generator source {rsource}
visrc source inseries dc 0
linseries inseries rfin {linseries}
rlinseries inseries rfin {qind*omega0*linseries}

* CHOKE AND OUTPUT MATCH
rchoke board chokedc {rchoke}
vchoke chokedc chokein dc 0
lchoke chokein rfout {lchoke}
rlchoke chokein rfout {qind*omega0*lchoke}
cblock rfout blockesr {cblock}
rcblock blockesr load {1/(qcap*omega0*cblock)}
rload load 0 {rload}

* GROUND RETURN
* vss leaves on three pads side by side. Their bond wires couple, so the three give about half of one wire's
* inductance, not a third.
lground1 vss ground1 {lground}
lground2 vss ground2 {lground}
lground3 vss ground3 {lground}
rground1 ground1 0 {rground}
rground2 ground2 0 {rground}
rground3 ground3 0 {rground}
kground12 lground1 lground2 {kground}
kground23 lground2 lground3 {kground}

* POWER-DOWN DRIVE
rpd pddrive pd 1k
