lna2460 supply ripple through the CB base feeds alone
.include cells/lna2460.sp
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out lna2460
rsource rfin 0 50
rload rfout 0 50

* Norton form of 1 V of ripple behind each 500 ohm CB base feed
* The supply source stays quiet, so the output holds only the share of these two paths, per volt
* on the vcc pin. The 2 mA per volt assumes the 500 ohm feed and must follow it.
iripple1 0 xdut.cb_base1 dc 0 ac 2m
iripple2 0 xdut.cb_base2 dc 0 ac 2m

.control
set num_threads=1
op
.include benches/operating_point.sp

* The run stops unless each base sits within 50 mV of vcc. A source on a net that is not in the
* netlist makes a node of its own, which would read near zero.
let base_drop1_v = v(vcc) - v(xdut.cb_base1)
let base_drop2_v = v(vcc) - v(xdut.cb_base2)
print base_drop1_v base_drop2_v
if abs(base_drop1_v) > 0.05 or abs(base_drop2_v) > 0.05
  echo "supply_cb_base: a CB base net is not fed from vcc, check the lna_core ports"
  quit 1
end

* the injected currents stand for 1 V on the pin
set ripple = 1
.include benches/transfer_sweeps.sp
.endc
.end
