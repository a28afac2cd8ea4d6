lna2460 coil values as ngspice expands them
.include cells/lna2460.sp
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out lna2460
rsource rfin 0 50
rload rfout 0 50

.control
set num_threads=1
op
* The post script reads the coils from this listing in the log.
listing e
.endc
.end
