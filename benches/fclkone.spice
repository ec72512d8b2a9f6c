YAMTEP fault case: one side's clock stopped high while the other runs
* side = 1 stops clk_p, side = -1 stops clk_n.
.include benches/macro.spice

* The clock stops about 50 periods in, some 25 ns after the slowest wake (95 ns), and the run
* ends 25 ns after the stop.
.param tper={1/f0} tclk_amp=0.4 ten_on=5n side=1 tstuck={(50.5-0.25*side)*tper} tstop=150n

* the sine stops at its crest, so the last edge is a real one
bckp ckp_s 0 v = (side > 0 && time >= tstuck) ? tclk_amp : tclk_amp*sin(w0*time)
bckn ckn_s 0 v = (side < 0 && time >= tstuck) ? tclk_amp : -tclk_amp*sin(w0*time)
ven en_s 0 pwl(0 0 {ten_on} 0 {ten_on+200p} {vdd})
vtm1 tm1_s 0 0
vtm0 tm0_s 0 0

.tran 5p {tstop} 0 10p
.control
save dp dn vspa_p#branch vspa_n#branch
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
.endc
.end
