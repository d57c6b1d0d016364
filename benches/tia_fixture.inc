* TIA FIXTURE
* The 1 pF electrode goes from sense to the drive pin, which the 10 nF bench capacitor holds at
* AC ground, so sense and inn each see 1 pF and the oscillation loop is open.
vdd vdd 0 {vdd}
vrange range_in 0 {range_level*vdd}
rrange range_in range 1k
iin 0 sense dc 0 ac 1
celectrode sense drive 1p
cbench drive 0 {cbench}
xdut sense drive outp outn range vdd 0 esscat
coutp outp 0 200f
coutn outn 0 200f
