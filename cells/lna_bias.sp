* reference mirror, filtered base feeds, standby and low-power switches
.subckt lna_bias iref feed1 feed2 en lp vcc vss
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

* mode inverters on vcc, thick oxide
* The NMOS is four times the PMOS, so that 1.2 V logic on a 1.6 V supply still pulls the output
* to vss while the PMOS, 0.4 V below its source, only leaks.
xenable_p standby en vcc vcc sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xenable_n standby en vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlow_power_p full_power lp vcc vcc sg13_hv_pmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlow_power_n full_power lp vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* standby, both feeds to vss
* iref then flows through the two filter resistors into the switches, which holds the iref pin at
* 0.65 V or less, so the reference is off as well.
xstandby1 feed1 standby vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xstandby2 feed2 standby vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* low power, a second reference in parallel, mirror ratio 5
* Its collector stays on iref and only its base is switched, so the switch carries the base current
* alone and no collector current crosses a switch in the Vbe loop. With its own base resistor and
* trim, each reference drops what the first drops at full power.
xreference2 iref base2 emitter2 vss npn13G2 Nx=1
xremitter2 emitter2 vss vss rppd w=25u l=0.5u
xrreference2 switched base2 vss rppd w=0.5u l=80u
* 40 um keeps the switch near 1 kOhm. A short in its place moved the stage currents by 0.3% or
* less.
* Junctions as the kit's PCell draws four fingers: the source on both outer strips and the middle
* one, the drain on the two between.
xbase_switch switched full_power iref iref sg13_hv_pmos w=40u l=0.4u ng=4
+ ad=7.6p as=10.6p pd=41.52u ps=62.12u
* holds the second reference's base feed at vss at full power
xbase_hold switched full_power vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends lna_bias
