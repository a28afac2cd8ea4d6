* dual-band input match
.subckt lna_input rfin b e vss
* DC block, 194 fF
xcblock rfin a cap_cmim w=11.3u l=11.3u

* shunt L-C to vss, series-resonant near 8.3 GHz
* Above its resonance it is a shunt coil whose susceptance falls with frequency. With the series
* base coil that matches both bands from one network.
xlshunt a shunt vss coil inductance=285.5p f1=24g f2=60g
xcshunt shunt vss cap_cmim w=29.15u l=29.15u

* base coil against the input capacitance
xlbase a b vss coil inductance=139p f1=24g f2=60g

* emitter coil, real part of the input
* Its series loss resistor carries the stage current too, which the bias trim allows for.
xlemitter e vss vss coil inductance=47p f1=24g f2=60g
.ends lna_input
