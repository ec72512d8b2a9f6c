YAMTEP model: the class-E board with two model switches, gates pulsed with the macro's timing
.include benches/board.spice

* The runner sets the fitted switch and the gate pulses of each side (suffix p and n).
.param tstop=100n
.param ron_p=2.7 rser_p=2.1 von_p=1.2 vt_p=0.5 vs_p=0.05 isat_p=0.07 lam_p=0.2 kq_p=0.5 vq_p=0.5 wq_p=0.05 c0_p=5.3p c1_p=0 r0_p=1 cx_p=5p vk_p=0.5 vw_p=0.04 rx_p=30
.param ron_n=2.7 rser_n=2.1 von_n=1.2 vt_n=0.5 vs_n=0.05 isat_n=0.07 lam_n=0.2 kq_n=0.5 vq_n=0.5 wq_n=0.05 c0_n=5.3p c1_n=0 r0_n=1 cx_n=5p vk_n=0.5 vw_n=0.04 rx_n=30
.param glow_p=0 ghigh_p=1.2 gdelay_p=0 grise_p=60p gfall_p=60p gwidth_p=1.1n
.param glow_n=0 ghigh_n=1.2 gdelay_n=1.24n grise_n=60p gfall_n=60p gwidth_n=1.1n

* OTHER DRAIN LOADS IN THE MACRO
* wire load estimate 40 fF, and the detector's 60 fF divider cap in series with its 152 fF
cwp dp vss 40f
cwn dn vss 40f
cdetp dp vss 43f
cdetn dn vss 43f

* SWITCHES
.model yamtep_sw yamtep_sw
nswp dp gp vss yamtep_sw ron={ron_p} rser={rser_p} von={von_p} vt={vt_p} vs={vs_p} isat={isat_p} lambda={lam_p}
+ kq={kq_p} vq={vq_p} wq={wq_p}
+ c0={c0_p} c1={c1_p} r0={r0_p} cx={cx_p} vk={vk_p} vw={vw_p} rx={rx_p}
nswn dn gn vss yamtep_sw ron={ron_n} rser={rser_n} von={von_n} vt={vt_n} vs={vs_n} isat={isat_n} lambda={lam_n}
+ kq={kq_n} vq={vq_n} wq={wq_n}
+ c0={c0_n} c1={c1_n} r0={r0_n} cx={cx_n} vk={vk_n} vw={vw_n} rx={rx_n}

* GATES
vgp gp vss pulse({glow_p} {ghigh_p} {gdelay_p} {grise_p} {gfall_p} {gwidth_p} {1/f0})
vgn gn vss pulse({glow_n} {ghigh_n} {gdelay_n} {grise_n} {gfall_n} {gwidth_n} {1/f0})

.tran 5p {tstop} 0 5p
.control
save out dp dn gp gn vss vpa_p vpa_n vspa_p#branch vspa_n#branch
run
rusage trantime
set wr_singlescale
set wr_vecnames
let vout = v(out)
let vdp = v(dp)
let vdn = v(dn)
let gp = v(gp) - v(vss)
let gn = v(gn) - v(vss)
let vpap = v(vpa_p)
let vpan = v(vpa_n)
let ipap = i(vspa_p)
let ipan = i(vspa_n)
wrdata board.txt vout vdp vdn gp gn vpap vpan ipap ipan
.endc
.end
