* DRIVER ALONE
* The CMFB cell loads ibias_cmfb and the driver inputs as it does in the whole circuit.
vdd vdd 0 {vdd}
vrange range 0 {range_level*vdd}
xdrv inp inn drive range ibias_drv vdd 0 driver
xbias ibias_cmfb ibias_drv vicm vocm vdd 0 bias
xcmfb inp inn vocm ibias_cmfb vctl vdd 0 cmfb

* SOURCE
* The TIA output common mode and its R_D, plus the 200 fF of the TIA fixture on each input.
* stim carries the AC input and the stepped 40 MHz sine, whose amplitude doubles every
* step_cycles cycles from swing_unit, each step on a zero crossing.
.param rsource=400
.csparam fsig={fsig} step_cycles={step_cycles} steps={steps} tstop={steps*step_cycles/fsig}
vstim stim step dc 0 ac 1
bstep step 0 v=swing_unit*pow(2, min(floor(time*fsig/step_cycles), steps-1))*sin(6.283185307179586*fsig*time)
bsourcep sourcep 0 v=vcm+0.5*v(stim)
bsourcen sourcen 0 v=vcm-0.5*v(stim)
rsourcep sourcep inp {rsource}
rsourcen sourcen inn {rsource}
cinp inp 0 200f
cinn inn 0 200f

* ELECTRODE LOAD
* The resonator's 1 pF feedthrough and the 1 pF dummy electrode, both to AC ground.
cload drive 0 2p
iout 0 drive dc 0 ac 0

.option method=trap
.control
op
write driver_op.raw v(drive) v(inp) v(inn)

ac dec 100 1e5 3e9
write driver_ac.raw v(inp) v(inn) v(drive)

* OUTPUT IMPEDANCE
alter vstim acmag=0
alter iout acmag=1
ac dec 100 1e5 3e9
write driver_zout.raw v(drive)

tran 0.25n $&tstop 0 0.25n
write driver_swing.raw v(inp) v(inn) v(drive)
.endc
