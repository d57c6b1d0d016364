* RESONATOR
* Butterworth-Van Dyke model at 40 MHz. vkick sits in the motional branch: a 1 ns pulse
* across L_m steps the motional current by the area of the pulse over L_m.
.param fs=40e6 tkick=10n kick_area=1.1n twopi=6.283185307179586
.param lm={q*rm/(twopi*fs)} cm={1/(twopi*fs*q*rm)}
.csparam lm={lm} kick_area={kick_area} stop_settle={settle_cycles/fs} stop_kick={kick_cycles/fs} tkick={tkick}
vdd vdd 0 {vdd}
vrange range_in 0 {range_level*vdd}
rrange range_in range 1k
xdut sense drive outp outn range vdd 0 esscat
coutp outp 0 200f
coutn outn 0 200f
c0 drive sense 1p
lmot drive m1 {lm}
cmot m1 m2 {cm}
rmot m2 m3 {rm}
vkick m3 sense dc 0 pulse(0 0 {tkick} 0.1n 0.1n 1n 1)

* Trapezoidal integration with a small step, because gear damps a high-Q resonator.
.option method=trap
.control
let from_settle = stop_settle - 1e-6

* settle from a large kick to find the final motional current
let vpulse = 10e-6*lm/kick_area
alter @vkick[pulse] = [ 0 $&vpulse $&tkick 0.1n 0.1n 1n 1 ]
tran 0.25n $&stop_settle 0 0.25n
meas tran ihigh max i(vkick) from=$&from_settle to=$&stop_settle
meas tran ilow min i(vkick) from=$&from_settle to=$&stop_settle
write osc_settle.raw i(vkick) v(drive) v(sense)

* kick at 1% of it and count cycles
let vpulse = 0.01*(ihigh - ilow)/2*lm/kick_area
alter @vkick[pulse] = [ 0 $&vpulse $&tkick 0.1n 0.1n 1n 1 ]
tran 0.25n $&stop_kick 0 0.25n
let kick_pulse = v(m3) - v(sense)
write osc_kick.raw i(vkick) kick_pulse
.endc
