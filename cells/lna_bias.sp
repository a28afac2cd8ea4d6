* reference mirror and filtered base feeds
.subckt lna_bias iref b1 b2 vss
* one emitter at the CE density, mirror ratio 10
xreference iref base vss vss npn13G2 Nx=1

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
