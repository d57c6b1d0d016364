LC tank ringing under trapezoidal integration at a fixed step
* 40 MHz: L = 1 uH, C = 1/((2 pi 40 MHz)^2 L) = 15.8314 pF. The tank starts with 1 V on C.
l1 top 0 1u
c1 top 0 15.8314p ic=1
.option method=trap
.control
tran 0.5n 2u 0 0.5n uic
write lc_trap.raw v(top)
.endc
.end
