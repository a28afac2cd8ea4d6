* 40 GHz shunt notch at the cascode node
* The capacitor also blocks DC. Side is the square cap_cmim side in metres.
.subckt lna_notch x vss inductance=50p side=14u
xcoil x middle coil inductance={inductance} f1=40g f2=40g
xcap middle vss cap_cmim w={side} l={side}
.ends lna_notch
