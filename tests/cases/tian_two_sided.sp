Tian probes on both halves of a symmetric loop with known mode gains
* Each half drives its x node through 1 kohm from an amplifier that sees both driven nodes:
* src_p = -3 v(yp) + v(yn), so the differential gain is -4 and the common-mode gain -2.
* Each y node is loaded by 3 kohm and 10 pF, and with Zi = 3k || 10p the loop gains are
* T_dm = 4 Zi/(Zi + 1k) and T_cm = 2 Zi/(Zi + 1k).
eself_p src_p cross_p yp 0 -3
ecross_p cross_p 0 yn 0 1
ro_p src_p xp 1k
eself_n src_n cross_n yn 0 -3
ecross_n cross_n 0 yp 0 1
ro_n src_n xn 1k
vprobe_p yp xp dc 0 ac 0
iprobe_p 0 xp dc 0 ac 0
vprobe_n yn xn dc 0 ac 0
iprobe_n 0 xn dc 0 ac 0
ri_p yp 0 3k
ci_p yp 0 10p
ri_n yn 0 3k
ci_n yn 0 10p
.control
alter vprobe_p acmag=1
alter vprobe_n acmag=1
alter vprobe_n acphase=180
ac dec 20 1e5 1e10
write dm_v.raw v(xp) v(xn) i(vprobe_p) i(vprobe_n)
alter vprobe_n acphase=0
ac dec 20 1e5 1e10
write cm_v.raw v(xp) v(xn) i(vprobe_p) i(vprobe_n)
alter vprobe_p acmag=0
alter vprobe_n acmag=0
alter iprobe_p acmag=1
alter iprobe_n acmag=1
alter iprobe_n acphase=180
ac dec 20 1e5 1e10
write dm_i.raw v(xp) v(xn) i(vprobe_p) i(vprobe_n)
alter iprobe_n acphase=0
ac dec 20 1e5 1e10
write cm_i.raw v(xp) v(xn) i(vprobe_p) i(vprobe_n)
.endc
.end
