* dual-band input match
.subckt lna_input rfin b e vss
* DC block
xcblock rfin a cap_cmim w=9.68u l=9.68u

* shunt series LC, resonant near 14 GHz
xlshunt a shunt coil inductance=640p f1=24g f2=60g
xcshunt shunt vss cap_cmim w=11.72u l=11.72u

* base and emitter coils
xlbase a b coil inductance=141p f1=24g f2=60g
xlemitter e vss coil inductance=51p f1=24g f2=60g
.ends lna_input
