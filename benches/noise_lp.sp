lna2460 noise figure in low-power mode, both passbands
.include cells/lna2460.sp
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out lna2460
vin source 0 dc 0 ac 1
rsource source rfin 50
* A noisy load would add 1/G to F.
rload rfout 0 50 noisy=0

.control
set num_threads=1
alter vlow_power dc = 1.2
op
.include benches/operating_point.sp

* source resistor at 290 K at every corner
* We read the corner's temperature back, since neither temp= nor dtemp with temper gave 4kT0R here.
let celsius = @rload[temp]
alter rsource dtemp = 16.85 - celsius
noise v(rfout) vin lin 386 23g 61.5g
setplot noise1
let inoise = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise
.endc
.end
