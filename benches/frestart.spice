YAMTEP fault case: the clock stops while sending and comes back after a gap, en high throughout
* level = 1 holds clk_p high at a crest, level = -1 low at a trough. The gap is in periods.
* phase is where the running source stands when it comes back, in periods after the held level:
* 0 returns at the same phase, 0.5 at the opposite one with a step of twice tclk_amp.
.include benches/macro.spice

.param tper={1/f0} tclk_amp=0.6 ten_on=5n level=1 gap=18 phase=0 tedge=100p
.param tstuck={(48.5-0.25*level)*tper} tback={tstuck+(gap+phase)*tper}
* the control reruns the wake about 75 ns after the return, once the receivers have re-settled
* through Rf Cc, so the run ends after vdrv's ramp and the first cycles at full power
.param tstop={tback+110n}

bckp ckp_s 0 v = time < {tstuck} ? {tclk_amp}*sin(w0*time) : {level*tclk_amp}
+ + (time < {tback} ? 0 : ({tclk_amp}*sin(w0*time) - {level*tclk_amp})*min(1, (time - {tback})/{tedge}))
bckn ckn_s 0 v = -v(ckp_s)
ven en_s 0 pwl(0 0 {ten_on} 0 {ten_on+200p} {vdd})
vtm1 tm1_s 0 0
vtm0 tm0_s 0 0

.tran 5p {tstop} 0 10p
.control
save dp dn ckp_s xdut.xcore.gp xdut.xcore.gn xdut.lost_p xdut.lost_n xdut.xont.vbp xdut.xont.vbn xdut.xont.vr xdut.drv_on vdd
run
rusage trantime
meas tran vdp_peak max v(dp)
meas tran vdn_peak max v(dn)
let vd_peak_v = vdp_peak
if vdn_peak > vdp_peak
  let vd_peak_v = vdn_peak
end
print vd_peak_v vdp_peak vdn_peak

* GATE PULSES ON RETURN
set wr_singlescale
set wr_vecnames
let vckp = v(ckp_s)
let vdp = v(dp)
let vdn = v(dn)
let gp = v(xdut.xcore.gp)
let gn = v(xdut.xcore.gn)
let lostp = v(xdut.lost_p)
let lostn = v(xdut.lost_n)
let ontvbp = v(xdut.xont.vbp)
let ontvbn = v(xdut.xont.vbn)
let ontvr = v(xdut.xont.vr)
let drvon = v(xdut.drv_on)
let vddc = v(vdd)
wrdata restart.txt vckp vdp vdn gp gn lostp lostn drvon vddc ontvbp ontvbn ontvr
.endc
.end
