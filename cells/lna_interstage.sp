* interstage match from c1 to the stage 2 base
.subckt lna_interstage c b e vss
* DC block, 120 fF
xcblock c a cap_cmim w=8.89u l=8.89u

* short base line, most of the match is in load 1
xlbase a b vss coil inductance=9p f1=24g f2=60g

* stage 2 emitter coil
xlemitter e vss vss coil inductance=27.5p f1=24g f2=60g
.ends lna_interstage
