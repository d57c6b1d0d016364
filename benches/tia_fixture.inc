* TIA FIXTURE
* The 1 pF source capacitance sits between sense and drive, as the resonator's feedthrough does,
* so the residual feedthrough loop through the driver is part of every measurement.
vdd vdd 0 {vdd}
vrange range_in 0 {range_level*vdd}
rrange range_in range 1k
iin 0 sense dc 0 ac 1
celectrode sense drive 1p
xdut sense drive outp outn range vdd 0 esscat
coutp outp 0 200f
coutn outn 0 200f
