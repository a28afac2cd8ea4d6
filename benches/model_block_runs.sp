* stage runs of benches/model_blocks.sp in one mode, into {$prefix}NAME.dat
* Every source's acmag is back at 0 at the end, so the next mode starts clean.

* stage 1 driven at rfin
alter vport1 acmag = 1
ac lin 30 2g 60g
let input_re = real(v(rfin))
let input_im = imag(v(rfin))
let output_re = real(v(stage1_port))
let output_im = imag(v(stage1_port))
wrdata {$prefix}stage1_forward.dat input_re input_im output_re output_im
alter vport1 acmag = 0

* stage 1 driven at its output
alter vport2 acmag = 1
ac lin 30 2g 60g
let output_re = real(v(stage1_port))
let output_im = imag(v(stage1_port))
wrdata {$prefix}stage1_reverse.dat output_re output_im
alter vport2 acmag = 0

* stage 2 driven at its input
alter vport3 acmag = 1
ac lin 30 2g 60g
let input_re = real(v(stage2_in))
let input_im = imag(v(stage2_in))
let output_re = real(v(rfout))
let output_im = imag(v(rfout))
wrdata {$prefix}stage2_forward.dat input_re input_im output_re output_im
alter vport3 acmag = 0

* ripple at the vcc pin, every port terminated
alter vsupply acmag = 1
ac lin 30 2g 60g
let stage1_re = real(v(stage1_port)/v(vcc))
let stage1_im = imag(v(stage1_port)/v(vcc))
let stage2_in_re = real(v(stage2_in)/v(vcc))
let stage2_in_im = imag(v(stage2_in)/v(vcc))
let stage2_re = real(v(rfout)/v(vcc))
let stage2_im = imag(v(rfout)/v(vcc))
wrdata {$prefix}supply.dat stage1_re stage1_im stage2_in_re stage2_in_im stage2_re stage2_im
alter vsupply acmag = 0

* source resistors at 290 K at every corner, as in the noise bench
* A resistor reads 0 K until an analysis has run, so we read its temperature here and not at the top.
let celsius = @rport4[temp]
alter rport1 dtemp = 16.85 - celsius
alter rport3 dtemp = 16.85 - celsius

alter vport1 acmag = 1
noise v(stage1_port) vport1 lin 19 24g 60g
* noise leaves its integrated plot current, so step back to the spectrum
setplot previous
let inoise = inoise_spectrum
wrdata {$prefix}stage1_noise.dat inoise
alter vport1 acmag = 0

alter vport3 acmag = 1
noise v(rfout) vport3 lin 19 24g 60g
setplot previous
let inoise = inoise_spectrum
wrdata {$prefix}stage2_noise.dat inoise
alter vport3 acmag = 0
