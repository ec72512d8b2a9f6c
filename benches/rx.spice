YAMTEP clock receiver start-up bench: both sides from enable at 150 mV a side

* SUPPLIES
vdd vdd 0 {vdd}
vsense vdd vdd_rx 0

* CLOCK
* 150 mV peak a side from 50 ohm, 1 nH bond wire with w0 L/40 in series, 100 fF pad.
.param tclk_amp=0.15
vckp ckp_src 0 sin(0 {tclk_amp} 403meg)
rsp ckp_src ckp_s 50
lbp ckp_s ckp_l 1n
rbp ckp_l clk_p 0.063
cpp clk_p 0 100f
vckn ckn_src 0 sin(0 {-tclk_amp} 403meg)
rsn ckn_src ckn_s 50
lbn ckn_s ckn_l 1n
rbn ckn_l clk_n 0.063
cpn clk_n 0 100f

* ENABLE
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_src en 100
vrst rst_src 0 {vdd}
rrst rst_src rst_n 100

* DEVICES UNDER TEST
* drv_on stays low: the driver rail is not part of this run.
xrxp clk_p ckp rx_en vdd_rx 0 clkrx
xrxn clk_n ckn rx_en vdd_rx 0 clkrx
xseq en rst_n 0 vdd 0 vdrv rx_en rx_ok seq

* LOADS
xdec vdrv 0 cap_cmim w=163.3u l=163.3u
xlp ckp_buf ckp vdd 0 sg13g2_buf_2
xwp ckp 0 cparasitic c=30f
xln ckn_buf ckn vdd 0 sg13g2_buf_2
xwn ckn 0 cparasitic c=30f
xwen rx_en 0 cparasitic c=20f
xctl rx_ok_buf rx_ok vdd 0 sg13g2_buf_2
xwok rx_ok 0 cparasitic c=10f

.save v(en) v(rx_ok) v(ckp) v(ckn) v(ckp_src) v(vdd) i(vsense)

.control
tran 5p 90n
* eight whole clock periods after rx_ok at every corner
meas tran i_rx avg i(vsense) from=70n to=89.8511n > /dev/null
let p_rx_uw = i_rx*v(vdd)[0]*1e6
echo "p_rx_uw = $&p_rx_uw"
set wr_singlescale
set wr_vecnames
wrdata rx.txt v(en) v(rx_ok) v(ckp) v(ckn) v(ckp_src) v(vdd)
.endc
.end
