* Switch driver, one side: enable gate with a per-pulse on-time limit, then a tapered chain on vdrv
* Chain: NAND3 then three inverters, taper about 4.3 from the 11 fF input to the 2.2 pF switch gate
.subckt drv in en out vdrv vss

* ON-TIME LIMIT
* x charges through rlim (34 um, about 18 kohm) while in is high and is emptied at once when in is low;
* on the extracted core the gate falls 1.7 ns (ff_hot) to 3.5 ns (ss_cold) after in rises, so a stuck
* clock cannot hold the switch on. The drawn x, inb and nd tracks carry about 35 fF each, so clim is
* 47 fF where the schematic alone wanted 96 fF, and the two inverters are sized for their tracks.
xi0p inb in vdrv vdrv sg13_lv_pmos w=3u l=0.13u                 $ drives the 35 fF inb track
xi0n inb in vss vss sg13_lv_nmos w=1.5u l=0.13u
xtp tx inb vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xrlim tx x vss rppd w=0.5u l=34u
xtn x inb vss vss sg13_lv_nmos w=2u l=0.13u
xclim x vss cap_cmim w=5.6u l=5.6u
xi1p nd x vdrv vdrv sg13_lv_pmos w=4u l=0.13u                  $ drives the 35 fF nd track
xi1n nd x vss vss sg13_lv_nmos w=4u l=0.13u

* ENABLE GATE
* three stacked nmos, each 3x the unit so the pull-down matches a 1.5 um inverter
xgp1 s0 in vdrv vdrv sg13_lv_pmos w=3u l=0.13u
xgp2 s0 en vdrv vdrv sg13_lv_pmos w=3u l=0.13u
xgp3 s0 nd vdrv vdrv sg13_lv_pmos w=3u l=0.13u
xgn1 s0 in g1 vss sg13_lv_nmos w=4.5u l=0.13u
xgn2 g1 en g2 vss sg13_lv_nmos w=4.5u l=0.13u
xgn3 g2 nd vss vss sg13_lv_nmos w=4.5u l=0.13u

* TAPERED CHAIN
* p/n of 2 for even edges; each stage 4x the last
xc1p s1 s0 vdrv vdrv sg13_lv_pmos w=12u l=0.13u ng=2
xc1n s1 s0 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xc2p s2 s1 vdrv vdrv sg13_lv_pmos w=48u l=0.13u ng=8
xc2n s2 s1 vss vss sg13_lv_nmos w=24u l=0.13u ng=4
xc3p out s2 vdrv vdrv sg13_lv_pmos w=200u l=0.13u ng=32
xc3n out s2 vss vss sg13_lv_nmos w=100u l=0.13u ng=16
.ends drv
