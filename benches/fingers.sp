* One multi-finger transistor against its fingers as separate transistors
* The kit gives a transistor's outer fringe capacitance as cfrw/ng, so the two
* forms carry different fringe capacitance while their DC currents agree.
* This is the check behind doc/mismatch.rst (Extraction and unit instances);
* the sign-off does not run it. Run it with ngspice -b fingers.sp after
* copying the kit's libs.tech/ngspice/.spiceinit beside it, with PDK_ROOT set.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
vdd vdd 0 1.2
vg g 0 dc 0.6 ac 1
vd d 0 0.6
vd2 d2 0 0.6
vdn dn 0 0.6
vdn2 dn2 0 0.6

* a stage-1 PMOS unit of lo_driver: two 0.5 um fingers, joined and apart
xa d g vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2 as=0.19p ad=0.095p ps=2.76u pd=1.38u pre_layout=0
xb1 d2 g vdd vdd sg13_lv_pmos w=0.5u l=0.2u ng=1 as=0.095p ad=0.0475p ps=1.38u pd=0.69u pre_layout=0
xb2 d2 g vdd vdd sg13_lv_pmos w=0.5u l=0.2u ng=1 as=0.095p ad=0.0475p ps=1.38u pd=0.69u pre_layout=0

* a gain-stage NMOS of lo_driver: two 1.5 um fingers, joined and apart
xc dn g 0 0 sg13_lv_nmos w=3u l=0.13u ng=2 as=0.5p ad=0.3p ps=3u pd=2u pre_layout=0
xe1 dn2 g 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.25p ad=0.15p ps=1.5u pd=1u pre_layout=0
xe2 dn2 g 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.25p ad=0.15p ps=1.5u pd=1u pre_layout=0

.control
set num_threads=1
op
print i(vd) i(vd2) i(vdn) i(vdn2)
ac lin 1 2.44e9 2.44e9
* phase of each drain current in degrees, joined against apart
print ph(i(vd))*180/pi ph(i(vd2))*180/pi ph(i(vdn))*180/pi ph(i(vdn2))*180/pi
.endc
.end
