* dual-band input match
.subckt lna_input rfin b e vss
* DC block, 152 fF
xcblock rfin a cap_cmim w=10.01u l=10.01u

* shunt L-C to vss, series-resonant near 8.9 GHz
* Above its resonance it is a shunt coil whose susceptance falls with frequency. With the series
* base coil that matches both bands from one network.
xlshunt a shunt vss coil inductance=277p f1=24g f2=60g
xcshunt shunt vss cap_cmim w=27.58u l=27.58u

* base coil against the input capacitance
xlbase a b vss coil inductance=130.5p f1=24g f2=60g

* emitter coil, real part of the input
* Its series loss resistor carries the stage current too, which the bias trim allows for.
xlemitter e vss vss coil inductance=37.5p f1=24g f2=60g
.ends lna_input
