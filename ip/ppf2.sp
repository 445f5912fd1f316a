* ppf2: second-order RC polyphase filter with staggered poles

* One filter resistor, 1 kohm at typical, drawn as five rsil units in series.
* Five units also model the substrate capacitance spread along the resistor,
* about 19 fF in all, which makes its transfer admittance lag by wRCp/6.
.subckt ppf2_r a b vss
xu1 a n1 vss rsil w=1u l=27.8u b=0
xu2 n1 n2 vss rsil w=1u l=27.8u b=0
xu3 n2 n3 vss rsil w=1u l=27.8u b=0
xu4 n3 n4 vss rsil w=1u l=27.8u b=0
xu5 n4 b vss rsil w=1u l=27.8u b=0
.ends ppf2_r

* Second-order cascade with staggered poles, sized from its transfer function
* G2 (Explicit Analysis of RC Polyphase Filter for I, Q Signal Generation and
* Image Rejection, Section IV). Output k takes R from input k and C from input
* k+90, so o90 lags o0.
* Each capacitor has a small rsil in series that lags its branch by the
* same wRsC as the distributed capacitance lags the resistor branch
* (Rs C = R Cp / 6); both scale with frequency and rsil spread, so
* quadrature holds over the band and the corners.
.subckt ppf2 i_p i_n q_p q_n o0 o90 o180 o270 vss

* section 1, f1 = 1.68 GHz: 1 kohm, 94.7 fF
xr1a i_p m0 vss ppf2_r
xr1b q_p m90 vss ppf2_r
xr1c i_n m180 vss ppf2_r
xr1d q_n m270 vss ppf2_r
xs1a q_p c1a vss rsil w=1u l=4.2u b=0
xs1b i_n c1b vss rsil w=1u l=4.2u b=0
xs1c q_n c1c vss rsil w=1u l=4.2u b=0
xs1d i_p c1d vss rsil w=1u l=4.2u b=0
xc1a c1a m0 cap_cmim w=7.895u l=7.895u
xc1b c1b m90 cap_cmim w=7.895u l=7.895u
xc1c c1c m180 cap_cmim w=7.895u l=7.895u
xc1d c1d m270 cap_cmim w=7.895u l=7.895u

* section 2, f2 = 3.22 GHz: 1 kohm, 49.4 fF
xr2a m0 o0 vss ppf2_r
xr2b m90 o90 vss ppf2_r
xr2c m180 o180 vss ppf2_r
xr2d m270 o270 vss ppf2_r
xs2a m90 c2a vss rsil w=1u l=8.2u b=0
xs2b m180 c2b vss rsil w=1u l=8.2u b=0
xs2c m270 c2c vss rsil w=1u l=8.2u b=0
xs2d m0 c2d vss rsil w=1u l=8.2u b=0
xc2a c2a o0 cap_cmim w=5.685u l=5.685u
xc2b c2b o90 cap_cmim w=5.685u l=5.685u
xc2c c2c o180 cap_cmim w=5.685u l=5.685u
xc2d c2d o270 cap_cmim w=5.685u l=5.685u

.ends ppf2
