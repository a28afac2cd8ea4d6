lna2460 supply ripple through the CB base feeds alone
.include cells/lna2460.sp
.include benches/environment.sp
rsource rfin 0 50
rload rfout 0 50

* Norton form of 1 V of ripple behind each 500 ohm CB base feed
* The supply source stays quiet, so the output holds only the share of these two paths, per volt
* on the vcc pin.
iripple1 0 xdut.xstage1.base dc 0 ac 2m
iripple2 0 xdut.xstage2.base dc 0 ac 2m

.control
set num_threads=1
op
.include benches/operating_point.sp
* the injected currents stand for 1 V on the pin
set ripple = 1
.include benches/transfer_sweeps.sp
.endc
.end
