* YAMTEP top: instances only. Wire loads are estimates until the core is drawn.
* The analog leaf cells come from the sign-off configuration; the control is co-simulated.
.include spice/ctrl.spice
.subckt yamtep clk_p clk_n en rst_n tm1 tm0 dp dn atest ready vdd vss

* CLOCK RECEIVERS
xrxp clk_p ckp rx_en vdd vss clkrx
xrxn clk_n ckn rx_en vdd vss clkrx

* SEQUENCER AND CONTROL
xseq en rst_n drv_on vdd vss vdrv rx_en rx_ok seq
xctl ckp en rst_n rx_ok lost_p lost_n skip_p skip_n tm1 tm0 drv_en_p drv_en_n drv_on det_en sel_det sel_rep ready vdd vss ctrl

* CLOCK MONITOR
xmon ckp ckn rx_en drv_on skip_p skip_n lost_p lost_n vdd vss clkmon

* ON-TIME LIMIT
xont ckp ckn rx_en lim_p lim_n skip_p skip_n vdd vss ontime

* SWITCH CORE
xcore ckp ckn drv_en_p drv_en_n lim_p lim_n dp dn vdrv vss core

* TEST PIN
xdet dp dn det_en vdet vrep vdd vss envdet
xmux vdet vrep sel_det sel_rep atest vdd vss atmux

* WIRE LOADS
xwckp ckp vss cparasitic c=20f
xwckn ckn vss cparasitic c=20f
xwdp dp vss cparasitic c=40f
xwdn dn vss cparasitic c=40f
xwvdrv vdrv vss cparasitic c=60f
xwvdet vdet vss cparasitic c=10f
xwvrep vrep vss cparasitic c=10f
xwatest atest vss cparasitic c=30f
xwenp drv_en_p vss cparasitic c=10f
xwenn drv_en_n vss cparasitic c=10f
xwlostp lost_p vss cparasitic c=10f
xwlostn lost_n vss cparasitic c=10f
xwlimp lim_p vss cparasitic c=15f
xwlimn lim_n vss cparasitic c=15f
xwskipp skip_p vss cparasitic c=10f
xwskipn skip_n vss cparasitic c=10f
.ends yamtep
