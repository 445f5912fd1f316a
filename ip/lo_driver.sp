* lo_driver: limiting driver from one filter phase to one mixer gate pair

* Each gain stage draws a current mirrored from vbp, so its gain holds at
* ss_cold, where a self-biased inverter sits below threshold. Three stages
* are needed: two give about 4 at 2.44 GHz and leave the gates short of
* full swing at ss_cold.
.subckt lo_driver vdd vss in out vbp pd

* gain stage 1
* 60 fF coupling, five times the gate load: 0.9 of the phase reaches the gates
xcouple_n1 in ngate1 cap_cmim w=6.32u l=6.32u
xcouple_p1 in pgate1 cap_cmim w=6.32u l=6.32u
* 200 kohm on the PMOS gate, a 12 MHz corner
* The PMOS gate's corner must sit well below the NMOS loops' crossing near
* 100 MHz: at 26 MHz it took the stage 2 loop down to 64 deg of margin.
xbias_p1 vbp pgate1 vss rhigh w=0.5u l=67.6u b=0
* 100 kohm self-bias, loop crossing near 100 MHz
xbias_n1 stage1 ngate1 vss rhigh w=0.5u l=33.8u b=0
* 2 um fingers as the vbp diode: 80 uA at 20 uA/um, gm/ID 8 (tt table)
xmp1 stage1 pgate1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* 27 uA/um, gm/ID 9.5 at L 0.13 (tt table)
xmn1 stage1 ngate1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* gain stage 2
xcouple_n2 stage1 ngate2 cap_cmim w=6.32u l=6.32u
xcouple_p2 stage1 pgate2 cap_cmim w=6.32u l=6.32u
xbias_p2 vbp pgate2 vss rhigh w=0.5u l=67.6u b=0
xbias_n2 stage2 ngate2 vss rhigh w=0.5u l=33.8u b=0
xmp2 stage2 pgate2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn2 stage2 ngate2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* gain stage 3
* twice the size: it drives the first inverter
xcouple_n3 stage2 ngate3 cap_cmim w=8.16u l=8.16u
xcouple_p3 stage2 pgate3 cap_cmim w=8.16u l=8.16u
xbias_p3 vbp pgate3 vss rhigh w=0.5u l=67.6u b=0
xbias_n3 stage3 ngate3 vss rhigh w=0.5u l=33.8u b=0
xmp3 stage3 pgate3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xmn3 stage3 ngate3 vss vss sg13_lv_nmos w=6u l=0.13u ng=3

* power-down complement
xpd_p pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpd_n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* trip-point replica for the first inverter
* The first inverter is biased from a replica and not through its own rhigh
* loop. Such a loop also holds the second inverter at its trip point, whose
* Miller capacitance left the loop with no phase margin. In power-down the
* footer opens and the pull-up lifts the trip line to vdd, so out goes low.
* same P/N ratio as the first inverter
xtrip_p trip trip vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xtrip_n trip trip footer vss sg13_lv_nmos w=1u l=0.13u ng=1
xfooter footer pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xpullup trip pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* first inverter, AC-coupled and biased at its trip point
* 100 fF coupling, seven times the inverter's input
* trip 0.61 V at tt and 0.54 V at ss_hot for a 2:1 P/N (inverter tables)
xcouple_trip stage3 square cap_cmim w=8.16u l=8.16u
xbias_trip trip square vss rhigh w=0.5u l=33.8u b=0
xinv1_p inverted1 square vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xinv1_n inverted1 square vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* second inverter, fan-out 2.7
* FO4 delay 39 ps at tt and 58 ps at ss_hot for Wn 8 um (inverter tables)
xinv2_p inverted2 inverted1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xinv2_n inverted2 inverted1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* output inverter
* 10-90% under 40 ps at ss_hot into two 16 um switch gates and 15 fF,
* PMOS 2.75 times the NMOS for equal edges there
* Cin 38 fF for Wn 8 / Wp 16 at ss_hot (inverter table), so this stage
* loads the second inverter about 2.7 times its own input
xinv3_p out inverted2 vdd vdd sg13_lv_pmos w=44u l=0.13u ng=22
xinv3_n out inverted2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8

.ends lo_driver
