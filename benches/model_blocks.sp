lna2460 model blocks, the chain cut at the stage 1 collector node
* benches/model.py puts the kit header, the cells and the cut top level lna2460_cut ahead of this.
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out stage1_out stage2_in lna2460_cut

* four 50 ohm ports, stage 1 from rfin to stage1_port, stage 2 from stage2_in to rfout
* Only the two source resistors make noise, each at 290 K, so each noise run sees its own source.
vport1 port1 0 dc 0 ac 0
rport1 port1 rfin 50
vport2 port2 0 dc 0 ac 0
rport2 port2 stage1_port 50 noisy=0
vport3 port3 0 dc 0 ac 0
rport3 port3 stage2_in 50
vport4 port4 0 dc 0 ac 0
rport4 port4 rfout 50 noisy=0

* bias tee for the collector port
* The collector node sits near vcc, so port 2 reaches it through 10 nF, 8 mOhm at 2 GHz.
cblock2 stage1_port stage1_out 10n

.control
set num_threads=1
op
.include benches/operating_point.sp
set wr_singlescale
set wr_vecnames

* stage 1 driven at rfin
alter vport1 acmag = 1
ac lin 30 2g 60g
let input_re = real(v(rfin))
let input_im = imag(v(rfin))
let output_re = real(v(stage1_port))
let output_im = imag(v(stage1_port))
wrdata stage1_forward.dat input_re input_im output_re output_im
alter vport1 acmag = 0

* stage 1 driven at its output
alter vport2 acmag = 1
ac lin 30 2g 60g
let output_re = real(v(stage1_port))
let output_im = imag(v(stage1_port))
wrdata stage1_reverse.dat output_re output_im
alter vport2 acmag = 0

* stage 2 driven at its input
alter vport3 acmag = 1
ac lin 30 2g 60g
let input_re = real(v(stage2_in))
let input_im = imag(v(stage2_in))
let output_re = real(v(rfout))
let output_im = imag(v(rfout))
wrdata stage2_forward.dat input_re input_im output_re output_im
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
wrdata supply.dat stage1_re stage1_im stage2_in_re stage2_in_im stage2_re stage2_im
alter vsupply acmag = 0

* source resistors at 290 K at every corner, as in the noise bench
let celsius = @rport4[temp]
alter rport1 dtemp = 16.85 - celsius
alter rport3 dtemp = 16.85 - celsius

alter vport1 acmag = 1
noise v(stage1_port) vport1 lin 19 24g 60g
* noise leaves its integrated plot current, so step back to the spectrum
setplot previous
let inoise = inoise_spectrum
wrdata stage1_noise.dat inoise
alter vport1 acmag = 0

alter vport3 acmag = 1
noise v(rfout) vport3 lin 19 24g 60g
setplot previous
let inoise = inoise_spectrum
wrdata stage2_noise.dat inoise
.endc
.end
