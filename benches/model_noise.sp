iq_downmixer noise figure estimate: iq_mixer with its switches held in one LO phase

* ngspice has no periodic noise analysis, so this is an estimate: the gates
* are held where lo0 and lo90 are high and the noise is taken at the IF.
* The RF coupling capacitors, a short at the RF in operation, block the
* source at the IF here, so the estimate reads high.
.param f_if=5e6
.csparam fif={f_if}

vdd vdd 0 {vdd}
vref vref 0 {vdd}

* ngspice runs no .noise under KLU, which the configuration's options select;
* this option, after the header's, goes back to Sparse 1.3.
.options sparse

* mixer bias from bias_enable, with the fixture's EN and IBIAS
xbias vdd 0 en ibias pd pdb vbn vgb vbp vcm bias_enable
ren vdd en 1k
iref ref_gate 0 50u
xref_diode ref_gate ref_gate vref vref sg13_lv_pmos w=80u l=2u ng=8
xref_out ibias ref_gate vdd vdd sg13_lv_pmos w=80u l=2u ng=8

* gates held where lo0 and lo90 are both high
vlo0 lo0 0 {vdd}
vlo90 lo90 0 {vdd}
vlo180 lo180 0 0
vlo270 lo270 0 0

* RF, 100 ohm differential, as one source
vrf rf_p_emf rf_n_emf dc 0 ac 1
vrf_cm rf_n_emf 0 {vdd/2}
rrf_p rf_p_emf rf_p 50
rrf_n rf_n_emf rf_n 50

xmixer 0 rf_p rf_n lo0 lo90 lo180 lo270 if_ip if_in if_qp if_qn vcm iq_mixer

* IF loads, 10 kohm in parallel with 2 pF across each pair
rif_i if_ip if_in 10k
cif_i if_ip if_in 2p
rif_q if_qp if_qn 10k
cif_q if_qp if_qn 2p

.control
set num_threads=1
* the last 1 asks for each device's share at the one point
noise v(if_ip, if_in) vrf lin 1 $&fif $&fif 1

* output noise density of each device, V/sqrt(Hz)
setplot noise1
print all
.endc
.end
