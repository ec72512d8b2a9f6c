ctrl: pa_ctrl wake, en gap, test modes and stop at 403 MHz
.include ../spice/ctrl.spice

.param tclk=2.48n
.param tedge=100p

* SUPPLY
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
csup vdd 0 100p

* CLOCK
* Square wave with 100 ps edges, 50% duty at mid-rail, behind 300 ohm
vclk ckp_s 0 pulse(0 {vdd} 0.3n {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk ckp_s ckp 300
xwckp ckp 0 cparasitic c=20f

* CONTROLS
vrst rst_n_s 0 pwl(0 0 3n 0 3.1n {vdd})
ven en_s 0 pwl(0 0 5n 0 5.1n {vdd} 100n {vdd} 100.1n 0 112n 0 112.1n {vdd})
vrxok rx_ok_s 0 pwl(0 0 10n 0 10.1n {vdd} 185n {vdd} 185.1n 0)
vtm1 tm1_s 0 pwl(0 0 120n 0 120.1n {vdd})
vtm0 tm0_s 0 pwl(0 {vdd} 120n {vdd} 120.1n 0)
rrst rst_n_s rst_n 1k
ren en_s en 1k
rrxok rx_ok_s rx_ok 1k
rtm1 tm1_s tm1 1k
rtm0 tm0_s tm0 1k

* CONTROL LOGIC
vlostp lost_p 0 0
vlostn lost_n 0 0
xctl ckp en rst_n rx_ok lost_p lost_n 0 0 tm1 tm0 drv_en_p drv_en_n drv_on det_en sel_det sel_rep ready vdd 0 ctrl

* LOADS
xnandp nandp_y drv_en_p ckp vdd 0 sg13g2_nand2_1
xnandn nandn_y drv_en_n ckp vdd 0 sg13g2_nand2_1
xwenp drv_en_p 0 cparasitic c=10f
xwenn drv_en_n 0 cparasitic c=10f
xwon drv_on 0 cparasitic c=5f
xwdet det_en 0 cparasitic c=5f
xwsdet sel_det 0 cparasitic c=5f
xwsrep sel_rep 0 cparasitic c=5f
xwready ready 0 cparasitic c=30f

.control
save v(ckp) v(en) v(rx_ok) v(vdd) v(drv_en_p) v(drv_en_n) v(drv_on) v(det_en) v(sel_det) v(sel_rep) v(ready)
tran 5p 190n

meas tran vdd_v avg v(vdd) from=1n to=2n
let vmid = vdd_v / 2

* RESET FROM THE START
meas tran reset_drv_en_p_v max v(drv_en_p) from=0 to=9n
meas tran reset_drv_en_n_v max v(drv_en_n) from=0 to=9n
meas tran reset_drv_on_v max v(drv_on) from=0 to=9n
meas tran reset_det_en_v max v(det_en) from=0 to=9n
meas tran reset_ready_v max v(ready) from=0 to=9n

* WAKE
meas tran t_rx_up when v(rx_ok)=$&vmid rise=1
meas tran t_enp_up when v(drv_en_p)=$&vmid rise=1
meas tran t_enn_up when v(drv_en_n)=$&vmid rise=1
meas tran t_on_up when v(drv_on)=$&vmid rise=1
meas tran t_ready_up when v(ready)=$&vmid rise=1
let look_p = t_enp_up - 2.4e-9
let look_n = t_enn_up - 2.4e-9
meas tran t_clk_fall when v(ckp)=$&vmid fall=1 from=$&look_p
meas tran t_clk_rise when v(ckp)=$&vmid rise=1 from=$&look_n
let rx_ok_to_drv_en_p_ns = (t_enp_up - t_rx_up) * 1e9
let drv_en_p_phase_ns = (t_enp_up - t_clk_fall) * 1e9
let drv_en_n_phase_ns = (t_enn_up - t_clk_rise) * 1e9
let drv_on_after_n_ns = (t_on_up - t_enn_up) * 1e9
let ready_after_on_ns = (t_ready_up - t_on_up) * 1e9
let wake_to_ready_ns = (t_ready_up - t_rx_up) * 1e9
print rx_ok_to_drv_en_p_ns drv_en_p_phase_ns drv_en_n_phase_ns drv_on_after_n_ns
print ready_after_on_ns wake_to_ready_ns

* EN GAP
meas tran t_en_down when v(en)=$&vmid fall=1
meas tran t_ready_down when v(ready)=$&vmid fall=1
meas tran t_en_back when v(en)=$&vmid rise=2
meas tran t_ready_back when v(ready)=$&vmid rise=2
meas tran drv_en_p_in_gap_v min v(drv_en_p) from=101n to=112n
meas tran drv_on_in_gap_v min v(drv_on) from=101n to=112n
let ready_fall_ns = (t_ready_down - t_en_down) * 1e9
let ready_again_ns = (t_ready_back - t_en_back) * 1e9
print ready_fall_ns ready_again_ns drv_en_p_in_gap_v drv_on_in_gap_v

* TEST MODES
meas tran det_en_tm01_v find v(det_en) at=95n
meas tran sel_det_tm01_v find v(sel_det) at=95n
meas tran sel_rep_tm01_v find v(sel_rep) at=95n
meas tran det_en_tm10_v find v(det_en) at=180n
meas tran sel_det_tm10_v find v(sel_det) at=180n
meas tran sel_rep_tm10_v find v(sel_rep) at=180n

* STOP
meas tran t_rx_down when v(rx_ok)=$&vmid fall=1
meas tran t_enp_down when v(drv_en_p)=$&vmid fall=1
meas tran t_off_down when v(drv_on)=$&vmid fall=1
let stop_to_drv_en_p_ns = (t_enp_down - t_rx_down) * 1e9
let stop_to_drv_on_ns = (t_off_down - t_rx_down) * 1e9
print stop_to_drv_en_p_ns stop_to_drv_on_ns
.endc
.end
