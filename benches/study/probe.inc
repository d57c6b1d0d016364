* The loop probe of the oscillator bench alone, with and without the motional branch.
.control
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
.endc
