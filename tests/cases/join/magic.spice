* Test input written by the project for tests/test_join_fingers.py: the
* form of Magic's extraction, one transistor a finger, drain and source in
* either order, a shorted dummy and wiring capacitors.
.subckt lo_core vdd vss in out
X0 vss vss vss vss sg13_lv_nmos ad=0.6p pd=4u as=0.6p ps=4u w=0.5u l=0.13u pre_layout=0
X1 mid in vss vss sg13_lv_nmos ad=0.1p pd=1.4u as=0 ps=0 w=0.5u l=0.13u pre_layout=0
X2 vss in mid vss sg13_lv_nmos ad=0.1p pd=1.4u as=0.3p ps=2u w=0.5u l=0.13u pre_layout=0
X3 mid in vss vss sg13_lv_nmos ad=0.1p pd=1.4u as=0 ps=0 w=0.5u l=0.13u pre_layout=0
X4 vss in mid vss sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X5 mid in vdd vdd sg13_lv_pmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X6 mid in vdd vdd sg13_lv_pmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X7 vdd in mid vdd sg13_lv_pmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X8 mid in vdd vdd sg13_lv_pmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X9 out mid vss vss sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X10 out mid vss vss sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X11 out mid vss vss sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X12 out mid vss vss sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X13 out mid vdd vdd sg13_lv_pmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X14 out mid vdd vdd sg13_lv_pmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X15 out mid vdd vdd sg13_lv_pmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X16 out mid vdd vdd sg13_lv_pmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
C0 mid vss 1.5f
C1 out vss 2.5f
.ends
