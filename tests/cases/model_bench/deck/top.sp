top deck of the assembly test
.include sub.sp
* a comment line
.param f_lo=2.44e9 ; inline comment
xcore vdd 0 a b lo_core
.save v(xcore.xdrive0.n) v(a)
+ v(b)
.control
tran 1p 10n
.endc
.end
