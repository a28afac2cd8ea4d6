* output over $ripple, 10 MHz to 2 GHz and across both passbands
set wr_singlescale
set wr_vecnames
ac dec 100 10meg 2g
let transfer_re = real(v(rfout)/$ripple)
let transfer_im = imag(v(rfout)/$ripple)
wrdata supply_lf.dat transfer_re transfer_im
ac lin 386 23g 61.5g
let transfer_re = real(v(rfout)/$ripple)
let transfer_im = imag(v(rfout)/$ripple)
wrdata supply_band.dat transfer_re transfer_im
