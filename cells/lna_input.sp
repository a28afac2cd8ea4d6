* dual-band input match
.subckt lna_input rfin b e vss
* DC block
xcblock rfin a cap_cmim w=10u l=10u

* shunt series LC, resonant near 14 GHz
xlshunt a shunt coil inductance=623p f1=24g f2=60g
xcshunt shunt vss cap_cmim w=11.6u l=11.6u

* base and emitter coils
xlbase a b coil inductance=171p f1=24g f2=60g
xlemitter e vss coil inductance=107p f1=24g f2=60g
.ends lna_input
