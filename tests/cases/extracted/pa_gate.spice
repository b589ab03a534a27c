* pa_gate written as a flat extracted netlist: the switch sits inside subcell x1 with its drain net x1/top, the
* inverter's pmos has drain and source swapped, and a dummy sits on vdd
.subckt pa_gate vdd vss pd cg pdb
X0 x1/top pd vdd vdd sg13_hv_pmos w=20u l=0.45u ng=4
X1 x1/top cg vss rppd w=1u l=44u
X2 cg cg rep vss sg13_hv_nmos w=37.5u l=0.45u ng=10
X3 rep qd vss rppd w=1u l=20u
X4 qd qd vss vss npn13G2 Nx=1
X5 cg pd vss vss sg13_hv_nmos w=2u l=0.45u ng=1
X6 vdd pd pdb vdd sg13_hv_pmos w=2u l=0.45u ng=1
X7 pdb pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
X8 vdd vdd vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
.ends
