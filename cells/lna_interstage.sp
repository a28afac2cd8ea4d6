* interstage match from c1 to the stage 2 base
.subckt lna_interstage c b e vss
* DC block, 72.5 fF
xcblock c a cap_cmim w=6.9u l=6.9u

* series base coil
* It includes the 121 um line outside the core from the c1 pad to the b2 pad, which layout/core.py
* prints, so it may not go below 60.5 pH.
xlbase a b vss coil inductance=63.5p f1=24g f2=60g

* stage 2 emitter coil
xlemitter e vss vss coil inductance=38p f1=24g f2=60g
.ends lna_interstage
