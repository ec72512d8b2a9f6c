YAMTEP fault case: clock stopped while sending, en falling tlead later
* level = 1 stops clk_p high at a crest, level = -1 low at a trough.
.include benches/macro.spice

.param tper={1/f0} tclk_amp=0.4 ten_on=5n level=1 tlead=0
.param tstuck={(48.5-0.25*level)*tper} ten_off={tstuck+tlead}
* the worst drain peak comes within a few ns of the stop; 40 ns covers it and the vdrv ramp down
.param tstop={ten_off+40n}

* the sine stops at its crest or trough, so the last edge is a real one
bckp ckp_s 0 v = time < tstuck ? tclk_amp*sin(w0*time) : level*tclk_amp
bckn ckn_s 0 v = time < tstuck ? -tclk_amp*sin(w0*time) : -level*tclk_amp
ven en_s 0 pwl(0 0 {ten_on} 0 {ten_on+200p} {vdd} {ten_off} {vdd} {ten_off+200p} 0)
vtm1 tm1_s 0 0
vtm0 tm0_s 0 0

.tran 5p {tstop} 0 10p
.control
save dp dn vspa_p#branch vspa_n#branch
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
print vd_peak_v vdp_peak vdn_peak ivpa_peak_ma
.endc
.end
