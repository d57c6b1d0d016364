.subckt core_amp inp inn ap an vicm vdd vss

* INPUT PAIR
* Pseudo-differential: grounded sources, so the capacitive loop also holds the input common mode.
* The current is about six times the vicm replica's, (vdd - vicm)/R_V, so the R_L drop tracks the
* supply and the stack keeps its room at ff, 125 C and 1.08 V. 0.56 mA at tt.
xm1 dp inp vss vss sg13_lv_nmos w=160u l=0.13u ng=64 as=31.55p ad=30.4p ps=194.4u pd=182.4u    ; 8 replica widths, low V_DSsat and more g_m/I_D for A0
xm2 dn inn vss vss sg13_lv_nmos w=160u l=0.13u ng=64 as=31.55p ad=30.4p ps=194.4u pd=182.4u    ; matched to xm1

* CASCODES
* The kit's NMOS has only 2 to 3 kohm of output resistance at 0.5 mA, which alone would hold A0
* near 4. The cascodes also keep the Miller capacitance off the sense node. Their gate sits halfway
* from vicm to vdd, which splits the room between the two devices at 1.08 V and at 1.32 V.
xmc1 ap vcasc dp vss sg13_lv_nmos w=50u l=0.13u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u    ; minimum L, low V_GS above dp
xmc2 an vcasc dn vss sg13_lv_nmos w=50u l=0.13u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u    ; matched to xmc1
xrct vdd vcasc vss rhigh w=0.5u l=120u b=1    ; 2 units, long so vicm carries little divider current
xrcb vcasc vicm vss rhigh w=0.5u l=120u b=1    ; 2 units, vcasc = vicm + 0.5 (vdd - vicm)
xccasc vcasc vss cap_cmim w=25.82u l=25.82u   ; 1 pF

* LOAD
xrl1 vdd ap vss rppd w=4u l=12u    ; about 800 ohm, rppd as R_V, so the drop is 0.5 to 0.75 of vdd - vicm over corners
xrl2 vdd an vss rppd w=4u l=12u    ; matched to xrl1

* INPUT BIAS
* 1.2 Mohm typical, still above 500 kohm at bcs and 125 C.
xrb1 vicm inp vss rhigh w=0.5u l=36u b=9    ; 1.2 Mohm, ten segments
xrb2 vicm inn vss rhigh w=0.5u l=36u b=9    ; matched

.ends core_amp
