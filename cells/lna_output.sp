* dual-band output L-section
.subckt lna_output c rfout vss
* DC block, 135 fF
xcblock c a cap_cmim w=9.45u l=9.45u
xlseries a rfout vss coil inductance=176p f1=24g f2=60g

* shunt coil, also holds rfout at vss
xlshunt rfout vss vss coil inductance=786p f1=24g f2=60g
.ends lna_output
