* gains at $watch_a and $watch_b of the rfout and source vectors of the current plot, as gain_a and gain_b
* The record's last sample starts the next period, so whole drops it and the sums match the
* single-bin DFT of benches/figures.py.
let whole = time lt ($settle + 1n - 0.125p)
let phase_a = 2*pi*$watch_a*time
let phase_b = 2*pi*$watch_b*time
let gain_a = 10*log10(4*(mean(whole*rfout*cos(phase_a))^2 + mean(whole*rfout*sin(phase_a))^2)/(mean(whole*source*cos(phase_a))^2 + mean(whole*source*sin(phase_a))^2))
let gain_b = 10*log10(4*(mean(whole*rfout*cos(phase_b))^2 + mean(whole*rfout*sin(phase_b))^2)/(mean(whole*source*cos(phase_b))^2 + mean(whole*source*sin(phase_b))^2))
