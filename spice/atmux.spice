.subckt atmux vdet vrep sel_det sel_rep atest vdd vss

* SELECT INVERTERS
xmidp seldb sel_det vdd vdd sg13_lv_pmos w=4u l=0.13u
xmidn seldb sel_det vss vss sg13_lv_nmos w=2u l=0.13u
xmirp selrb sel_rep vdd vdd sg13_lv_pmos w=4u l=0.13u
xmirn selrb sel_rep vss vss sg13_lv_nmos w=2u l=0.13u

* TRANSMISSION GATES
* Wide, so that the hold capacitor sees the tester's 20 pF through well under 100 ohm:
* a larger resistance leaves more carrier ripple on the hold node and lowers the reading.
* At ss_cold the nmos half carries the 0.2-0.48 V levels alone.
xmdn vdet sel_det atest vss sg13_lv_nmos w=160u l=0.13u ng=32
xmdp vdet seldb atest vdd sg13_lv_pmos w=160u l=0.13u ng=32
xmrn vrep sel_rep atest vss sg13_lv_nmos w=160u l=0.13u ng=32
xmrp vrep selrb atest vdd sg13_lv_pmos w=160u l=0.13u ng=32
.ends atmux
