YAMTEP sequencer slope reference: start-up from rx_en and the phase margin of its loop

* SUPPLY
vdd vdd 0 {vdd}

* ENABLE
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_src en 100
vrst rst_src 0 {vdd}
rrst rst_src rst_n 100

* START-UP IN THE SEQUENCER
* drv_on stays low, so only the reference and the rx_ok timer move after rx_en.
xseq en rst_n 0 vdd 0 vdrv rx_en rx_ok seq
xdec vdrv 0 cap_cmim w=163.3u l=163.3u
xwen rx_en 0 cparasitic c=20f
xwok rx_ok 0 cparasitic c=10f
xok rx_ok_buf rx_ok vdd 0 sg13g2_buf_2

* LOOP BREAK
* A second reference, always on, opened between m2's source (g) and m1's gate (gm).
* g is a low impedance and gm a gate, so a series source reads the loop gain.
xref vdd 0 g gm p n vdd 0 seq_ref
vinj gm g dc 0 ac 1
xload_p load_p p vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4
xload_d load_p load_p 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=1
xload_n vdd n 0 0 sg13_lv_nmos w=24u l=0.5u ng=4

.control
* LOOP GAIN
op
ac dec 50 10k 100g
let loop = -v(g)/v(gm)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1 > /dev/null
meas ac phase_ugf find loop_deg at=ugf > /dev/null
let ref_pm_deg = 180 + phase_ugf
let ref_ugf_mhz = ugf/1e6
let ref_dc_gain_db = loop_db[0]
echo "ref_pm_deg = $&ref_pm_deg"
echo "ref_ugf_mhz = $&ref_ugf_mhz"
echo "ref_dc_gain_db = $&ref_dc_gain_db"

* START-UP
* settled once the mirror gate stays within 2% of its final value
tran 10p 60n
let v50 = 0.5*v(en)[length(v(en))-1]
meas tran t_en when v(rx_en)=$&v50 rise=1 > /dev/null
meas tran t_ok when v(rx_ok)=$&v50 rise=1 > /dev/null
meas tran n_final avg v(xseq.ref_n) from=55n to=60n > /dev/null
let n_low = 0.98*n_final
let n_high = 1.02*n_final
meas tran t_low when v(xseq.ref_n)=$&n_low rise=last > /dev/null
let t_settle = t_low
meas tran n_max max v(xseq.ref_n) from=5n to=60n > /dev/null
if n_max > n_high
  meas tran t_high when v(xseq.ref_n)=$&n_high fall=last > /dev/null
  if t_high > t_low
    let t_settle = t_high
  end
end
let ref_start_ns = (t_settle - t_en)*1e9
let ref_before_rxok_ns = (t_ok - t_settle)*1e9

echo "ref_start_ns = $&ref_start_ns"
echo "ref_before_rxok_ns = $&ref_before_rxok_ns"
.endc
.end
