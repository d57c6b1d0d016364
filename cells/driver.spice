.subckt driver outp outn drive range ibias_drv vdd vss

* BIAS
xbias ibias_drv ibias_drv vss vss sg13_lv_nmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u ; diode for the 50 uA input
xtail1 tail1 ibias_drv vss vss sg13_lv_nmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u ; pre-amplifier tail, 100 uA
xtail2 tail2 ibias_drv vss vss sg13_lv_nmos w=140u l=0.5u ng=28 as=28.1p ad=26.6p ps=161.24u pd=150.64u ; output tail, 280 uA

* INPUT AND CASCODE LEVELS
xrtop vdd casc vss rppd w=0.5u l=18.7u b=0
xrmid casc cm vss rppd w=0.5u l=25.3u b=0
xrep cm cm rep vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; replica of the input pair
xrbot rep vss vss rppd w=0.5u l=28u b=0

* INPUT COUPLING
xccp outp inp cap_cmim w=18u l=18u ; top plate toward the TIA
xccn outn inn cap_cmim w=18u l=18u
xrbp inp cm vss rhigh w=0.5u l=32.5u b=0 ; sets the lower corner with the coupling cap
xrbn inn cm vss rhigh w=0.5u l=32.5u b=0

* PRE-AMPLIFIER
xinp srca inp tail1 vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xinn srcb inn tail1 vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xcasa prea casc srca vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xcasb preb casc srcb vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xrla vdd prea vss rppd w=1u l=32u b=0
xrlb vdd preb vss rppd w=1u l=32u b=0

* BANDWIDTH
xcpa prea vss cap_cmim w=3u l=3u
xcpb preb vss cap_cmim w=3u l=3u
xcxa prea rnga cap_cmim w=10u l=10u
xcxb preb rngb cap_cmim w=10u l=10u
xswa rnga range vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; range B switch
xswb rngb range vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* OUTPUT PAIR
xouta drive prea tail2 vss sg13_lv_nmos w=120u l=0.13u ng=20 as=24.6p ad=22.8p ps=140.2u pd=127.6u
xoutb dummy preb tail2 vss sg13_lv_nmos w=120u l=0.13u ng=20 as=24.6p ad=22.8p ps=140.2u pd=127.6u
xroa vdd drive vss rppd w=4u l=2.6u b=0
xrob vdd dummy vss rppd w=4u l=2.6u b=0

.ends driver
