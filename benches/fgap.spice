YAMTEP fault case: a 30 ns en gap while sending; ready must fall with en and rise only after the output has settled again
.include benches/macro.spice

.param tper={1/f0} tclk_amp=0.4 ten_on=5n tgap=150n tback=180n tstop=310n

vckp ckp_s 0 sin(0 {tclk_amp} {f0})
vckn ckn_s 0 sin(0 {-tclk_amp} {f0})
ven en_s 0 pwl(0 0 {ten_on} 0 {ten_on+200p} {vdd} {tgap} {vdd} {tgap+200p} 0 {tback} 0 {tback+200p} {vdd})
vtm1 tm1_s 0 0
vtm0 tm0_s 0 0

.tran 5p {tstop} 0 10p
.control
save out dp dn en_s ready
run
rusage trantime
set wr_singlescale
set wr_vecnames
let vout = v(out)
let vdp = v(dp)
let vdn = v(dn)
let ven = v(en_s)
let vready = v(ready)
wrdata gap.txt vout vdp vdn ven vready
.endc
.end
