iq_downmixer quadrature at the mixer gates, nominal LO level
.param lo_emf=0.4
.include phase_body.sp
