* interstage match from c1 to the stage 2 base
.subckt lna_interstage c b e vss
* DC block, 130 fF
xcblock c a cap_cmim w=9.22u l=9.22u

* short base line, most of the match is in load 1
xlbase a b vss coil inductance=14p f1=24g f2=60g

* stage 2 emitter coil
xlemitter e vss vss coil inductance=30p f1=24g f2=60g
.ends lna_interstage
