lna2460 whole chain at 24 GHz against the model, and its standby feedthrough
* benches/model.py puts the kit header and the cells ahead of this.
.include cells/lna2460.sp
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out lna2460
vport1 port1 0 dc 0 ac 1
rport1 port1 rfin 50
rport2 rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
.include benches/operating_point.sp
ac lin 3 23.5g 24.5g
let output_re = real(v(rfout))
let output_im = imag(v(rfout))
wrdata chain.dat output_re output_im

* low power
alter vlow_power dc = 1.2
ac lin 3 23.5g 24.5g
let output_re = real(v(rfout))
let output_im = imag(v(rfout))
wrdata chain_low_power.dat output_re output_im
alter vlow_power dc = 0

* standby, on the blocks deck's grid
alter venable dc = 0
op
let ic1_standby_pa = -1e12*i(l.xdut.xload1.xparallel.lcoil)
let ic2_standby_pa = -1e12*i(l.xdut.xload2.xparallel.lcoil)
print ic1_standby_pa ic2_standby_pa
ac lin 30 2g 60g
let output_re = real(v(rfout))
let output_im = imag(v(rfout))
wrdata standby.dat output_re output_im

* ripple at the vcc pin in standby
alter vport1 acmag = 0
alter vsupply acmag = 1
ac lin 30 2g 60g
let supply_re = real(v(rfout)/v(vcc))
let supply_im = imag(v(rfout)/v(vcc))
wrdata standby_supply.dat supply_re supply_im
.endc
.end
