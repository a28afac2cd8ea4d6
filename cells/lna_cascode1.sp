* first cascode stage
.subckt lna_cascode1 b bias e x c vr cb_base vcc vss base_ground_a base_ground_b
+ base_ground_c base_ground_d filter_ground_a filter_ground_b rail_ground_a rail_ground_b
* Nx = 10 gives 0.35 mA an emitter, near the noise optimum
xce x b e vss npn13G2 Nx=10
xcb c cb_base x vss npn13G2 Nx=10

* base resistor beside the CE base
* The bias route from lna_bias runs on the filtered feed behind it, so the route's capacitance
* stays off the RF base.
xrbase bias b vss rppd w=0.5u l=3.7u

* CB base feed, 500 ohm into 2 pF
* Each bypass ground plate has a separate pin, so the top level can add its return inductance. We
* split the 2 pF into four plates around the device, since the return of a single 37 um plate left
* enough inductance in the base to oscillate near 175 GHz.
xrcb vcc cb_base vss rppd w=1u l=1.68u
xccb_a cb_base base_ground_a cap_cmim w=18.2u l=18.2u
xccb_b cb_base base_ground_b cap_cmim w=18.2u l=18.2u
xccb_c cb_base base_ground_c cap_cmim w=18.2u l=18.2u
xccb_d cb_base base_ground_d cap_cmim w=18.2u l=18.2u

* load rail filter, two sections of 40 ohm and 3 pF, 280 mV of drop
* Ripple on vr reaches the collector almost whole, since the collector is a current source. Each
* 3 pF is split into two plates with a return each, because the loop of a single plate would be as
* long as its 45 um side.
xrfilter vcc filter vss rppd w=5u l=0.5u
xcfilter_a filter filter_ground_a cap_cmim w=31.6u l=31.6u
xcfilter_b filter filter_ground_b cap_cmim w=31.6u l=31.6u
xrrail filter vr vss rppd w=5u l=0.5u
xcrail_a vr rail_ground_a cap_cmim w=31.6u l=31.6u
xcrail_b vr rail_ground_b cap_cmim w=31.6u l=31.6u
.ends lna_cascode1
