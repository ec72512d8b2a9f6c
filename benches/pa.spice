YAMTEP pa bench: one burst on the board, en dropped during conduction
.include benches/macro.spice

* fclk moves the clock off f0 while the board stays tuned for f0, and the burst keeps its length in
* clock periods
.param fclk={f0}
.param tper={1/fclk} tclk_amp=0.4 ten_on=5n ten_off={93.25*tper} tskew=0
.param tstop={fclk == f0 ? 265n : ten_off + 33.6n}

* CLOCK SOURCES
* h2 adds a common-mode second harmonic of h2 times the amplitude to both inputs. At h2phase = 0
* (degrees) it peaks at the fundamental's zero crossings and widens the high phase of both sides,
* to a duty of about 50% + h2/pi at the source. pstep steps the whole clock's phase by pstep degrees
* at tstep, over tedge; the default tstep is a falling crossing of clk_p after the wake.
.param h2=0 h2phase=0 pstep=0 tstep={40.5*tper} tedge=50p
.param wclk={2*3.14159265358979*fclk} h2rad={h2phase*3.14159265358979/180}
.param steprad={pstep*3.14159265358979/180}
.csparam clockf={fclk}
.csparam stepdeg={pstep}
.csparam stept={tstep}

* tskew delays clk_n (positive) or clk_p (negative) for the skew budget
.if (h2 == 0 && pstep == 0)
vckp ckp_s 0 sin(0 {tclk_amp} {fclk} {max(0, -tskew)})
vckn ckn_s 0 sin(0 {-tclk_amp} {fclk} {max(0, tskew)})
.else
bckp ckp_s 0 v = time < {max(0, -tskew)} ? 0 : {tclk_amp}*(sin({wclk}*(time - {max(0, -tskew)})
+ + {steprad}*min(1, max(0, (time - {tstep})/{tedge})))
+ + {h2}*cos(2*({wclk}*(time - {max(0, -tskew)}) + {steprad}*min(1, max(0, (time - {tstep})/{tedge}))) + {h2rad}))
bckn ckn_s 0 v = time < {max(0, tskew)} ? 0 : {tclk_amp}*(-sin({wclk}*(time - {max(0, tskew)})
+ + {steprad}*min(1, max(0, (time - {tstep})/{tedge})))
+ + {h2}*cos(2*({wclk}*(time - {max(0, tskew)}) + {steprad}*min(1, max(0, (time - {tstep})/{tedge}))) + {h2rad}))
.endif
ven en_s 0 pwl(0 0 {ten_on} 0 {ten_on+200p} {vdd} {ten_off} {vdd} {ten_off+200p} 0)
vtm1 tm1_s 0 0
vtm0 tm0_s 0 0

.tran 5p {tstop} 0 10p
.control
save out vpa_p vpa_n vspa_p#branch vspa_n#branch vsdd#branch vdd_b dp dn en_s xdut.xcore.gp xdut.xcore.gn xdut.vdrv xdut.xont.vbp xdut.xont.vbn xdut.xont.vr xdut.drv_on vdd xdut.ckp xdut.ckn xdut.lim_p xdut.lim_n xdut.skip_p xdut.skip_n
if lpull > 0
save lres
end
run
rusage trantime
set wr_singlescale
set wr_vecnames
let vout = v(out)
let vpap = v(vpa_p)
let vpan = v(vpa_n)
let ipap = i(vspa_p)
let ipan = i(vspa_n)
let idd = i(vsdd)
let vddb = v(vdd_b)
let vdp = v(dp)
let vdn = v(dn)
let ven = v(en_s)
let gp = v(xdut.xcore.gp)
let gn = v(xdut.xcore.gn)
let vdrv = v(xdut.vdrv)
let ontvbp = v(xdut.xont.vbp)
let ontvbn = v(xdut.xont.vbn)
let ontvr = v(xdut.xont.vr)
let drvon = v(xdut.drv_on)
let vddc = v(vdd)
let ckp = v(xdut.ckp)
let ckn = v(xdut.ckn)
let limp = v(xdut.lim_p)
let limn = v(xdut.lim_n)
let skipp = v(xdut.skip_p)
let skipn = v(xdut.skip_n)
* the load resistor's own voltage, behind the series part when the load is pulled
let vload = v(out)
if lpull > 0
let vload = v(lres)
end
let rload = rres + 0*time
let fclk = clockf + 0*time
let pstep = stepdeg + 0*time
let tstep = stept + 0*time
wrdata pa.txt vout vpap vpan ipap ipan idd vddb vdp vdn ven gp gn vdrv drvon vddc ontvbp ontvbn ontvr vload rload ckp ckn limp limn skipp skipn fclk pstep tstep
.endc
.end
