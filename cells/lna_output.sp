* dual-band output L-section
.subckt lna_output c rfout vss
* DC block, 223 fF
xcblock c a cap_cmim w=12.14u l=12.14u
xlseries a rfout vss coil inductance=142.5p f1=24g f2=60g

* shunt coil, also holds rfout at vss
xlshunt rfout vss vss coil inductance=245p f1=24g f2=60g
.ends lna_output
