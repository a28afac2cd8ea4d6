* 6 dB pi pad between a 290 K source and a noiseless load
* circuit temperature in kelvin, the ngspice default of 27 C
.param temperature=300.15

vsrc in 0 dc 0 ac 1
rsource in a 50 dtemp={290-temperature}
* The pad sits at 290 K as well, where its noise figure equals its loss.
rshunt1 a 0 150.476 dtemp={290-temperature}
rseries a out 37.352 dtemp={290-temperature}
rshunt2 out 0 150.476 dtemp={290-temperature}
rload out 0 50 noisy=0

.noise v(out) vsrc lin 386 23g 61.5g

.control
set num_threads=1
run
setplot noise1
let inoise = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise
.endc
.end
