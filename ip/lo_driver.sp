* lo_driver: limiting driver from one filter phase to one mixer gate pair

* Each gain stage draws a current mirrored from vbp, so its gain holds at
* ss_cold, where a self-biased inverter sits below threshold. Three stages
* are needed: two give about 4 at 2.44 GHz and leave the gates short of
* full swing at ss_cold.
*
* Devices that set the quadrature's spread are written as repeated units of
* two fingers with a shared drain. The kit draws its length and width
* offsets once per instance, and the extracted core keeps every finger as
* an instance, so a device drawn as one instance of many fingers would read
* its mismatch as if it were a single finger. The PMOS length offset sets
* most of the spread at L = 0.13 um.
.subckt lo_driver vdd vss in out vbp pd

* gain stage 1
* 60 fF coupling: 0.75 of the phase reaches the PMOS gates, 0.9 the NMOS gates
xcouple_n1 in ngate1 cap_cmim w=6.32u l=6.32u
xcouple_p1 in pgate1 cap_cmim w=6.32u l=6.32u
* 100 kohm on the PMOS gate, a 17 MHz corner with the gate's 95 fF
* The corner must sit well below the NMOS loops' crossing near 100 MHz
* (76 to 82 deg of margin here, loop bench). With 200 kohm the PMOS gates,
* kicked above vdd as the stages start, held a wake at ss_hot to 135 ns.
xbias_p1 vbp pgate1 vss rhigh w=0.5u l=33.8u b=0
* 100 kohm self-bias, loop crossing near 100 MHz
xbias_n1 stage1 ngate1 vss rhigh w=0.5u l=33.8u b=0
* current source and gain, 160 uA: 13 uA/um at L 0.2 on the vbp diode's gate voltage (tt table)
* L 0.2 and 2.4 um2 hold the current's spread to 1% against 2.3% at 4 um by 0.13 um
xmp1_1 stage1 pgate1 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp1_2 stage1 pgate1 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp1_3 stage1 pgate1 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp1_4 stage1 pgate1 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp1_5 stage1 pgate1 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp1_6 stage1 pgate1 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp1_7 stage1 pgate1 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp1_8 stage1 pgate1 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp1_9 stage1 pgate1 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp1_10 stage1 pgate1 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp1_11 stage1 pgate1 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp1_12 stage1 pgate1 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
* 27 uA/um, gm/ID 9.4 at L 0.13 (tt table)
xmn1_1 stage1 ngate1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn1_2 stage1 ngate1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* gain stage 2
xcouple_n2 stage1 ngate2 cap_cmim w=6.32u l=6.32u
xcouple_p2 stage1 pgate2 cap_cmim w=6.32u l=6.32u
xbias_p2 vbp pgate2 vss rhigh w=0.5u l=33.8u b=0
xbias_n2 stage2 ngate2 vss rhigh w=0.5u l=33.8u b=0
xmp2_1 stage2 pgate2 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp2_2 stage2 pgate2 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp2_3 stage2 pgate2 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp2_4 stage2 pgate2 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp2_5 stage2 pgate2 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp2_6 stage2 pgate2 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp2_7 stage2 pgate2 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp2_8 stage2 pgate2 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp2_9 stage2 pgate2 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp2_10 stage2 pgate2 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp2_11 stage2 pgate2 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmp2_12 stage2 pgate2 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmn2_1 stage2 ngate2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn2_2 stage2 ngate2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* gain stage 3
* 1.5 times stage 2: it drives the first inverter
xcouple_n3 stage2 ngate3 cap_cmim w=8.16u l=8.16u
xcouple_p3 stage2 pgate3 cap_cmim w=8.16u l=8.16u
xbias_p3 vbp pgate3 vss rhigh w=0.5u l=33.8u b=0
xbias_n3 stage3 ngate3 vss rhigh w=0.5u l=33.8u b=0
xmp3_1 stage3 pgate3 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2
xmp3_2 stage3 pgate3 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2
xmp3_3 stage3 pgate3 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2
xmp3_4 stage3 pgate3 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2
xmp3_5 stage3 pgate3 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2
xmp3_6 stage3 pgate3 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2
xmp3_7 stage3 pgate3 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2
xmp3_8 stage3 pgate3 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2
xmp3_9 stage3 pgate3 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2
xmn3 stage3 ngate3 vss vss sg13_lv_nmos w=9u l=0.13u ng=6

