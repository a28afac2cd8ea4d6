280 pH coil of 8 um width, one end grounded
.include cells/coil.sp
xtest a 0 0 coil inductance=280p f1=40g f2=40g width=8u

.control
set num_threads=1
op
listing e
.endc
.end
