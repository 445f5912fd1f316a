* included file: its first line is not a title
.subckt lo_core vdd vss a b
r1 a b 1k
.subckt inner x y
r2 x y 1k
.ends inner
.ends lo_core
.subckt helper a b
r3 a b 1k
.ends helper
