YAMTEP fault case: clk_p held low for a while, then the clock goes on, while sending
.include benches/macro.spice

* About 50 periods in, some 25 ns after the slowest wake (95 ns), clk_p's sine stays at its trough
* for thold, so clk_p is under zero for half a period plus thold, and both sines then go on from
* there, clk_p rising from its trough. en stays high. A hold shorter than the clock monitor's trip
* ends without a soft stop, and the receivers' self-bias, moved by the hold, puts a duty error on
* both clocks for many periods after it. The run ends 25 ns after the hold.
.param tper={1/f0} tclk_amp=0.6 ten_on=5n
.param tlow={49.75*tper} thold=0 tstop={tlow+thold+25n}

bckp ckp_s 0 v = time < tlow ? {tclk_amp}*sin(w0*time) :
+ (time < tlow+{thold} ? -{tclk_amp} : {tclk_amp}*sin(w0*(time-{thold})))
bckn ckn_s 0 v = time < tlow ? -{tclk_amp}*sin(w0*time) :
+ (time < tlow+{thold} ? {tclk_amp} : -{tclk_amp}*sin(w0*(time-{thold})))
ven en_s 0 pwl(0 0 {ten_on} 0 {ten_on+200p} {vdd})
vtm1 tm1_s 0 0
vtm0 tm0_s 0 0

.tran 5p {tstop} 0 10p
.control
save dp dn vspa_p#branch vspa_n#branch ckp_s xdut.xcore.gp xdut.xcore.gn
run
rusage trantime
let ivpa = i(vspa_p)+i(vspa_n)
meas tran vdp_peak max v(dp)
meas tran vdn_peak max v(dn)
meas tran ivpa_peak max ivpa
let vd_peak_v = vdp_peak
if vdn_peak > vdp_peak
  let vd_peak_v = vdn_peak
end
let ivpa_peak_ma = 1000*ivpa_peak
print vd_peak_v ivpa_peak_ma

* GATE PULSES FROM THE DROPOUT ON
set wr_singlescale
set wr_vecnames
let ckp = v(ckp_s)
let gp = v(xdut.xcore.gp)
let gn = v(xdut.xcore.gn)
wrdata dropout.txt ckp gp gn
.endc
.end
