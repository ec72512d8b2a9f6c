YAMTEP fault case: clock stopped with clk_p high while sending
.include benches/macro.spice

* The clock stops about 50 periods in, some 25 ns after the slowest wake (95 ns), and the run
* ends 25 ns after the stop.
.param tper={1/f0} tclk_amp=0.4 ten_on=5n tstop=150n
.param tlow={49.75*tper} thold=0 stop_phase=0.25
.param tstuck={(50+stop_phase)*tper} vstop={sin(2*3.14159265358979*stop_phase)}

* thold first holds clk_p at its trough, a low phase too short for the clock monitor. The sine
* then stops where stop_phase puts it in its last period: at its crest by default, so the last edge
* is a real one, or at its falling zero crossing (0.5), where a disabled differential buffer
* leaves both pins.
bckp ckp_s 0 v = time < tlow ? {tclk_amp}*sin(w0*time) : (time < tlow+{thold} ? -{tclk_amp} :
+ (time < tstuck+{thold} ? {tclk_amp}*sin(w0*(time-{thold})) : {vstop*tclk_amp}))
bckn ckn_s 0 v = time < tlow ? -{tclk_amp}*sin(w0*time) : (time < tlow+{thold} ? {tclk_amp} :
+ (time < tstuck+{thold} ? -{tclk_amp}*sin(w0*(time-{thold})) : {-vstop*tclk_amp}))
ven en_s 0 pwl(0 0 {ten_on} 0 {ten_on+200p} {vdd})
vtm1 tm1_s 0 0
vtm0 tm0_s 0 0

.tran 5p {tstop} 0 10p
.control
save dp dn vspa_p#branch vspa_n#branch ckp_s ckn_s xdut.ckp xdut.ckn vdd vss
run
rusage trantime
let ivpa = i(vspa_p)+i(vspa_n)
meas tran vdp_peak max v(dp) from=0 to=150n
meas tran vdn_peak max v(dn) from=0 to=150n
meas tran ivpa_peak max ivpa from=0 to=150n
meas tran ivpa_end avg ivpa from=135n to=150n
let vd_peak_v = vdp_peak
if vdn_peak > vdp_peak
  let vd_peak_v = vdn_peak
end
let ivpa_peak_ma = 1000*ivpa_peak
let ivpa_end_ma = 1000*ivpa_end
print vd_peak_v ivpa_peak_ma ivpa_end_ma

* RECEIVERS AT REST
set wr_singlescale
set wr_vecnames
wrdata rest.txt v(ckp_s) v(ckn_s) v(xdut.ckp) v(xdut.ckn) v(vdd) v(vss)
.endc
.end
