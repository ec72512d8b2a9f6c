YAMTEP fault case: clock stopped while sending, then en low: the stop must end in sleep without a clock
* The board network rings for about 150 ns after the stop, so the current is read 190 ns after en falls.
.include benches/macro.spice

.param tper={1/f0} tclk_amp=0.4 ten_on=5n tstuck={72.25*tper} ten_off=190n tstop=400n

* the sine stops at its crest, so the last edge is a real one
bckp ckp_s 0 v = time < tstuck ? tclk_amp*sin(w0*time) : tclk_amp
bckn ckn_s 0 v = time < tstuck ? -tclk_amp*sin(w0*time) : -tclk_amp
ven en_s 0 pwl(0 0 {ten_on} 0 {ten_on+200p} {vdd} {ten_off} {vdd} {ten_off+200p} 0)
vtm1 tm1_s 0 0
vtm0 tm0_s 0 0

.tran 5p {tstop} 0 10p
.control
save dp dn vspa_p#branch vspa_n#branch vsdd#branch
run
rusage trantime
let ivpa = i(vspa_p)+i(vspa_n)
meas tran vdp_peak max v(dp) from=0 to=400n
meas tran vdn_peak max v(dn) from=0 to=400n
meas tran ivpa_peak max ivpa from=0 to=400n
let itot = ivpa + i(vsdd)
meas tran i_after avg itot from=380n to=400n
let vd_peak_v = vdp_peak
if vdn_peak > vdp_peak
  let vd_peak_v = vdn_peak
end
let ivpa_peak_ma = 1000*ivpa_peak
let i_after_ua = 1e6*i_after
print vd_peak_v ivpa_peak_ma i_after_ua
.endc
.end
