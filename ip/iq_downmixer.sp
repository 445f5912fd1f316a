* iq_downmixer: LO buffer, polyphase LO core and passive I/Q mixer
.include bias_enable.sp
.include lo_buffer.sp
.include lo_core.sp
.include iq_mixer.sp

.subckt iq_downmixer vdd vss lo_p lo_n rf_p rf_n if_ip if_in if_qp if_qn en ibias

xbias vdd vss en ibias pd pdb vbn vgb vbp vcm bias_enable
xbuffer vdd vss lo_p lo_n lo_i_p lo_i_n lo_cm vbn vgb lo_buffer
xcore vdd vss lo_i_p lo_i_n lo_cm lo0 lo90 lo180 lo270 vbp pd lo_core
xmixer vss rf_p rf_n lo0 lo90 lo180 lo270 if_ip if_in if_qp if_qn vcm iq_mixer

* wire loads
* The four gate lines run about 60 um from the core's edge to the quads.
cwlo0 lo0 vss 15f
cwlo90 lo90 vss 15f
cwlo180 lo180 vss 15f
cwlo270 lo270 vss 15f
cwbufp lo_i_p vss 5f
cwbufn lo_i_n vss 5f
cwcm lo_cm vss 3f
cwrfp rf_p vss 10f
cwrfn rf_n vss 10f
cwifip if_ip vss 5f
cwifin if_in vss 5f
cwifqp if_qp vss 5f
cwifqn if_qn vss 5f
cwvbp vbp vss 10f
cwvcm vcm vss 10f
cwvbn vbn vss 5f
cwvgb vgb vss 5f
cwpd pd vss 10f
cwpdb pdb vss 5f

.ends iq_downmixer
