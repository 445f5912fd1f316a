* lo_core in the form of the joined flat extraction, hand-written for the model's reader test.
* The filter of ip/ppf2.sp with renumbered devices, chains listed out of order with some units
* reversed, shorted dummies, wiring capacitors and one floating net; the drivers are cut down to a
* few devices on their inputs.
.subckt lo_core vdd vss i_p i_n cm lo0 lo90 lo180 lo270 vbp pd
X7 xdrive90_stage1 xdrive90_ngate1 vss vss sg13_lv_nmos w=3e-06 l=1.3e-07 ng=2 as=5.1e-13 ad=5.1e-13 ps=7.36e-06 pd=7.36e-06 pre_layout=0
X12 net_n7_5_n3 net_n7_5_n31_15 vss rsil l=27.8u w=1u
X19 net_4_5_30_8 i_n vss rsil l=27.8u w=1u
X23 vss vss vss rsil l=27.8u w=1u
X31 cm xfilter_c1c vss rsil l=4.2u w=1u
X36 net_n11_5_2_65 net_n11_5_30_8 vss rsil l=27.8u w=1u
X40 net_16_5_30_8 net_16_5_2_65 vss rsil l=27.8u w=1u
X44 o0 xdrive0_ngate1 cap_cmim l=6.32u w=6.32u
X52 xfilter_c2b o90 cap_cmim l=5.685u w=5.685u
X58 net_12_5_n31_15 o180 vss rsil l=27.8u w=1u
X61 net_n15_5_2_65 net_n15_5_n3 vss rsil l=27.8u w=1u
X66 xfilter_m0 net_n7_5_30_8 vss rsil l=27.8u w=1u
X70 net_8_5_n3 net_8_5_2_65 vss rsil l=27.8u w=1u
X73 xfilter_c1a xfilter_m0 cap_cmim l=7.895u w=7.895u
X77 net_n3_5_n31_15 net_n3_5_n3 vss rsil l=27.8u w=1u
X81 o90 xdrive90_pgate1 cap_cmim l=6.32u w=6.32u
X85 net_4_5_2_65 net_4_5_n3 vss rsil l=27.8u w=1u
X88 i_p net_n15_5_30_8 vss rsil l=27.8u w=1u
X90 xfilter_m270 xfilter_c2c vss rsil l=8.2u w=1u
X94 net_12_5_2_65 net_12_5_30_8 vss rsil l=27.8u w=1u
X97 xfilter_c1d xfilter_m270 cap_cmim l=7.895u w=7.895u
X101 net_n11_5_n31_15 xfilter_m90 vss rsil l=27.8u w=1u
X104 net_16_5_n3 net_16_5_n31_15 vss rsil l=27.8u w=1u
X108 o180 xdrive180_ngate1 cap_cmim l=6.32u w=6.32u
X111 net_n7_5_30_8 net_n7_5_2_65 vss rsil l=27.8u w=1u
X115 xfilter_c2a o0 cap_cmim l=5.685u w=5.685u
X118 cm net_8_5_30_8 vss rsil l=27.8u w=1u
X122 net_n15_5_n31_15 xfilter_m0 vss rsil l=27.8u w=1u
X125 vss vss vss rsil l=27.8u w=1u
X129 xfilter_m90 xfilter_c2a vss rsil l=8.2u w=1u
X133 net_4_5_n31_15 net_4_5_n3 vss rsil l=27.8u w=1u
X136 xfilter_m90 net_n3_5_30_8 vss rsil l=27.8u w=1u
X140 net_12_5_n3 net_12_5_2_65 vss rsil l=27.8u w=1u
X143 xdrive0_stage1 xdrive0_ngate1 vss rhigh l=33.8u w=0.5u
X147 net_8_5_2_65 net_8_5_30_8 vss rsil l=27.8u w=1u
X150 i_n xfilter_c1b vss rsil l=4.2u w=1u
X152 net_n11_5_n3 net_n11_5_2_65 vss rsil l=27.8u w=1u
X156 o270 net_16_5_n31_15 vss rsil l=27.8u w=1u
X161 xfilter_c1c xfilter_m180 cap_cmim l=7.895u w=7.895u
X164 net_n15_5_n3 net_n15_5_n31_15 vss rsil l=27.8u w=1u
X168 net_n3_5_2_65 net_n3_5_30_8 vss rsil l=27.8u w=1u
X170 o270 xdrive270_ngate1 cap_cmim l=6.32u w=6.32u
X173 xfilter_m180 net_12_5_30_8 vss rsil l=27.8u w=1u
X177 net_8_5_n31_15 net_8_5_n3 vss rsil l=27.8u w=1u
X180 vss vss cap_cmim l=7.895u w=7.895u
X184 xfilter_c2d o270 cap_cmim l=5.685u w=5.685u
X187 net_n7_5_2_65 net_n7_5_n3 vss rsil l=27.8u w=1u
X191 xfilter_m180 xfilter_c2b vss rsil l=8.2u w=1u
X194 net_n11_5_n31_15 net_n11_5_n3 vss rsil l=27.8u w=1u
X198 net_4_5_n31_15 xfilter_m180 vss rsil l=27.8u w=1u
X202 i_p xfilter_c1d vss rsil l=4.2u w=1u
X205 net_n7_5_n31_15 o0 vss rsil l=27.8u w=1u
X209 net_16_5_2_65 net_16_5_n3 vss rsil l=27.8u w=1u
X212 xfilter_c1b xfilter_m90 cap_cmim l=7.895u w=7.895u
X216 net_n3_5_n3 net_n3_5_2_65 vss rsil l=27.8u w=1u
X219 net_8_5_n31_15 xfilter_m270 vss rsil l=27.8u w=1u
X223 net_n15_5_30_8 net_n15_5_2_65 vss rsil l=27.8u w=1u
X226 xfilter_c2c o180 cap_cmim l=5.685u w=5.685u
X230 cm net_n11_5_30_8 vss rsil l=27.8u w=1u
X233 net_12_5_n3 net_12_5_n31_15 vss rsil l=27.8u w=1u
X237 xfilter_c1a cm vss rsil l=4.2u w=1u
X240 net_n3_5_n31_15 o90 vss rsil l=27.8u w=1u
X244 xfilter_m0 xfilter_c2d vss rsil l=8.2u w=1u
X247 net_16_5_30_8 xfilter_m270 vss rsil l=27.8u w=1u
X251 net_4_5_2_65 net_4_5_30_8 vss rsil l=27.8u w=1u
X254 vss vss vss rsil l=4.2u w=1u
Cw0 cm i_p 1.405e-17
Cw1 cm vss 1.38e-14
Cw2 net_14_5_n30_8 vss 4.09756e-15
Cw3 net_14_5_n30_8 xfilter_m0 1.961e-17
Cw4 net_n15_5_n3 vss 6.2e-17
Cw5 o0 vss 3.1e-15
Cw6 o0 xdrive0_ngate1 4.1e-17
Cw7 o180 vss 3.1e-15
Cw8 o270 vss 3.1e-15
Cw9 o90 vss 3.1e-15
Cw10 xdrive0_stage1 vss 2.2e-15
Cw11 xfilter_m0 xfilter_m90 2.4e-17
Rfloat0 net_14_5_n30_8 0 1e15
.ends lo_core
