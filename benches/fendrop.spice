YAMTEP fault case: en dropped at four phases of one carrier period, drain peak over each burst
.include benches/macro.spice

.param tper={1/f0} tclk_amp=0.4 ten_on=5n phase=0 ten_off={(80+phase)*tper} tstop={ten_off+40n}

vckp ckp_s 0 sin(0 {tclk_amp} {f0})
vckn ckn_s 0 sin(0 {-tclk_amp} {f0})
ven en_s 0 pwl(0 0 {ten_on} 0 {ten_on+200p} {vdd} {ten_off} {vdd} {ten_off+200p} 0)
vtm1 tm1_s 0 0
vtm0 tm0_s 0 0

.tran 5p 240n 0 5p
.control
save dp dn
let worst = 0
foreach ph 0 0.25 0.5 0.75
  alterparam phase = $ph
  reset
  run
  rusage trantime
  meas tran pk_p max v(dp)
  meas tran pk_n max v(dn)
  if pk_p > worst
    let worst = pk_p
  end
  if pk_n > worst
    let worst = pk_n
  end
  destroy
end
let vd_peak_v = worst
print vd_peak_v
.endc
.end
