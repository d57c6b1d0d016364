* Trapezoidal integration with at most 0.5 ns a step (50 points a cycle), because gear damps a
* high-Q resonator.
.option method=trap
.control
let from_settle = stop_settle - 1e-6

* LOOP GAIN
* The second pair of runs opens the motional branch, which leaves the feedthrough share alone.
op
alter vprobe acmag=1
ac lin 801 36e6 44e6
write probe_v.raw v(drive) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac lin 801 36e6 44e6
write probe_i.raw v(drive) i(vprobe)
alter iprobe acmag=0
alter cmot = 1e-21
alter vprobe acmag=1
ac lin 801 36e6 44e6
write probe_open_v.raw v(drive) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac lin 801 36e6 44e6
write probe_open_i.raw v(drive) i(vprobe)
alter iprobe acmag=0
alter cmot = $&cm

* SETTLE
* A large kick finds the final motional current.
save i(vkick) v(drive) v(sense)
let vpulse = 10e-6*lm/kick_area
alter @vkick[pulse] = [ 0 $&vpulse $&tkick 0.1n 0.1n 1n 1 ]
tran 0.5n $&stop_settle 0 0.5n
meas tran ihigh max i(vkick) from=$&from_settle to=$&stop_settle
meas tran ilow min i(vkick) from=$&from_settle to=$&stop_settle
write osc_settle.raw i(vkick) v(drive) v(sense)

* KICK
* 1% of the settled current, then count cycles. The kick run counts envelope cycles only, so it
* takes 1 ns a step (25 points a cycle), which moved start-up by under 2% at tt and ss_hot against
* 0.5 ns. The frequency comes from the settle run.
let vpulse = 0.01*(ihigh - ilow)/2*lm/kick_area
alter @vkick[pulse] = [ 0 $&vpulse $&tkick 0.1n 0.1n 1n 1 ]
save i(vkick) v(m3) v(sense)
tran 1n $&stop_kick 0 1n
let kick_pulse = v(m3) - v(sense)
write osc_kick.raw i(vkick) kick_pulse
.endc
