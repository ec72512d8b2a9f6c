YAMTEP on-time limit alone: a long low phase on clk_p, then clk_p stopped high

.param f0=403e6 tper={1/f0} nrun=24 thold=2.26n
.param tgap={(nrun+0.5)*tper} tend={tgap+0.5*tper+thold+7n}

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
* A square through two inverters sized like the receivers' output stage. clk_p falls at tgap and
* stays low for half a period plus thold, under the clock monitor's trip, then rises for good;
* clk_n is its complement, so it is high over the long low phase and low after the stop.
vsq sq 0 pulse(0 {vdd} 0 50p 50p {0.5*tper-50p} {tper})
bckp ckp_in 0 v = time < tgap+60p ? v(sq) : (time < tgap+0.5*tper+thold ? 0 :
+ {vdd}*min(1, (time-tgap-0.5*tper-thold)/50p))
bckn ckn_in 0 v = {vdd}-v(ckp_in)
xp1 ckp_b ckp_in vdd 0 sg13g2_inv_2
xp2 ckp ckp_b vdd 0 sg13g2_inv_4
xn1 ckn_b ckn_in vdd 0 sg13g2_inv_2
xn2 ckn ckn_b vdd 0 sg13g2_inv_4

* ON-TIME LIMIT
* Woken just after the operating point, as in the drv bench.
vonten ont_en 0 pwl(0 0 0.5n 0 0.7n {vdd})
xont ckp ckn ont_en lim_p lim_n skip_p skip_n vdd 0 ontime
xwlimp lim_p 0 cparasitic c=15f
xwlimn lim_n 0 cparasitic c=15f

* CLOCK LOADS
* The drivers' enable gates, whose clock input is a 3 um pmos and a 4.5 um nmos, and the wires
xgpp vdd ckp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xgpn 0 ckp 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1
xgnp vdd ckn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xgnn 0 ckn 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=1
xwckp ckp 0 cparasitic c=20f
xwckn ckn 0 cparasitic c=20f

.tran 5p {tend} 0 10p
.control
save vdd ckp lim_p lim_n
run
rusage trantime
let half = 0.5*v(vdd)[0]

* stuck limit, from the last rising edge of ckp
meas tran tstuck trig v(ckp) val=$&half rise=last targ v(lim_p) val=$&half fall=last

* stored low phase, from the last falling edge of ckp to lim_n ending the p side's integration
meas tran tstored trig v(ckp) val=$&half fall=last targ v(lim_n) val=$&half fall=last

let stuck_ns = 1e9*tstuck
let stored_ns = 1e9*tstored
print stuck_ns stored_ns
.endc
.end
