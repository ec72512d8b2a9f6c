YAMTEP clock receiver self-bias loop: loop gain opened at the feedback resistor

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK SOURCE AT REST
vck ck_src 0 0
rsp ck_src ck_s 50
lbp ck_s ck_l 1n
rbp ck_l pad 0.063
cpp pad 0 100f

* DEVICE UNDER TEST
* The n side runs beside it as on chip; its clkrx instance also brings clkrx_core
* into the run, since only listed cells are supplied.
xcore pad a b f out vdd vdd 0 clkrx_core
vckn ckn_src 0 0
rsn ckn_src ckn_s 50
lbn ckn_s ckn_l 1n
rbn ckn_l pad_n 0.063
cpn pad_n 0 100f
xrxn pad_n out_n vdd vdd 0 clkrx

* LOOP BREAK
* The inductor closes the loop for the operating point and opens it for ac; the
* capacitor drives the resistor's far end from the test source.
lbreak b f 1g
cbreak f inject 1
vinject inject 0 dc 0 ac 1

* LOAD
xload out_buf out vdd 0 sg13g2_buf_2
xwire out 0 cparasitic c=30f
xload_n out_n_buf out_n vdd 0 sg13g2_buf_2
xwire_n out_n 0 cparasitic c=30f

.control
op
ac dec 50 100k 100g
let loop = -v(b)/v(f)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1 > /dev/null
meas ac phase_ugf find loop_deg at=ugf > /dev/null
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
let dc_gain_db = loop_db[0]
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
