lna2460 supply to output transfer
.include cells/lna2460.sp
.include benches/environment.sp
rsource rfin 0 50
rload rfout 0 50

.control
set num_threads=1
op
.include benches/operating_point.sp
alter vsupply acmag = 1
set wr_singlescale
set wr_vecnames

* measured from the vcc pin, so the bench feed does not count
ac dec 100 10meg 2g
let transfer_re = real(v(rfout)/v(vcc))
let transfer_im = imag(v(rfout)/v(vcc))
wrdata supply_lf.dat transfer_re transfer_im

ac lin 386 23g 61.5g
let transfer_re = real(v(rfout)/v(vcc))
let transfer_im = imag(v(rfout)/v(vcc))
wrdata supply_band.dat transfer_re transfer_im
.endc
.end
