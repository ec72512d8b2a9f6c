YAMTEP pd bench: asleep with the clock running, current from both supplies and from each block
* The macro is built here from its blocks as in spice/yamtep.spice, with a 0 V sense source in
* each block's vdd, so the per-block leakage can be printed beside the total.
.include spice/ctrl.spice
.include benches/board.spice

.param tper={1/f0} tclk_amp=0.6 tstop=60n

* CLOCK
vckp ckp_s 0 sin(0 {tclk_amp} {f0})
rckp ckp_s ckp_b 50
lckp ckp_b ckp_m {lbond}
rckpl ckp_m clk_p {w0*lbond/qind}
cckp clk_p 0 100f
vckn ckn_s 0 sin(0 {-tclk_amp} {f0})
rckn ckn_s ckn_b 50
lckn ckn_b ckn_m {lbond}
rcknl ckn_m clk_n {w0*lbond/qind}
cckn clk_n 0 100f

* CONTROL PINS: asleep
ven en 0 0
vrst rst_s 0 {vdd}
rrst rst_s rst_n 100
vtm1 tm1 0 0
vtm0 tm0 0 0
ratest atest 0 1meg
catest atest 0 20p

* BLOCK SUPPLY SENSES
vsrx vdd vdd_rx 0
vsseq vdd vdd_seq 0
vsctl vdd vdd_ctl 0
vsdet vdd vdd_det 0
vsmux vdd vdd_mux 0
vsmon vdd vdd_mon 0
vsont vdd vdd_ont 0

* THE MACRO
xrxp clk_p ckp rx_en vdd_rx vss clkrx
xrxn clk_n ckn rx_en vdd_rx vss clkrx
xseq en rst_n drv_on vdd_seq vss vdrv rx_en rx_ok seq
xmon ckp ckn rx_en drv_on skip_p skip_n lost_p lost_n vdd_mon vss clkmon
xctl ckp en rst_n rx_ok lost_p lost_n skip_p skip_n tm1 tm0 drv_en_p drv_en_n drv_on det_en sel_det sel_rep ready vdd_ctl vss ctrl
xont ckp ckn rx_en lim_p lim_n skip_p skip_n vdd_ont vss ontime
xcore ckp ckn drv_en_p drv_en_n lim_p lim_n dp dn vdrv vss core
xdet dp dn det_en vdet vrep vdd_det vss envdet
xmux vdet vrep sel_det sel_rep atest vdd_mux vss atmux
cready ready 0 50f

.tran 10p {tstop} 0 10p
.control
save vspa_p#branch vspa_n#branch vsdd#branch vsrx#branch vsseq#branch vsctl#branch vsdet#branch vsmux#branch vsmon#branch vsont#branch
run
rusage trantime
let t2 = 60n
let t1 = t2 - 16/403e6
let itot = i(vspa_p)+i(vspa_n)+i(vsdd)
let ivpa = i(vspa_p)+i(vspa_n)
meas tran i_total avg itot from=t1 to=t2
meas tran i_vpa avg ivpa from=t1 to=t2
meas tran i_vdd avg i(vsdd) from=t1 to=t2
meas tran i_rx avg i(vsrx) from=t1 to=t2
meas tran i_seq avg i(vsseq) from=t1 to=t2
meas tran i_ctl avg i(vsctl) from=t1 to=t2
meas tran i_det avg i(vsdet) from=t1 to=t2
meas tran i_mux avg i(vsmux) from=t1 to=t2
meas tran i_mon avg i(vsmon) from=t1 to=t2
meas tran i_ont avg i(vsont) from=t1 to=t2
let i_pd_ua = 1e6*i_total
let i_vpa_ua = 1e6*i_vpa
let i_vdd_ua = 1e6*i_vdd
let i_rx_ua = 1e6*i_rx
let i_seq_ua = 1e6*i_seq
let i_ctrl_ua = 1e6*i_ctl
let i_det_ua = 1e6*i_det
let i_mux_ua = 1e6*i_mux
let i_mon_ua = 1e6*i_mon
let i_ont_ua = 1e6*i_ont
print i_pd_ua i_vpa_ua i_vdd_ua i_rx_ua i_seq_ua i_ctrl_ua i_det_ua i_mux_ua i_mon_ua i_ont_ua
.endc
.end
