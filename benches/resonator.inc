* RESONATOR
* Butterworth-Van Dyke model at 40 MHz. vkick sits in the motional branch: a 1 ns pulse
* across L_m steps the motional current by the area of the pulse over L_m.
.param fs=40e6 tkick=10n kick_area=1.1n twopi=6.283185307179586
.param lm={q*rm/(twopi*fs)} cm={1/(twopi*fs*q*rm)}
.csparam lm={lm} cm={cm} kick_area={kick_area} stop_settle={settle_cycles/fs} stop_kick={kick_cycles/fs} tkick={tkick}
vdd vdd 0 {vdd}
vrange range_in 0 {range_level*vdd}
rrange range_in range 1k
xdut sense drive outp outn range vdd 0 esscat
coutp outp 0 200f
coutn outn 0 200f
c0 resonator sense 1p
lmot resonator m1 {lm}
cmot m1 m2 {cm}
rmot m2 m3 {rm}
vkick m3 sense dc 0 pulse(0 0 {tkick} 0.1n 0.1n 1n 1)

* LOOP PROBE
* Tian probe between the drive pin and the resonator. Both sources are zero in the transient runs.
vprobe resonator drive dc 0 ac 0
iprobe 0 drive dc 0 ac 0
