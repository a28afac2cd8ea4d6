* dual-band output L-section
.subckt lna_output c rfout vss
* DC block, 257 fF
xcblock c a cap_cmim w=13.02u l=13.02u
xlseries a rfout vss coil inductance=142p f1=24g f2=60g

* shunt coil, also holds rfout at vss
xlshunt rfout vss vss coil inductance=237p f1=24g f2=60g
.ends lna_output
