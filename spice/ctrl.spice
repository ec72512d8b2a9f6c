.subckt ctrl clk en rst_n rx_ok lost_p lost_n skip_p skip_n tm1 tm0 drv_en_p drv_en_n drv_on det_en sel_det sel_rep ready vdd vss

* INPUT BUFFERS
xbclk clk_b clk vdd vss sg13g2_buf_1
xben en_b en vdd vss sg13g2_buf_1
xbrst rst_n_b rst_n vdd vss sg13g2_buf_1
xbrxok rx_ok_b rx_ok vdd vss sg13g2_buf_1
xblostp lost_p_b lost_p vdd vss sg13g2_buf_1
xblostn lost_n_b lost_n vdd vss sg13g2_buf_1
xbtm1 tm1_b tm1 vdd vss sg13g2_buf_1
xbtm0 tm0_b tm0 vdd vss sg13g2_buf_1

* TO THE LOGIC
* One threshold at mid-rail, so that no edge passes through an unknown state:
* Verilog would take 0-x and x-1 as two rising clock edges.
aadc [clk_b rst_n_b en_b rx_ok_b lost_p_b lost_n_b tm1_b tm0_b] [d_clk d_rst_n d_en d_rx_ok d_lost_p d_lost_n d_tm1 d_tm0] ctrl_adc
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p

* LOGIC
* Port order of pa_ctrl: inputs clk rst_n en rx_ok lost_p lost_n tm[1:0], then the outputs.
* The output delay stands for a flop's clock to output at 403 MHz.
alogic [d_clk d_rst_n d_en d_rx_ok d_lost_p d_lost_n d_tm1 d_tm0]
+ [d_drv_en_p d_drv_en_n d_drv_on d_det_en d_sel_det d_sel_rep d_ready] pa_ctrl_icarus
.model pa_ctrl_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pa_ctrl.vvp"] delay=20p

* FROM THE LOGIC
adac [d_drv_en_p d_drv_en_n d_drv_on d_det_en d_sel_det d_sel_rep d_ready]
+ [drv_en_p_l drv_en_n_l drv_on_l det_en_l sel_det_l sel_rep_l ready_l] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* OUTPUT BUFFERS
* The on-time limit's skip takes a side's enable away for the high phase after a stretched low one.
* The skip's leg has an nmos of 4 um beside the buffer's own: drv_en carries the driver's input and
* wiring, about 28 fF, and a skip must take it down before the driver's gate moves.
xodrvp drv_en_p skip_p drv_en_p_l vdd vss sg13g2_nor2b_2 $ NAND input and 10 fF wire
xodrvn drv_en_n skip_n drv_en_n_l vdd vss sg13g2_nor2b_2 $ NAND input and 10 fF wire
xokp drv_en_p skip_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ the skip's leg: the nor's pmos stack is off while skip is high
xokn drv_en_n skip_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xodrvon drv_on drv_on_l vdd vss sg13g2_buf_1 $ sequencer input
xodet det_en det_en_l vdd vss sg13g2_buf_1
xosdet sel_det sel_det_l vdd vss sg13g2_buf_1
xosrep sel_rep sel_rep_l vdd vss sg13g2_buf_1
xoready ready ready_l vdd vss sg13g2_buf_2 $ macro pin
.ends ctrl
