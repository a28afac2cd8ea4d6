* supply feed and reference current shared by every bench
vsupply supply 0 {vdd}
rsupply supply feed 0.5
lsupply feed vcc 1n
xdecouple vcc 0 cap_cmim w=81.6u l=81.6u
ireference vcc reference 350u
rreference vcc reference 50k
* ammeter for the current into the iref pin
vreference reference iref 0
xdut rfin rfout iref vcc 0 lna2460
