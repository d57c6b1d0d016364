.subckt bias ibias_cmfb ibias_drv vicm vocm vdd vss

* BETA MULTIPLIER
* The NMOS pair uses the 2.5u x 0.13u finger of the TIA input pair, so the
* input devices see the same current density and their gm tracks 1/R_B.
* xm2 and every PMOS mirror are cascoded, because the short xm2 loses about
* 1% of current per 10 mV of V_DS. Their drains then no longer follow vdd.
xm1 nb nb vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; one input-pair finger at 25 uA
xm2 drain2 nb ns vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u  ; K = 8, lower supply and corner spread than K = 4
xrb ns vss vss rppd w=1u l=13.65u b=0  ; R_B about 3.6 kohm, 25 uA at tt with xm2 at 0.24 V V_DS
xm2_cascode pb ncascode drain2 vss sg13_lv_nmos w=27.5u l=4.1u ng=11 as=5.6p ad=5.6p ps=34.48u pd=34.48u  ; long, see NMOS CASCODE BIAS
xm3 pb pb vdd vdd sg13_lv_pmos w=80u l=1u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u  ; ten 2.5 uA units, wide so the xm2 stack fits at ss, 125 C
xm4 drain4 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u  ; matches xm3
xm4_cascode nb pcascode drain4 vdd sg13_lv_pmos w=80u l=0.6u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u  ; xm4's density, short for a low V_SG

* NMOS CASCODE BIAS
* The gate sits at V_GS of an xm1 copy plus I R. xm2_cascode is long, so its V_GS
* loses less than the copy's when hot and xm2's V_DS falls from 0.25 V at -40 C
* to 0.22 V at 125 C. That takes about 3% off the hot current, which keeps the
* hot corners within 5% of the currents the driver and CMFB were sized for.
* Do not shorten xm2_cascode without a corner rerun.
xnbias_feed ncascode pb vdd vdd sg13_lv_pmos w=128u l=4u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u  ; 11.5 uA, long so vdd moves it little
xnbias_diode ncascode ncascode nbias_source vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; xm1 copy
xr_nbias nbias_source vss vss rppd w=1u l=74.5u b=0  ; 19 kohm, xm2 V_DS near 0.24 V at tt

* PMOS CASCODE BIAS
* vdd - pcascode is V_SG of a narrow diode plus I R, so the mirror drains sit
* 0.21 to 0.34 V below vdd over the corners. The sink is a long mirror, because
* its V_DS follows vdd.
xr_pbias vdd pbias_source vss rppd w=1u l=24.4u b=0  ; 6.3 kohm
xpbias_diode pcascode pcascode pbias_source vdd sg13_lv_pmos w=1.2u l=0.26u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; narrow, V_SG near 0.65 V at 12 uA
xpbias_sink pcascode sink_gate vss vss sg13_lv_nmos w=10.4u l=1.8u ng=2 as=3.536p ad=1.976p ps=22.16u pd=11.16u  ; matches xpbias_mirror
xpbias_feed sink_gate pb vdd vdd sg13_lv_pmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u  ; 11 uA
xpbias_mirror sink_gate sink_gate vss vss sg13_lv_nmos w=10.4u l=1.8u ng=2 as=3.536p ad=1.976p ps=22.16u pd=11.16u  ; long for output resistance, wide for V_DSsat

* START-UP
* While the core is off, nb is low, xs1 pulls x up and xs3 pulls pb toward nb.
* Once xm1 conducts, xs2 holds x near vss and xs3 sits at negative Vgs.
* The cascode gates start only with the core current. Without xs3 the core
* stays off at -40 C after a supply ramp, so keep it.
xs1 x vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak pull-up, about 1 to 3 uA
xs2 x nb vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; mirrors xm1, overpowers xs1
xs3 pb x nb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; kick current into the core

* OUTPUT MIRRORS
xmc drain_cmfb pb vdd vdd sg13_lv_pmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u  ; eight units, 20 uA
xmc_cascode ibias_cmfb pcascode drain_cmfb vdd sg13_lv_pmos w=64u l=0.6u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u  ; xm4_cascode's density
xmd drain_drv pb vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u  ; twenty units, 50 uA
xmd_cascode ibias_drv pcascode drain_drv vdd sg13_lv_pmos w=160u l=0.6u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u  ; xm4_cascode's density

* INPUT COMMON MODE
* The replica current is (vdd - vicm)/R_V rather than a constant-gm copy, so the core's R_L drop
* follows the supply. The core pair sits at a lower V_DS and carries about six replica currents.
xrv vdd vicm vss rppd w=4u l=121u b=0  ; 7.9 kohm, 92 uA at tt
xmr vicm vicm vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u  ; 1/8 of a core input device, large so its offset moves the core drop little
xcv vicm vss cap_cmim w=36.5u l=36.5u  ; 2 pF

* OUTPUT COMMON MODE
* Ten equal units, three to vdd and seven to vss, keep vocm at 0.7 * vdd
* at every resistor corner.
xu1 vdd upper1 vss rppd w=1u l=7.5u b=0  ; 2 kohm unit
xu2 upper1 upper2 vss rppd w=1u l=7.5u b=0  ; same unit
xu3 upper2 vocm vss rppd w=1u l=7.5u b=0  ; same unit
xl1 vocm lower1 vss rppd w=1u l=7.5u b=0  ; same unit
xl2 lower1 lower2 vss rppd w=1u l=7.5u b=0  ; same unit
xl3 lower2 lower3 vss rppd w=1u l=7.5u b=0  ; same unit
xl4 lower3 lower4 vss rppd w=1u l=7.5u b=0  ; same unit
xl5 lower4 lower5 vss rppd w=1u l=7.5u b=0  ; same unit
xl6 lower5 lower6 vss rppd w=1u l=7.5u b=0  ; same unit
xl7 lower6 vss vss rppd w=1u l=7.5u b=0  ; same unit
xco vocm vss cap_cmim w=25.8u l=25.8u  ; 1 pF

.ends bias
