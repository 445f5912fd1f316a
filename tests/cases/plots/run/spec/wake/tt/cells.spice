* The cells of bench wake
.subckt lo_core vdd vss i_p i_n cm lo0 lo90 lo180 lo270 vbp pd
X1 lo0 xdrive0_inverted2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
X2 xfilter_m0 net_n7_5_n3 vss rsil w=1u l=27.8u b=0
.ends lo_core
