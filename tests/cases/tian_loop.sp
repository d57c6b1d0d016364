Tian probe on a loop with a known gain
* A VCVS of gain -4 drives x through 1 kohm; the probe joins x to y, which is loaded by
* 3 kohm and 10 pF. T = 4 Zi/(Zi + 1k) with Zi = 3k || 10p.
eamp src 0 y 0 -4
ro src x 1k
vprobe y x dc 0 ac 0
iprobe 0 x dc 0 ac 0
ri y 0 3k
ci y 0 10p
.control
alter vprobe acmag=1
ac dec 20 1e5 1e10
write loop_v.raw v(x) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1e5 1e10
write loop_i.raw v(x) i(vprobe)
.endc
.end
