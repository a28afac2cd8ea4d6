lna2460 supply to output transfer in low-power mode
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
alter vsupply acmag = 1

* measured from the vcc pin, so the bench feed does not count
set ripple = v(vcc)
.include benches/transfer_sweeps.sp
.endc
.end
