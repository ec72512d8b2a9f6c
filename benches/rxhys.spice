YAMTEP clock receiver: Schmitt thresholds against the bias point

* SUPPLY
vdd vdd 0 {vdd}

* THRESHOLDS
* b is forced by a slow triangle, overriding the bias inverter, so the output's two
* edges give the rising and falling thresholds.
vb b 0 pwl(0 0 100n {vdd} 200n 0)
xcore 0 a b f out vdd vdd 0 clkrx_core
xload out_buf out vdd 0 sg13g2_buf_2
xwire out 0 cparasitic c=30f

* BIAS POINT
* A whole receiver with no clock; b at the operating point is where it rests.
xrest 0 out_rest vdd vdd 0 clkrx
xload_rest out_rest_buf out_rest vdd 0 sg13g2_buf_2

.control
tran 50p 200n
let half = v(vdd)[0]/2
meas tran t_fall when v(out)=half fall=1 > /dev/null
meas tran t_rise when v(out)=half rise=1 > /dev/null
let vth_rise_mv = 1e3*t_fall/100n*v(vdd)[0]
let vth_fall_mv = 1e3*(200n - t_rise)/100n*v(vdd)[0]
let bias_mv = 1e3*v(xrest.b)[0]
let margin_rise_mv = vth_rise_mv - bias_mv
let margin_fall_mv = bias_mv - vth_fall_mv
echo "vth_rise_mv = $&vth_rise_mv"
echo "vth_fall_mv = $&vth_fall_mv"
echo "bias_mv = $&bias_mv"
echo "margin_rise_mv = $&margin_rise_mv"
echo "margin_fall_mv = $&margin_fall_mv"
.endc
.end
