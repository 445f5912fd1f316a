* lo_core: quadrature LO generation from the buffered LO to the mixer gates

.include ppf2.sp
.include lo_driver.sp

* Only the I inputs are driven. The Q inputs sit on the buffer's common mode,
* so every filter node shares one DC level.
.subckt lo_core vdd vss i_p i_n cm lo0 lo90 lo180 lo270 vbp pd

xfilter i_p i_n cm cm o0 o90 o180 o270 vss ppf2

* one driver per phase
xdrive0 vdd vss o0 lo0 vbp pd lo_driver
xdrive90 vdd vss o90 lo90 vbp pd lo_driver
xdrive180 vdd vss o180 lo180 vbp pd lo_driver
xdrive270 vdd vss o270 lo270 vbp pd lo_driver

.ends lo_core
