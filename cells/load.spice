.subckt load outp outn vdd vss

* R_D PAIR
* About 400 ohm. With G = 7 and the loop's T0/(1+T0) this centres Z at 66 dBohm.
xrd1 vdd outp vss rppd w=4u l=5.95u    ; 4 um wide for 0.9 mA
xrd2 vdd outn vss rppd w=4u l=5.95u    ; matched

.ends load
