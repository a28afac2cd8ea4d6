lna2460 S-parameters, 1 to 100 GHz
.include cells/lna2460.sp
.include benches/environment.sp
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
op
.include benches/operating_point.sp
sp lin 991 1g 100g
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
let s12_re = real(s_1_2)
let s12_im = imag(s_1_2)
let s22_re = real(s_2_2)
let s22_im = imag(s_2_2)
set wr_singlescale
set wr_vecnames
wrdata sparam.dat s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im
.endc
.end
