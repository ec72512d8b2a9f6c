YAMTEP det bench: envelope detector and test-pin mux on a class-E drain waveform

.param spct=100 enl=1
.param fc=403e6

* SUPPLIES
* The bench's buffers have their own rail, so vsdd carries the detector and mux alone.
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_s 0.5
cdec vdd_s 0 1n
vsdd vdd_s vdd 0
vctl vddc 0 {vdd}
vgnd vss 0 0

* CONTROL THROUGH STANDARD-CELL BUFFERS
* sel_rep rises with det_en, on the same clock edge as in the control: the replica read
* starts from a cold detector and an empty tester load.
ven en_s 0 pwl(0 0 2n 0 2.1n {enl*vdd})
vselr selr_s 0 pwl(0 0 2n 0 2.1n {enl*vdd} 100n {enl*vdd} 100.1n 0)
vseld seld_s 0 pwl(0 0 100n 0 100.1n {enl*vdd})
xbufen det_en en_s vddc vss sg13g2_buf_2
xbufr sel_rep selr_s vddc vss sg13g2_buf_2
xbufd sel_det seld_s vddc vss sg13g2_buf_2

* DRAIN WAVEFORMS
* The ideal class-E drain to its fifth harmonic (peak 3.59 vpa, mean vpa), scaled by spct
* percent and rung up like the tank; dn is dp half a period later.
.param a1=1.63886 p1=-1.28158 a2=0.84770 p2=-2.47582 a3=0.22222 p3=-3.14159
.param a4=0.14325 p4=-2.76740 a5=0.08000 p5=3.14159
.func ramp(t) {t < 5n ? 0 : 1 - exp(-(t - 5n)/8n)}
.func wave(x) {a1*cos(x + p1) + a2*cos(2*x + p2) + a3*cos(3*x + p3) + a4*cos(4*x + p4) + a5*cos(5*x + p5)}
bdp dp_s 0 v = {vpa}*(1 + {spct/100}*ramp(time)*wave(2*pi*{fc}*time))
bdn dn_s 0 v = {vpa}*(1 + {spct/100}*ramp(time)*wave(2*pi*{fc}*time - pi))
rdp dp_s dp 5
rdn dn_s dn 5
xcsp dp 0 cap_cmim w=33u l=33u
xcsn dn 0 cap_cmim w=33u l=33u

* DETECTOR AND MUX
xdet dp dn det_en vdet vrep vdd vss envdet
xmux vdet vrep sel_det sel_rep atest vdd vss atmux
xwdp dp vss cparasitic c=40f
xwdn dn vss cparasitic c=40f
xwvdet vdet vss cparasitic c=10f
xwvrep vrep vss cparasitic c=10f
xwatest atest vss cparasitic c=30f

* TESTER
ratest atest 0 1meg
catest atest 0 20p

.control
save v(atest) v(dp) i(vsdd)
set settle_rep = 0
set settle_det = 0

* AMPLITUDES
* Reads average whole periods (2.4814 ns): the final values over the last four periods of
* each select window, the settling check over the period ending 20 ns after each select.
foreach pct 75 100 112
  alterparam spct = $pct
  reset
  tran 20p 150n
  meas tran rep_fin avg v(atest) from=90.0744n to=100n
  meas tran det_fin avg v(atest) from=140.0744n to=150n
  meas tran rep_20 avg v(atest) from=19.5186n to=22n
  meas tran det_20 avg v(atest) from=117.5186n to=120n
  meas tran dp_peak max v(dp) from=140.0744n to=150n
  meas tran dp_mean avg v(dp) from=140.0744n to=150n
  meas tran i_test avg i(vsdd) from=140.0744n to=150n
  let vdiff = det_fin - rep_fin
  let amp = dp_peak - dp_mean
  let gain = vdiff/amp
  let test_ma = 1e3*i_test
  let worst = max($settle_rep, 1e3*abs(rep_20 - rep_fin))
  set settle_rep = "$&worst"
  let worst = max($settle_det, 1e3*abs(det_20 - det_fin))
  set settle_det = "$&worst"
  echo "vrep_v_$pct = $&rep_fin"
  echo "vdet_v_$pct = $&det_fin"
  echo "vdiff_v_$pct = $&vdiff"
  echo "drain_amp_v_$pct = $&amp"
  echo "gain_$pct = $&gain"
  echo "i_test_ma_$pct = $&test_ma"
  if $pct = 75
    set vdiff_lo = "$&vdiff"
    set amp_lo = "$&amp"
  end
  if $pct = 112
    set vdiff_hi = "$&vdiff"
    set amp_hi = "$&amp"
  end
end

* LOG SLOPE: 1 for a reading proportional to the drain amplitude
let slope = ln($vdiff_hi/$vdiff_lo)/ln($amp_hi/$amp_lo)
echo "det_slope = $&slope"
echo "settle_rep_mv = $settle_rep"
echo "settle_det_mv = $settle_det"

* SLEEP: det_en low, drains at rest
alterparam spct = 0
alterparam enl = 0
reset
tran 50p 60n
meas tran i_sleep avg i(vsdd) from=30n to=60n
let sleep_ua = 1e6*i_sleep
echo "i_sleep_ua = $&sleep_ua"
.endc
.end
