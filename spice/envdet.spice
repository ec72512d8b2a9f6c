.subckt envdet dp dn en vdet vrep vdd vss

* ENABLE
xmeninp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmeninn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmhead vtop enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4          ; 0.3 mA, under 10 mV drop

* DIVIDER BIAS
* vb = 0.76 vdd keeps vrep above 0.2 V (sink headroom) and vdet below 0.48 V at ss_cold,
* where the nmos half of the mux gate carries it alone. vbr, 67 mV higher, biases the replica.
* 5k in all, so that vb, vbr and the divider nodes settle within 15 ns of en at ss_cold.
xrvb1 vtop vbr vss rppd w=4u l=14u                               ; 926
xrvbr vbr vb vss rppd w=4u l=4.2u                                ; 290
xrvb2 vb vss vss rppd w=4u l=59u                                 ; 3.85k, also the sleep pull-down

* CURRENT REFERENCE
xrref vtop nref vss rppd w=1u l=50u                              ; 13k: 55 uA at tt
xmref nref nref vss vss sg13_lv_nmos w=4u l=0.5u                 ; mirror unit
xmrefoff nref enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* DETECTOR DIVIDERS
* 60 fF on each drain; with C2 and the follower gate the bottom node gets 0.21 of the drain swing
xc1p dp ap cap_cmim w=6.3u l=6.3u                                ; 60 fF
xc2p ap vss cap_cmim w=10u l=10u                                 ; 152 fF
xrap ap vb vss rppd w=0.5u l=10u                                 ; 5.3k: 1.5 ns, a 100 MHz corner
xc1n dn an cap_cmim w=6.3u l=6.3u
xc2n an vss cap_cmim w=10u l=10u
xran an vb vss rppd w=0.5u l=10u

* FULL-WAVE PEAK DETECTOR
* 1.1 mA of sink current: 20 pF on atest settles to 2 mV within 20 ns of the select
xmfp vdd ap vdet vss sg13_lv_nmos w=120u l=0.13u ng=24           ; 3.6 mA peak at tt, 30 uA/um
xmfn vdd an vdet vss sg13_lv_nmos w=120u l=0.13u ng=24
xmsd vdet nref vss vss sg13_lv_nmos w=80u l=0.5u ng=20           ; 20 units
xchd vdet vss cap_cmim w=52u l=52u                               ; 4 pF hold: less droop between peaks

* REPLICA
* Quiet copies of the dividers, and the same follower fingers at a third of the width, biased
* at 15 uA/um. The detector's followers are strongly inverted at the peak, so vdet rises only
* about 0.55 V per volt of peak: the replica's divider sits on vbr, which sets vdet - vrep to no
* intercept at tt. rdeg copies the droop of the detector's hold node between peaks, which
* follows the sink current as rdeg's drop does, so it tracks the reference over corners.
xc1rp vss arp cap_cmim w=6.3u l=6.3u
xc2rp arp vss cap_cmim w=10u l=10u
xrarp arp vbr vss rppd w=0.5u l=10u
xc1rn vss arn cap_cmim w=6.3u l=6.3u
xc2rn arn vss cap_cmim w=10u l=10u
xrarn arn vbr vss rppd w=0.5u l=10u
xmrp vdd arp vrs vss sg13_lv_nmos w=40u l=0.13u ng=8
xmrn vdd arn vrs vss sg13_lv_nmos w=40u l=0.13u ng=8
xrdeg vrs vrep vss rppd w=10u l=1.5u                             ; 46 ohm: 56 mV at 1.2 mA
xmsr vrep nref vss vss sg13_lv_nmos w=96u l=0.5u ng=24           ; 24 units
xchr vrep vss cap_cmim w=52u l=52u
.ends envdet
