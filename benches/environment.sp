* supply feed and reference current shared by every bench
vsupply supply 0 {vdd}
rsupply supply feed 0.5
lsupply feed vcc 1n
xdecouple vcc 0 cap_cmim w=81.6u l=81.6u
ireference vcc iref 350u
rreference vcc iref 50k
xdut rfin rfout iref vcc 0 lna2460
