* reference mirror and filtered base feeds
.subckt lna_bias iref feed1 feed2 vss
* one emitter at the CE density, mirror ratio 10
xreference iref base emitter vss npn13G2 Nx=1

* emitter trim, 8 ohm
* Ten times the emitter coil's loss resistor and the drawn emitter route of a stage is 6.9 ohm. We
* set the rest at tt so that the stages carry ten times iref, since the reference's own Metal2 lead
* and base drop count too.
xremitter emitter vss vss rppd w=25u l=0.5u

* reference base resistor, 40.8 kOhm
* 10 (Rf + Rb) matches the drop of the RF base current in the Rf and Rb of each cascode cell. The
* 4.5 kOhm above that drops the reference's base current. That current scales as 1/beta, like the
* stage base currents that iref also supplies, so the ratio to iref holds from ss_hot (beta near
* 300) to ff_cold.
xrreference iref base vss rppd w=0.5u l=80u

* stage 1 feed, corner near 10 MHz
* Each 10 pF is two plates, since one MIM device may hold at most 5625 um2.
xrfilter1 iref feed1 vss rppd w=0.5u l=2.9u
xcfilter1a feed1 vss cap_cmim w=57.7u l=57.7u
xcfilter1b feed1 vss cap_cmim w=57.7u l=57.7u

* stage 2 feed
xrfilter2 iref feed2 vss rppd w=0.5u l=2.9u
xcfilter2a feed2 vss cap_cmim w=57.7u l=57.7u
xcfilter2b feed2 vss cap_cmim w=57.7u l=57.7u
.ends lna_bias
