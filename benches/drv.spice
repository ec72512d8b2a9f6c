YAMTEP driver bench: receivers into the core, on-time limit against the normal pulse, p-to-n skew
.option reltol=2e-3
* Looser than the project's reltol 1e-3 and 10 ps step ceiling (CI time, section Simulator
* options): with reltol 2e-3 and a 20 ps ceiling this bench's figures hold within that section's
* tolerances for 30% less CPU.

.param f0=403e6 w0={2*3.14159265*f0} tper={1/f0} tclk_amp=0.4
.param tstop={28.25*tper} tend={tstop+10n}

* SUPPLIES
vdd vdd 0 {vdd}
vdrv_src vdrv_s 0 {vdd}
rdrv vdrv_s vdrv 1
vvpa vpa 0 {vpa}

* CLOCK
* Each side stops at its own crest after a normal rising edge, clk_n half a period after
* clk_p, so both on-time limits fire after settled cycles.
* Source 50 ohm, 1 nH bond wire with w0 L/40 in series, 100 fF pad.
bckp ckp_src 0 v = time < tstop ? {tclk_amp}*sin(w0*time) : {tclk_amp}
bckn ckn_src 0 v = time < tstop+0.5*tper ? -{tclk_amp}*sin(w0*time) : {tclk_amp}
rsp ckp_src ckp_s 50
lbp ckp_s ckp_l 1n
rbp ckp_l clk_p 0.063
cpp clk_p 0 100f
rsn ckn_src ckn_s 50
lbn ckn_s ckn_l 1n
rbn ckn_l clk_n 0.063
cpn clk_n 0 100f

* RECEIVERS
* Enabled from the operating point. Their self-bias still needs about 40 ns (Rf Cc is 25 ns) to
* reach its large-signal duty, so the clock runs 28 periods before it stops.
xrxp clk_p ckp vdd vdd 0 clkrx
xrxn clk_n ckn vdd vdd 0 clkrx

* ON-TIME LIMIT
* Woken just after the operating point, as rx_en wakes it in the macro; it is ready a few periods
* after the clock starts.
vonten ont_en 0 pwl(0 0 0.5n 0 0.7n {vdd})
xont ckp ckn ont_en lim_p lim_n skip_p skip_n vdd 0 ontime
xwlimp lim_p 0 cparasitic c=15f
xwlimn lim_n 0 cparasitic c=15f

* CORE
* Both drivers enabled; each drain is pulled to vpa through about the class-E load.
xcore ckp ckn vdd vdd lim_p lim_n dp dn vdrv 0 core
rdp vpa dp 71
rdn vpa dn 71

* CLOCK LOADS AS IN THE MACRO
* ckp also clocks the control, whose input buffer is a sg13g2_buf_1, and both feed the clock monitor.
xbclk clk_b ckp vdd 0 sg13g2_buf_1
xmon ckp ckn vdd vdd skip_p skip_n lost_p lost_n vdd 0 clkmon
xwlostp lost_p 0 cparasitic c=10f
xwlostn lost_n 0 cparasitic c=10f
xwckp ckp 0 cparasitic c=20f
xwckn ckn 0 cparasitic c=20f

.tran 5p {tend} 0 20p
.control
save ckp ckn xcore.gp xcore.gn
run
rusage trantime
set wr_singlescale
set wr_vecnames
let ckp = v(ckp)
let ckn = v(ckn)
let gp = v(xcore.gp)
let gn = v(xcore.gn)
wrdata drv.txt ckp ckn gp gn
.endc
.end
