lna2460 S-parameters with 10 pH in each ground pin
.include cells/lna2460.sp
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out lna2460
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
op
.include benches/operating_point.sp
alter lground = 10p
alter lground_out = 10p
.include benches/sparam_sweep.sp
.endc
.end
