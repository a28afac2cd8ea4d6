lna2460 supply power in low-power mode, no RF
.include cells/lna2460.sp
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out lna2460
rsource rfin 0 50
rload rfout 0 50

.control
set num_threads=1
alter vlow_power dc = 1.2
op
.include benches/operating_point.sp
tran 10p 20n
* The reference current is drawn from vcc too, so it counts.
let vcc = v(vcc)
let ivcc = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata power.dat vcc ivcc
.endc
.end
