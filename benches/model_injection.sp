lna2460 stage 2 of the chain driven alone from its collector node, for the model bench
* benches/model.py puts the kit header and the cells ahead of this, and sets $prefix, $hz, $label
* and the mode at the top of the control block. It runs this only where stage 1 saturates before
* stage 2 falls by 1 dB in the chain.
.include cells/lna2460.sp
.include benches/environment.sp
xdut rfin rfout iref en lp vcc vss vss_out lna2460
rsource rfin 0 50
rload rfout 0 50

* injection into the collector node c1_edge
* 50 kOhm is 50 times the load tank's impedance or more, so stage 2 sees the node as the chain has it.
vinject source 0 dc 0 sin(0 0 24g)
rinject source inject 50k
cinject inject xdut.c1_edge 10p

.control
set num_threads=1
op
.include benches/operating_point.sp
save rfout source xdut.c1_edge
set wr_singlescale
set wr_vecnames
set settle = 1.5e-9
set watch_a = $hz
set watch_b = $hz

* Levels are in dBm as if the source were 50 ohm, so 0 dBm is 0.63 V of EMF behind the 50 kOhm.
* reference, then a ladder that climbs until stage 2 falls by 1 dB and halves around that point
set level = -20
set record = "{$label}_reference"
.include benches/model_injection_level.sp
set reference = "$&gain_a"
set level = $injection_start
set low = $injection_start
set high = 99
set top = $injection_start
set rung = 1
repeat $ladder_rungs
  set record = "{$label}_{$rung}"
  .include benches/model_injection_level.sp
  let drop = ($reference) - gain_a
  if drop ge 1
    set high = $level
  else
    set low = $level
  end
  let width = ($high) - ($low)
  if width le $ladder_resolution
    break
  end
  if $high eq 99
    let next = ($top) + $ladder_step
    set top = "$&next"
  else
    let next = (($low) + ($high))/2
  end
  set level = "$&next"
  let next = $rung + 1
  set rung = "$&next"
end
.endc
.end
