* Test input written by the project for tests/test_join_fingers.py: a small
* lo_core schematic, one inverter cell placed twice, with a pair of unit PMOS.
.subckt inv vdd vss a y
xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=4
xp_1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xp_2 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
.ends inv
.subckt lo_core vdd vss in out
xa vdd vss in mid inv
xb vdd vss mid out inv
.ends lo_core
