* 6 dB pi pad driven by 24, 40 and 60 GHz tones from 50 ohm
vtone24 in mid1 dc 0 sin(0 10m 24g)
vtone40 mid1 mid2 dc 0 sin(0 10m 40g)
vtone60 mid2 0 dc 0 sin(0 10m 60g)
rsource in a 50
rshunt1 a 0 150.476
rseries a out 37.352
rshunt2 out 0 150.476
rload out 0 50

.tran 0.1p 600p

.control
set num_threads=1
run
linearize
let rfout = v(out)
let source = v(in)
set wr_singlescale
set wr_vecnames
wrdata concurrent.dat rfout source
.endc
.end
