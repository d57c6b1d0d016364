* The driver bench with every stage output written, for the study's stage-by-stage gain and phase.
vdd vdd 0 {vdd}
vrange range_in 0 {range_level*vdd}
rrange range_in range 1k
vstim stim 0 dc 0 ac 1
bsourcep sourcep 0 v={0.7*vdd}+0.5*v(stim)
bsourcen sourcen 0 v={0.7*vdd}-0.5*v(stim)
rsourcep sourcep inp 400
rsourcen sourcen inn 400
cinp inp 0 200f
cinn inn 0 200f
cload drive 0 2.1p

xdrv inp inn drive range ibias_drv vdd 0 driver
xbias ibias_cmfb ibias_drv vicm vocm vdd 0 bias
xcmfb inp inn vocm ibias_cmfb vctl vdd 0 cmfb

.control
op
ac dec 100 1e5 3e9
write driver_stages.raw v(inp) v(inn) v(xdrv.d1p) v(xdrv.d1n) v(xdrv.d2p) v(xdrv.d2n) v(xdrv.d3p) v(xdrv.d3n) v(xdrv.d4p) v(xdrv.d4n) v(drive)
.endc
