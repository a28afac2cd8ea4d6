* S-parameters from 1 to 100 GHz into sparam.dat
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
