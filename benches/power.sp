power: supply power of the whole circuit, idle, range A
.param range_level=0 cbench=10n
.include cells/esscat.spice
.include benches/tia_fixture.inc
.option method=gear
.control
tran 1n 3u
let psupply = -v(vdd)*i(vdd)
meas tran pavg avg psupply from=2u to=3u
let power_mw = 1e3*pavg
print power_mw
.endc
.end
