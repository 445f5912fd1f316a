* lo_buffer: degenerated NMOS pair with rppd loads into the polyphase filter

* The tail is split in two halves with the degeneration between the sources,
* so the degeneration carries no DC current and costs no headroom at 1.08 V.
* Capacitance on the source nodes shunts the degeneration at the third
* harmonic, so the tail halves are kept small and no capacitor goes there.
.subckt lo_buffer vdd vss lo_p lo_n out_p out_n out_cm vbn vgb

* input coupling
* 0.73 pF, twice the pair's gate load: two thirds of the LO reaches the gates
xcouple_p gate_p lo_p cap_cmim w=22u l=22u
xcouple_n gate_n lo_n cap_cmim w=22u l=22u

* gate bias
* 2.1 kohm: the gates follow vgb within 2 ns
xbias_p vgb gate_p vss rhigh w=1u l=1.4u b=0
xbias_n vgb gate_n vss rhigh w=1u l=1.4u b=0

* pair
* Each side drains into the opposite output so that out_p follows lo_p.
* 8 uA/um, gm/ID 13.6 at L 0.13 (tt table), 15.1 (ss_cold table)
xpair_p out_n gate_p source_p vss sg13_lv_nmos w=281.25u l=0.13u ng=45
xpair_n out_p gate_n source_n vss sg13_lv_nmos w=281.25u l=0.13u ng=45

* degeneration, 2 x 88 ohm
xdegeneration_p source_p source_mid vss rppd w=4u l=1.08u b=0
xdegeneration_n source_mid source_n vss rppd w=4u l=1.08u b=0

* tail halves, 45 fingers of the reference device: 2.25 mA each by ratio
* 20 uA/um, gm/ID 10.3 at L 0.13 (tt table), Vov 0.16 (ss_cold table)
xtail_p source_p vbn vss vss sg13_lv_nmos w=112.5u l=0.13u ng=45
xtail_n source_n vbn vss vss sg13_lv_nmos w=112.5u l=0.13u ng=45

* loads, 200 ohm
xload_p vdd out_p vss rppd w=4u l=2.8u b=0
xload_n vdd out_n vss rppd w=4u l=2.8u b=0

* common-mode tap, 2 x 7.9 kohm
* The filter's tied Q inputs draw no LO current, so the tap can be high.
xtap_p out_p out_cm vss rppd w=1u l=30u b=0
xtap_n out_cm out_n vss rppd w=1u l=30u b=0

* power-down gate short
* With EN low the driven LO would lift the gates above vss on its peaks and
* the pair would rectify it into the source nodes for over 100 ns. vgb sits
* at vss only in power-down, so a weak inverter on it closes a switch across
* the gates. The switch carries no DC, so it cannot hold vgb down on wake.
xdetect_n asleep vgb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdetect_p asleep vgb vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
xshort gate_p asleep gate_n vss sg13_lv_nmos w=20u l=0.13u ng=4

* wire loads
cwire_gate_p gate_p vss 3f
cwire_gate_n gate_n vss 3f
cwire_source_p source_p vss 3f
cwire_source_n source_n vss 3f
cwire_source_mid source_mid vss 1f
cwire_asleep asleep vss 1f

.ends lo_buffer
