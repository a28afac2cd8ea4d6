* reference mirror and filtered base feeds
.subckt lna_bias iref b1 b2 vss
* one emitter at the CE density, mirror ratio 10
xreference iref base emitter vss npn13G2 Nx=1

* 7 ohm emitter trim
* iref also carries the base currents of all three devices, and the stage emitter coils drop a
* few mV, so the mirror alone runs the stages 5% low at typical. The trim centres them on 3.5 mA.
xremitter emitter vss vss rppd w=29u l=0.5u

* 10 (Rf + Rb) in the reference base
* It matches the drop of the RF base current in Rf and Rb, so the ratio holds over beta.
xrreference iref base vss rppd w=0.5u l=69u

* stage 1 feed, corner near 10 MHz
xrfilter1 iref filter1 vss rppd w=0.5u l=2.9u
xcfilter1 filter1 vss cap_cmim w=81.6u l=81.6u
xrbase1 filter1 b1 vss rppd w=0.5u l=3.7u

* stage 2 feed
xrfilter2 iref filter2 vss rppd w=0.5u l=2.9u
xcfilter2 filter2 vss cap_cmim w=81.6u l=81.6u
xrbase2 filter2 b2 vss rppd w=0.5u l=3.7u
.ends lna_bias
