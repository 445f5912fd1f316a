* Bench fixture of the iq_downmixer: sources and loads at its pins.
* The deck sets f_lo, lo_emf, f_rf and rf_amp, and drives vdd, vref
* (the bench reference's own supply) and en_drive.

x1 vdd 0 lo_p lo_n rf_p rf_n if_ip if_in if_qp if_qn en ibias iq_downmixer

* LO, 100 ohm differential
vlop lo_p_emf 0 dc {vdd/2} sin({vdd/2} {lo_emf/2} {f_lo} 0 0 0)
vlon lo_n_emf 0 dc {vdd/2} sin({vdd/2} {lo_emf/2} {f_lo} 0 0 180)
rlop lo_p_emf lo_p 50
rlon lo_n_emf lo_n 50

* RF, 100 ohm differential
vrfp rf_p_emf 0 dc {vdd/2} sin({vdd/2} {rf_amp/2} {f_rf} 0 0 0)
vrfn rf_n_emf 0 dc {vdd/2} sin({vdd/2} {rf_amp/2} {f_rf} 0 0 180)
rrfp rf_p_emf rf_p 50
rrfn rf_n_emf rf_n 50

* EN through 1 kohm
ren en_drive en 1k

* IBIAS: 50 uA mirrored onto VDD; the diode side hangs on vref, which the
* deck supplies, so only the output device draws from VDD
* 0.6 uA/um at L 2: within 4% of 50 uA with 0.2 V across the output device
iref ref_gate 0 50u
xref_diode ref_gate ref_gate vref vref sg13_lv_pmos w=80u l=2u ng=8
xref_out ibias_source ref_gate vdd vdd sg13_lv_pmos w=80u l=2u ng=8
vibias ibias_source ibias 0

* IF loads, 10 kohm in parallel with 2 pF across each pair
rif_i if_ip if_in 10k
cif_i if_ip if_in 2p
rif_q if_qp if_qn 10k
cif_q if_qp if_qn 2p
