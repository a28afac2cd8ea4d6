lna2460 S-parameters in low-power mode, 1 to 100 GHz
.include cells/lna2460.sp
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out lna2460
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
alter vlow_power dc = 1.2
op
.include benches/operating_point.sp
.include benches/sparam_sweep.sp
.endc
.end
