# Design failures

Each entry is a failure met while designing, with its cause and fix. Figures are from schematic
runs at the corner named.

## Supply ripple gained through the load rail

The first cut fed each load from its rail through one section of 8 ohm and 3 pF, as planned. With
the bypass return inductance in the netlist the supply bench read +8 dB at 60 GHz (tt) against
-15 dB. Driving each path on its own showed the rail as the cause, with the CB base feeds at -37 dB.
The collector is a current source, so c1 follows vr almost whole, and the 3 pF cap behind 10 pH of
return is near 3 ohm at 60 GHz, which an 8 ohm section divides by only 9 dB. Stage 2 then amplifies
the ripple on c1. The rails now have two sections each, of 40 ohm (stage 1) and 25 ohm (stage 2).

## Noise figure over 7 dB at ss_hot

The first tuned network reached 7.85 dB at 61 GHz (ss_hot). The per-device noise of that run put
the stage 1 CB device first, ahead of the CE. The stage 1 notch (101 pH, 133 fF) showed only 18 to 35
ohm of reactance in the passbands, so it pulled the cascode node low there and let the base
resistance noise of the CB reach the collector. The notch coils now start at 200 pH,
and the networks were tuned again around them. The noise figure is 5.2 dB at ss_hot.

## Stage currents below ten times the reference

The first mirror ran the stages at 0.90 to 0.92 of ten times the current into iref. The mirror
itself was exact, as device probes of the ss_hot operating point showed. The shortfall was the base
current of three devices drawn from iref, and the DC drop of the stage 1 emitter coil, whose series
loss resistor carries DC too. Retuning took Le1 from 100 pH to 51 pH, which brought the stages to
0.91 to 0.96. A 7 ohm trim in the reference emitter then centred typical but left ss_hot at 0.93,
because the base current share grows as beta falls to 300 there. The fix that tracks beta is a
reference base resistor 4.5 kOhm above 10 (Rf + Rb), whose drop of the reference's own base
current scales as 1/beta too, with a 3 ohm emitter trim for the coils. The ratio is now within 2%
of 1 at every corner.

## Source resistor not at 290 K

A noise deck with the source resistor set by dtemp from ngspice's temper variable, or by temp=16.85,
did not give 4kT0R. The first gave no source noise at all. The noise bench now reads the corner's
temperature back from the load resistor after the operating point and alters the source
resistor's dtemp to 290 K, and figures.py refuses a noise figure under 0 dB.

## The notch fault slips past the rejection row

A pF-for-fF slip in the stage 2 notch capacitor takes rejection from 33.2 dB to 24.7 dB at ss_cold,
still above the 20 dB row, because the dual-band loads have 40 GHz zeros of their own and the stage 1
notch still works. The fault entry against the rejection row stays as a listed miss, and the same
patch is caught by the project row that holds the plan's 35 dB budget at typical.
