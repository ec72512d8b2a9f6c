* Switch driver, one side: enable gate with the on-time limit's input, then a tapered chain on vdrv
* Chain: NAND3 then three inverters, taper about 4.3 from the 11 fF input to the 2.2 pF switch gate
.subckt drv in en lim out vdrv vss

* ENABLE GATE
* three stacked nmos, each 3x the unit so the pull-down matches a 1.5 um inverter
xgp1 s0 in vdrv vdrv sg13_lv_pmos w=3u l=0.13u
xgp2 s0 en vdrv vdrv sg13_lv_pmos w=3u l=0.13u
xgp3 s0 lim vdrv vdrv sg13_lv_pmos w=3u l=0.13u
xgn1 s0 in g1 vss sg13_lv_nmos w=4.5u l=0.13u
xgn2 g1 en g2 vss sg13_lv_nmos w=4.5u l=0.13u
xgn3 g2 lim vss vss sg13_lv_nmos w=4.5u l=0.13u

* TAPERED CHAIN
* p/n of 2 for even edges; each stage 4x the last
xc1p s1 s0 vdrv vdrv sg13_lv_pmos w=12u l=0.13u ng=2
xc1n s1 s0 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xc2p s2 s1 vdrv vdrv sg13_lv_pmos w=48u l=0.13u ng=8
xc2n s2 s1 vss vss sg13_lv_nmos w=24u l=0.13u ng=4
xc3p out s2 vdrv vdrv sg13_lv_pmos w=200u l=0.13u ng=32
xc3n out s2 vss vss sg13_lv_nmos w=100u l=0.13u ng=16
.ends drv