* power-down complement
* The 2 um NMOS turns the square pull-up on 0.3 ns sooner than 0.5 um did,
* ahead of the stage 3 fall that the stage pull-downs start: with 0.5 um the
* four gates were high together for 0.5 ns at ss_hot on the extracted core.
xpd_p pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpd_n pdb pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* gain stage outputs held low in power-down
* With vbp at vdd the stages float and drift for microseconds, so a wake
* after a short sleep started from another state than one from a long
* sleep. Their NMOS gates follow through the rhigh within 10 ns.
xsleep1 stage1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsleep2 stage2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsleep3 stage3 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* first inverter input held high in power-down
* As the stages shut down, stage3 falls and kicks this node down through
* its coupling capacitor, below the trip point of all four first inverters
* at once, and the four gates go high together until the pull-up lifts it:
* 0.28 ns with this 4 um device (wake bench, ss_hot, schematic).
xsleep_square square pdb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* trip-point replica for the first inverter
* The first inverter is biased from a replica and not through its own rhigh
* loop. Such a loop also holds the second inverter at its trip point, whose
* Miller capacitance left the loop with no phase margin. In power-down the
* footer opens and the pull-up lifts the trip line to vdd, so out goes low.
* a twelfth of the first inverter, at its lengths
xtrip_p trip trip vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtrip_n trip trip footer vss sg13_lv_nmos w=0.625u l=0.16u ng=1
xfooter footer pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xpullup trip pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* first inverter, AC-coupled and biased at its trip point
* 150 fF coupling, six times the inverter's input
* Its 100 kohm time constant sets how fast the input comes back to the
* trip point after the wake's start-up kicks: 200 fF added 12 ns to a wake
* at ss_hot, and with 100 fF the extracted gates fell short of 90% of the
* supply at ss_hot and 2.48 GHz.
* The NMOS at L 0.16 and 1.2 um2 halves the spread that its threshold
* gives the first inverter's falling edge.
xcouple_trip stage3 square cap_cmim w=10u l=10u
xbias_trip trip square vss rhigh w=0.5u l=33.8u b=0
xinv1_p_1 inverted1 square vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xinv1_p_2 inverted1 square vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xinv1_p_3 inverted1 square vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xinv1_p_4 inverted1 square vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xinv1_p_5 inverted1 square vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xinv1_p_6 inverted1 square vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xinv1_p_7 inverted1 square vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xinv1_p_8 inverted1 square vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xinv1_p_9 inverted1 square vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xinv1_p_10 inverted1 square vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xinv1_p_11 inverted1 square vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xinv1_p_12 inverted1 square vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
xinv1_n inverted1 square vss vss sg13_lv_nmos w=7.5u l=0.16u ng=4

* second inverter, fan-out 2.7
* FO4 delay 39 ps at tt and 58 ps at ss_hot for Wn 8 um (inverter tables)
xinv2_p_1 inverted2 inverted1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xinv2_p_2 inverted2 inverted1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xinv2_p_3 inverted2 inverted1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xinv2_p_4 inverted2 inverted1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xinv2_p_5 inverted2 inverted1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xinv2_p_6 inverted2 inverted1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xinv2_p_7 inverted2 inverted1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xinv2_p_8 inverted2 inverted1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xinv2_n inverted2 inverted1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* output inverter
* 10-90% under 40 ps at ss_hot into two 16 um switch gates and 15 fF,
* PMOS 2.75 times the NMOS for equal edges there
* Cin 38 fF for Wn 8 / Wp 16 at ss_hot (inverter table), so this stage
* loads the second inverter about 2.7 times its own input
xinv3_p_1 out inverted2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xinv3_p_2 out inverted2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xinv3_p_3 out inverted2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xinv3_p_4 out inverted2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xinv3_p_5 out inverted2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xinv3_p_6 out inverted2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xinv3_p_7 out inverted2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xinv3_p_8 out inverted2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xinv3_p_9 out inverted2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xinv3_p_10 out inverted2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xinv3_p_11 out inverted2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xinv3_n out inverted2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8

.ends lo_driver
