lna2460 standby, DC with iref on and off, and wake-up from each with no RF
.include cells/lna2460.sp
.include benches/environment.sp
xdut rfin rfout iref en lp vcc_pin vss vss_out lna2460
* ammeter at the vcc pin, inside the bench's feed and decoupling
vpin vcc vcc_pin 0
rsource rfin 0 50
rload rfout 0 50
* copy of the reference's 50 kOhm, scaled by reference_on
* A resistor's value cannot move during a transient, so the wake-up from iref off raises rreference
* to 1 TOhm and switches this copy with en instead. reference_on stays at 0 V until then.
vreference_on reference_on 0 0
breference vcc reference i = v(reference_on) * v(vcc, reference) / 50k

.control
set num_threads=1

* standby with iref on, lp low
alter venable dc = 0
op
let ic1_na = -1e9*i(l.xdut.xload1.xparallel.lcoil)
let ic2_na = -1e9*i(l.xdut.xload2.xparallel.lcoil)
let iref_ua = 1e6*i(vreference)
let iref_v = v(iref)
print ic1_na ic2_na iref_ua iref_v > standby_stages.txt

* iref off, its source at 0 A and its 50 kOhm raised to 1 TOhm, which leaves the pin open
alter ireference dc = 0
alter rreference 1e12
op
let vcc_full_power_na = 1e9*i(vpin)
print vcc_full_power_na > standby_supply.txt
alter vlow_power dc = 1.2
op
let vcc_low_power_na = 1e9*i(vpin)
print vcc_low_power_na >> standby_supply.txt

* wake-up, with iref back on and lp low
* en starts high, so the transient starts from the on state, and goes low at 10 ns and high again
* at 110 ns.
alter ireference dc = 350u
alter rreference 50k
alter vlow_power dc = 0
alter venable dc = 1.2
alter @venable[pulse] = [ 1.2 0 10n 1n 1n 100n 1 ]
save en l.xdut.xload1.xparallel.lcoil#branch l.xdut.xload2.xparallel.lcoil#branch
tran 0.1n 410n 0 1n
let ic1 = -i(l.xdut.xload1.xparallel.lcoil)
let ic2 = -i(l.xdut.xload2.xparallel.lcoil)
set wr_singlescale
set wr_vecnames
let en = v(en)
wrdata wakeup.dat en ic1 ic2

* wake-up from iref off, the reference source and its 50 kOhm switched off and on with en's edges
* With 1 us of standby instead of 100 ns this wake-up moved by 0.22 ns at most over the four corners,
* so the record's 100 ns stands for a long standby.
alter rreference 1e12
alter @ireference[pulse] = [ 350u 0 10n 1n 1n 100n 1 ]
alter @vreference_on[pulse] = [ 1 0 10n 1n 1n 100n 1 ]
tran 0.1n 410n 0 1n
let ic1 = -i(l.xdut.xload1.xparallel.lcoil)
let ic2 = -i(l.xdut.xload2.xparallel.lcoil)
let en = v(en)
wrdata wakeup_iref_off.dat en ic1 ic2

.endc
.end
