* bias_enable: reference mirrors, buffer gate bias, VCM_MIX and enable lines

* The reference is a self-biased low-voltage cascode: the drop across its
* rppd holds the reference device near 0.15 V drain, close to the buffer
* tail, and the cascodes keep the vbp sink at 40 uA while vbp moves with vdd.
.subckt bias_enable vdd vss en ibias pd pdb vbn vgb vbp vcm

* enable inverters
xpd_n pd en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpd_p pd en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpdb_n pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpdb_p pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* late enable lines, about 2 ns behind pd and pdb
* The bias must shut down after the drivers have pulled their first inverter
* inputs up. When it went with pd, the buffer and stage currents fell at once,
* the stages kicked all four inputs below their trip points, and the four
* gates were high together for 0.3 ns at ss_hot.
* 20 kohm and 100 fF
xlate_r pdb pdb_slow vss rhigh w=0.5u l=6.76u b=0
xlate_c pdb_slow vss cap_cmim w=8.16u l=8.16u
xpd_late_n pd_late pdb_slow vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpd_late_p pd_late pdb_slow vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpdb_late_n pdb_late pd_late vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpdb_late_p pdb_late pd_late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* reference switch, opened in power-down
* PMOS because the pin sits near 0.85 V, too high for an NMOS at 1.08 V
xswitch cascode pd_late ibias vdd sg13_lv_pmos w=8u l=0.13u ng=2

* reference
* 3.0 kohm: 0.15 V cascode bias at 50 uA
xreference_drop cascode vbn vss rppd w=1u l=11.3u b=0
* 20 uA/um, gm/ID 10.3 at L 0.13 (tt table), as the buffer tail
xreference_cascode vbn cascode reference_drain vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xreference reference_drain vbn vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xreference_off vbn pd_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* driver bias, 40 uA
* The sinks are 2.15 um wide because a 2 um finger carries 5% less than its
* share of the 2.5 um reference.
xvbp_diode vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xvbp_cascode vbp cascode vbp_drain vss sg13_lv_nmos w=2.15u l=0.13u ng=1
xvbp_sink vbp_drain vbn vss vss sg13_lv_nmos w=2.15u l=0.13u ng=1
xvbp_off vbp pdb_late vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* PMOS master, 40 uA
* 2.5 uA/um, gm/ID 12.3 at L 0.3 (tt table)
xmaster_diode master master vdd vdd sg13_lv_pmos w=16u l=0.3u ng=4
xmaster_cascode master cascode master_drain vss sg13_lv_nmos w=2.15u l=0.13u ng=1
xmaster_sink master_drain vbn vss vss sg13_lv_nmos w=2.15u l=0.13u ng=1
xmaster_off master pdb_late vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* buffer gate bias, 150 uA
* vgb is three pair fingers' gate-source voltage above 0.19 V, so the buffer
* tail drain sits between 0.15 and 0.22 V over the corners. Wake sets the
* current: 150 uA charges the two buffer gates in about 10 ns.
xreplica_source vgb master vdd vdd sg13_lv_pmos w=60u l=0.3u ng=15
* three pair fingers at the pair's 8 uA/um
xreplica vgb vgb replica_bottom vss sg13_lv_nmos w=18.75u l=0.13u ng=3
* 1.27 kohm
xreplica_drop replica_bottom vss vss rppd w=2u l=9.48u b=0
xreplica_off vgb pd_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* VCM_MIX, 40 uA into 6.3 kohm
xvcm_source vcm master vdd vdd sg13_lv_pmos w=16u l=0.3u ng=4
xvcm_drop vcm vss vss rppd w=1u l=23.8u b=0
* 0.49 pF decoupling
xvcm_hold vcm vss cap_cmim w=18u l=18u
xvcm_off vcm pd_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* wire loads
cwire_cascode cascode vss 2f
cwire_reference_drain reference_drain vss 1f
cwire_vbp_drain vbp_drain vss 1f
cwire_master master vss 3f
cwire_master_drain master_drain vss 1f
cwire_replica_bottom replica_bottom vss 1f

.ends bias_enable
