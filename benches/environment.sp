* supply feed, reference current and ground pins shared by every bench
vsupply supply 0 {vdd}
rsupply supply feed 0.5
lsupply feed vcc 1n
xdecouple vcc 0 cap_cmim w=81.6u l=81.6u

* reference current source and its 50 kOhm output resistance
* At one Vbe the 50 kOhm adds about 13 uA, so iref is near 363 uA and each stage near 3.63 mA.
ireference vcc reference 350u
rreference vcc reference 50k
* ammeter for the current into the iref pin
vreference reference iref 0

* mode pins from 1.2 V logic, on and at full power
* Each logic driver has 1 kOhm of output resistance. A low-power bench alters vlow_power to 1.2 V.
venable enable 0 1.2
renable enable en 1k
vlow_power low_power 0 0
rlow_power low_power lp 1k

* ground pins, ideal until a bench alters them
* Each pin has its own inductor to a common node, and lcommon is the part that both pins share.
lground vss common 0
lground_out vss_out common 0
lcommon common 0 0
