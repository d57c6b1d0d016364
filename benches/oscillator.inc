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

* Trapezoidal integration with a small step, because gear damps a high-Q resonator.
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
* A large kick finds the final motional current. The last microsecond also gives the swing margin
* of the core, follower and sink devices.
save i(vkick) v(drive) v(sense)
+ @n.xdut.xcore.xamp.xm1.nsg13_lv_nmos[vds] @n.xdut.xcore.xamp.xm1.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xamp.xm2.nsg13_lv_nmos[vds] @n.xdut.xcore.xamp.xm2.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xamp.xmc1.nsg13_lv_nmos[vds] @n.xdut.xcore.xamp.xmc1.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xamp.xmc2.nsg13_lv_nmos[vds] @n.xdut.xcore.xamp.xmc2.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xfol.xmf1.nsg13_lv_nmos[vds] @n.xdut.xcore.xfol.xmf1.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xfol.xmf2.nsg13_lv_nmos[vds] @n.xdut.xcore.xfol.xmf2.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xfol.xms1.nsg13_lv_nmos[vds] @n.xdut.xcore.xfol.xms1.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xfol.xms2.nsg13_lv_nmos[vds] @n.xdut.xcore.xfol.xms2.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xfol.xmc1.nsg13_lv_nmos[vds] @n.xdut.xcore.xfol.xmc1.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xfol.xmc2.nsg13_lv_nmos[vds] @n.xdut.xcore.xfol.xmc2.nsg13_lv_nmos[vdss]
let vpulse = 10e-6*lm/kick_area
alter @vkick[pulse] = [ 0 $&vpulse $&tkick 0.1n 0.1n 1n 1 ]
tran 0.25n $&stop_settle 0 0.25n
meas tran ihigh max i(vkick) from=$&from_settle to=$&stop_settle
meas tran ilow min i(vkick) from=$&from_settle to=$&stop_settle
write osc_settle.raw i(vkick) v(drive) v(sense)
let margin_xamp_xm1 = @n.xdut.xcore.xamp.xm1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xamp.xm1.nsg13_lv_nmos[vdss]
let margin_xamp_xm2 = @n.xdut.xcore.xamp.xm2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xamp.xm2.nsg13_lv_nmos[vdss]
let margin_xamp_xmc1 = @n.xdut.xcore.xamp.xmc1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xamp.xmc1.nsg13_lv_nmos[vdss]
let margin_xamp_xmc2 = @n.xdut.xcore.xamp.xmc2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xamp.xmc2.nsg13_lv_nmos[vdss]
let margin_xfol_xmf1 = @n.xdut.xcore.xfol.xmf1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xfol.xmf1.nsg13_lv_nmos[vdss]
let margin_xfol_xmf2 = @n.xdut.xcore.xfol.xmf2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xfol.xmf2.nsg13_lv_nmos[vdss]
let margin_xfol_xms1 = @n.xdut.xcore.xfol.xms1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xfol.xms1.nsg13_lv_nmos[vdss]
let margin_xfol_xms2 = @n.xdut.xcore.xfol.xms2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xfol.xms2.nsg13_lv_nmos[vdss]
let margin_xfol_xmc1 = @n.xdut.xcore.xfol.xmc1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xfol.xmc1.nsg13_lv_nmos[vdss]
let margin_xfol_xmc2 = @n.xdut.xcore.xfol.xmc2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xfol.xmc2.nsg13_lv_nmos[vdss]
write osc_swing.raw margin_xamp_xm1 margin_xamp_xm2 margin_xamp_xmc1 margin_xamp_xmc2 margin_xfol_xmf1 margin_xfol_xmf2 margin_xfol_xms1 margin_xfol_xms2 margin_xfol_xmc1 margin_xfol_xmc2

* KICK
* 1% of the settled current, then count cycles.
let vpulse = 0.01*(ihigh - ilow)/2*lm/kick_area
alter @vkick[pulse] = [ 0 $&vpulse $&tkick 0.1n 0.1n 1n 1 ]
save i(vkick) v(m3) v(sense)
tran 0.25n $&stop_kick 0 0.25n
let kick_pulse = v(m3) - v(sense)
write osc_kick.raw i(vkick) kick_pulse
.endc
