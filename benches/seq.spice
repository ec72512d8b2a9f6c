YAMTEP sequencer bench: driver rail ramps, rx_ok timer, short en gaps, sleep

* SUPPLIES
* Each sequencer has its own source so that i_sleep_ua is the first one alone.
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vddl vddl 0 {vdd}

* STIMULI
* Burst with stop at 120 ns, sleep, then an en gap of 3 ns before rx_ok.
ven1 en1_src 0 pwl(0 0 5n 0 5.1n {vdd} 120n {vdd} 120.1n 0
+ 240n 0 240.1n {vdd} 270n {vdd} 270.1n 0 273n 0 273.1n {vdd})
ren1 en1_src en1 100
vrst rst_n_src 0 {vdd}
rrst rst_n_src rst_n 100
vdo1 do1_src 0 pwl(0 0 70n 0 70.1n {vdd} 165n {vdd} 165.1n 0)
xdo1 drv_on1 do1_src vddl 0 sg13g2_buf_2

* Second sequencer: no resistive load, so the stop runs on its own sink; en
* returns as soon as its rx_ok has fallen.
ven2 pulse2 0 pwl(0 0 5n 0 5.1n {vdd} 100n {vdd} 100.1n 0)
varm arm 0 pwl(0 0 110n 0 110.1n {vdd})
vdo2 do2_src 0 pwl(0 0 70n 0 70.1n {vdd} 110n {vdd} 110.1n 0)
xdo2 drv_on2 do2_src vddl 0 sg13g2_buf_2
xret1 rx_ok2_b rx_ok2 vddl 0 sg13g2_inv_1
xret2 en2_b arm rx_ok2_b pulse2 vddl 0 sg13g2_a21oi_1
xret3 en2 en2_b vddl 0 sg13g2_inv_1

* DEVICES UNDER TEST
xseq1 en1 rst_n drv_on1 vdd1 0 vdrv1 rx_en1 rx_ok1 seq
xseq2 en2 rst_n drv_on2 vdd2 0 vdrv2 rx_en2 rx_ok2 seq

* LOADS
* Core decoupling and the drivers' 4 mA as a resistor; two receiver enables; control input.
xdec1 vdrv1 0 cap_cmim w=163.3u l=163.3u
rdrv1 vdrv1 0 300
xdec2 vdrv2 0 cap_cmim w=163.3u l=163.3u
xrxp1 nc1 rx_en1 vddl 0 sg13g2_inv_1
xrxn1 nc2 rx_en1 vddl 0 sg13g2_inv_1
xwen1 rx_en1 0 cparasitic c=20f
xctl1 nc3 rx_ok1 vddl 0 sg13g2_buf_2
xwok1 rx_ok1 0 cparasitic c=10f
xrxp2 nc4 rx_en2 vddl 0 sg13g2_inv_1
xrxn2 nc5 rx_en2 vddl 0 sg13g2_inv_1
xwen2 rx_en2 0 cparasitic c=20f
xwok2 rx_ok2 0 cparasitic c=10f

.save v(en1) v(drv_on1) v(vdrv1) v(rx_ok1) v(en2) v(vdrv2) v(rx_ok2) v(vdd1) i(vdd1)

.control
tran 50p 345n
let vs = v(vdd1)[0]
let v10 = 0.1*vs
let v50 = 0.5*vs
let v90 = 0.9*vs

* RAMPS
meas tran up10 when v(vdrv1)=$&v10 rise=1 > /dev/null
meas tran up90 when v(vdrv1)=$&v90 rise=1 > /dev/null
meas tran on50 when v(drv_on1)=$&v50 rise=1 > /dev/null
meas tran dn90 when v(vdrv1)=$&v90 fall=1 > /dev/null
meas tran dn10 when v(vdrv1)=$&v10 fall=1 > /dev/null
meas tran vdrv_on avg v(vdrv1) from=105n to=115n > /dev/null
let vdrv_rise_ns = (up90 - up10)*1e9
let vdrv_fall_ns = (dn10 - dn90)*1e9
let vdrv_delay_ns = (up10 - on50)*1e9
let vdrv_drop_mv = (vs - vdrv_on)*1e3

* RX_OK
meas tran en_up when v(en1)=$&v50 rise=1 > /dev/null
meas tran en_dn when v(en1)=$&v50 fall=1 > /dev/null
meas tran ok_up when v(rx_ok1)=$&v50 rise=1 > /dev/null
meas tran ok_dn when v(rx_ok1)=$&v50 fall=1 > /dev/null
let rxok_rise_ns = (ok_up - en_up)*1e9
let rxok_fall_ns = (ok_dn - en_dn)*1e9
let vdrv_down_ns = (dn10 - en_dn)*1e9

* SLEEP
meas tran i_sleep avg i(vdd1) from=180n to=230n > /dev/null
let i_sleep_ua = -i_sleep*1e6

* SHORT GAP
meas tran gap_up when v(en1)=$&v50 rise=3 > /dev/null
meas tran gap_ok when v(rx_ok1)=$&v50 rise=2 > /dev/null
let rxok_gap_ns = (gap_ok - gap_up)*1e9

* IDLE STOP AND RETURN
meas tran id90 when v(vdrv2)=$&v90 fall=1 > /dev/null
meas tran id10 when v(vdrv2)=$&v10 fall=1 > /dev/null
meas tran ret_dn when v(rx_ok2)=$&v50 fall=1 > /dev/null
meas tran ret_up when v(en2)=$&v50 rise=2 > /dev/null
meas tran ret_ok when v(rx_ok2)=$&v50 rise=2 > /dev/null
let vdrv_fall_idle_ns = (id10 - id90)*1e9
let rxok_ret_ns = (ret_ok - ret_up)*1e9
let ret_gap_ns = (ret_up - ret_dn)*1e9

echo "vdrv_rise_ns = $&vdrv_rise_ns"
echo "vdrv_fall_ns = $&vdrv_fall_ns"
echo "vdrv_delay_ns = $&vdrv_delay_ns"
echo "vdrv_drop_mv = $&vdrv_drop_mv"
echo "vdrv_down_ns = $&vdrv_down_ns"
echo "vdrv_fall_idle_ns = $&vdrv_fall_idle_ns"
echo "rxok_rise_ns = $&rxok_rise_ns"
echo "rxok_fall_ns = $&rxok_fall_ns"
echo "rxok_gap_ns = $&rxok_gap_ns"
echo "rxok_ret_ns = $&rxok_ret_ns"
echo "ret_gap_ns = $&ret_gap_ns"
echo "i_sleep_ua = $&i_sleep_ua"
.endc
.end
