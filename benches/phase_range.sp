iq_downmixer quadrature at the mixer gates, at the ends of the LO input range
.include phase_body.sp
