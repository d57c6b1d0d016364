* DRIVER FIXTURE
* The TIA's outputs as the source: 0.7 vdd common mode behind R_D's 400 ohm, with the 200 fF of
* the TIA fixture on each input. The load is the electrode's 1 pF and the 1.08 pF of C_dum and its
* offset, to AC ground.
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
let gain = v(drive)/(v(inp) - v(inn))
let magnitude = mag(gain)
let phase = 57.29577951308232*ph(gain)
meas ac driver_gain_40m find magnitude at=40e6
meas ac driver_phase_40m_deg find phase at=40e6
meas ac driver_gain_1m find magnitude at=1e6
meas ac driver_gain_400m find magnitude at=400e6
write driver_ac.raw v(inp) v(inn) v(drive)
.endc
