.subckt bias ibias_cmfb ibias_drv vicm vocm vdd vss

* BETA MULTIPLIER
* The NMOS pair uses the 2.5u x 0.13u finger of the TIA input pair, so the
* input devices see the same current density and their gm tracks 1/R_B.
xm1 nb nb vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; one input-pair finger at 25 uA
xm2 pb nb ns vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u  ; K = 8, lower supply and corner spread than K = 4
xrb ns vss vss rppd w=1u l=18u b=0  ; R_B about 4.7 kohm, 25 uA at tt
xm3 pb pb vdd vdd sg13_lv_pmos w=40u l=1u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u  ; five 5 uA units, wide for low Vsg at 1.08 V
xm4 nb pb vdd vdd sg13_lv_pmos w=40u l=1u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u  ; matches xm3

* START-UP
* While the core is off, nb is low, xs1 pulls x up and xs3 pulls pb toward nb.
* Once xm1 conducts, xs2 holds x near vss and xs3 sits at negative Vgs.
* The kit models start the core even without this circuit, because xm2 leaks
* at full VDS, so its removal cannot be seen in simulation.
xs1 x vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak pull-up, about 1 to 3 uA
xs2 x nb vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; mirrors xm1, overpowers xs1
xs3 pb x nb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; kick current into the core

* OUTPUT MIRRORS
xmc ibias_cmfb pb vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  ; four units, 20 uA
xmd ibias_drv pb vdd vdd sg13_lv_pmos w=80u l=1u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u  ; ten units, 50 uA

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
