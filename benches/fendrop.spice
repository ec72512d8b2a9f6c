YAMTEP fault case: en dropped at a chosen phase of the carrier period, drain peak over the burst
* The row sweeps phase (fraction of a period after a p-side rising clock crossing) with its at key.
.include benches/macro.spice

.param tper={1/f0} tclk_amp=0.4 ten_on=5n phase=0 ten_off={(56+phase)*tper}

vckp ckp_s 0 sin(0 {tclk_amp} {f0})
vckn ckn_s 0 sin(0 {-tclk_amp} {f0})
ven en_s 0 pwl(0 0 {ten_on} 0 {ten_on+200p} {vdd} {ten_off} {vdd} {ten_off+200p} 0)
vtm1 tm1_s 0 0
vtm0 tm0_s 0 0

.tran 5p 170n 0 10p
.control
save dp dn
run
rusage trantime
meas tran vdp_peak max v(dp)
meas tran vdn_peak max v(dn)
let vd_peak_v = vdp_peak
if vdn_peak > vdp_peak
  let vd_peak_v = vdn_peak
end
print vd_peak_v
.endc
.end
