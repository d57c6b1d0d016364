rc pole at 1 MHz
* The 1 A ac input makes v(out) the transimpedance of r1 parallel to c1.
i1 0 out dc 0 ac 1
r1 out 0 1k
c1 out 0 159.15p
.control
ac dec 100 1k 100meg
write rc_pole.raw
.endc
.end
