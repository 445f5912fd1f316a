* iq_mixer: passive I/Q down-conversion mixer, two double-balanced NMOS quads

.subckt iq_mixer vss rf_p rf_n lo0 lo90 lo180 lo270 if_ip if_in if_qp if_qn vcm

* RF coupling, 8.5 pF per side
* The switch node is a low impedance, because the IF capacitors hold it
* through the on switches. 8.5 pF holds the loss to about 0.3 dB at ff_hot,
* where the switches are strongest and the capacitors lowest.
* The bottom plate (MINUS) faces the RF pin, so its substrate capacitance
* hangs on the 50 ohm source and not on the switch node.
xcouple_p switch_p rf_p cap_cmim w=75.28u l=75.28u
xcouple_n switch_n rf_n cap_cmim w=75.28u l=75.28u

* switch-node bias, 5 kohm to VCM_MIX
* Kept low so the coupling capacitors settle in about 43 ns. A slower bias
* drifts the switch overdrive across the record and leaks image into the
* wanted bin.
xbias_p switch_p vcm vss rhigh w=0.5u l=1.64u b=0
xbias_n switch_n vcm vss rhigh w=0.5u l=1.64u b=0

* I quad
* 16 um for 128 ohm on at ss_cold (gate 1.08 V, source 0.25 V), 69 ohm at tt
* Vth 0.52 V at L 0.13 (ss_cold table): 0.31 V of overdrive at the source's 0.25 V
xi_p0 if_ip lo0 switch_p vss sg13_lv_nmos w=16u l=0.13u ng=8
xi_n0 if_in lo0 switch_n vss sg13_lv_nmos w=16u l=0.13u ng=8
xi_p180 if_ip lo180 switch_n vss sg13_lv_nmos w=16u l=0.13u ng=8
xi_n180 if_in lo180 switch_p vss sg13_lv_nmos w=16u l=0.13u ng=8

* Q quad
xq_p270 if_qp lo270 switch_p vss sg13_lv_nmos w=16u l=0.13u ng=8
xq_n270 if_qn lo270 switch_n vss sg13_lv_nmos w=16u l=0.13u ng=8
xq_p90 if_qp lo90 switch_n vss sg13_lv_nmos w=16u l=0.13u ng=8
xq_n90 if_qn lo90 switch_p vss sg13_lv_nmos w=16u l=0.13u ng=8

* wire loads
* Each switch node runs to four switches in two quads.
cwswitch_p switch_p vss 15f
cwswitch_n switch_n vss 15f

.ends iq_mixer
