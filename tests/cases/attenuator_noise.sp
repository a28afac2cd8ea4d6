* 6 dB pi pad between a 290 K source and a noiseless load, at 85 C
* We set 290 K as the noise bench does, from the temperature read back after the operating point.
* The deck runs hot, so that a right answer cannot come from the ngspice default.
.temp 85

vsrc in 0 dc 0 ac 1
rsource in a 50
* The pad sits at 290 K as well, where its noise figure equals its loss.
rshunt1 a 0 150.476
rseries a out 37.352
rshunt2 out 0 150.476
rload out 0 50 noisy=0

.control
set num_threads=1
op
let celsius = @rload[temp]
alter rsource dtemp = 16.85 - celsius
alter rshunt1 dtemp = 16.85 - celsius
alter rseries dtemp = 16.85 - celsius
alter rshunt2 dtemp = 16.85 - celsius
noise v(out) vsrc lin 386 23g 61.5g
setplot noise1
let inoise = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise
.endc
.end
