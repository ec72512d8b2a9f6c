YAMTEP class-E loss lines: the core on the board, driven from square clocks with vdrv from a source
.include benches/board.spice
.param tper={1/f0}
vgp inp_s 0 pulse(0 {vdd} 0 80p 80p {tper/2-80p} {tper})
rgp inp_s inp 50
vgn inn_s 0 pulse(0 {vdd} {tper/2} 80p 80p {tper/2-80p} {tper})
rgn inn_s inn 50
ven en 0 {vdd}
vdr vdrv_s 0 {vdd}
rdr vdrv_s vdrv 1
xc inp inn en en en en dp dn vdrv vss core
.tran 5p 100n 0 5p
.control
save out vpa_src vdd_src vspa_p#branch vspa_n#branch vdr#branch rfcp_m dpb fp_m fp_c b1_m b4_m dp_m dp
run
rusage trantime
let t2 = 100n
let t1 = t2 - 20/403e6
let pl = v(out)*v(out)/50
meas tran p_out avg pl from=t1 to=t2
let ip = i(vspa_p)+i(vspa_n)
meas tran i_pa avg ip from=t1 to=t2
meas tran i_dr avg i(vdr) from=t1 to=t2
meas tran v_pa avg v(vpa_src) from=t1 to=t2
meas tran v_dd avg v(vdd_src) from=t1 to=t2
let w0l = 2*3.14159265*403e6/40
let prfc = 2*(v(rfcp_m)-v(dpb))^2/(w0l*20n)
let pfil = 2*(v(fp_m)-v(fp_c))^2/(w0l*35n)
let pbal = ((v(b1_m)-v(out))^2+v(b4_m)^2)/(w0l*33.4n)
let pbond = 2*(v(dp_m)-v(dp))^2/(w0l*1n)
meas tran p_rfc avg prfc from=t1 to=t2
meas tran p_fil avg pfil from=t1 to=t2
meas tran p_bal avg pbal from=t1 to=t2
meas tran p_bond avg pbond from=t1 to=t2
let pout_dbm = 10*log10(p_out/1e-3)
let p_dc_mw = 1000*v_pa*i_pa
let p_drv_mw = -1000*v_dd*i_dr
let p_out_mw = 1000*p_out
let loss_rfc_mw = 1000*p_rfc
let loss_filter_mw = 1000*p_fil
let loss_balun_mw = 1000*p_bal
let loss_bond_mw = 1000*p_bond
let loss_stack_mw = p_dc_mw - p_out_mw - loss_rfc_mw - loss_filter_mw - loss_balun_mw - loss_bond_mw
let eta_drain_pct = 100*p_out_mw/p_dc_mw
print pout_dbm eta_drain_pct p_dc_mw p_drv_mw p_out_mw loss_rfc_mw loss_filter_mw loss_balun_mw loss_bond_mw loss_stack_mw
.endc
.end
