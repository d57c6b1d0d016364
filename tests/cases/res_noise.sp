lone @DEVICE@ resistor noise
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
* 1 uA dc gives R = v(n)/1u from the operating point and keeps the flicker noise small.
i1 0 n dc 1u ac 1
xr1 n 0 0 @DEVICE@ w=0.5u l=5u b=0
.control
op
write op.raw
noise v(n) i1 dec 10 10k 10meg
write noise.raw noise1.all
.endc
.end
