lna2460 whole chain at 24 GHz, against the model
* benches/model.py puts the kit header and the cells ahead of this.
.include cells/lna2460.sp
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out lna2460
vport1 port1 0 dc 0 ac 1
rport1 port1 rfin 50
rport2 rfout 0 50

.control
set num_threads=1
op
.include benches/operating_point.sp
ac lin 3 23.5g 24.5g
let output_re = real(v(rfout))
let output_im = imag(v(rfout))
set wr_singlescale
set wr_vecnames
wrdata chain.dat output_re output_im
.endc
.end
