YAMTEP model: the transistor macro on the board, one burst to steady output power
.include benches/macro.spice

.param tclk_amp=0.4 ten_on=5n tstop=160n

vckp ckp_s 0 sin(0 {tclk_amp} {f0})
vckn ckn_s 0 sin(0 {-tclk_amp} {f0})
ven en_s 0 pwl(0 0 {ten_on} 0 {ten_on+200p} {vdd})
vtm1 tm1_s 0 0
vtm0 tm0_s 0 0

.tran 5p {tstop} 0 10p
.control
save out dp dn vss vpa_p vpa_n vspa_p#branch vspa_n#branch xdut.xcore.gp xdut.xcore.gn
run
rusage trantime
set wr_singlescale
set wr_vecnames
let vout = v(out)
let vdp = v(dp)
let vdn = v(dn)
let gp = v(xdut.xcore.gp) - v(vss)
let gn = v(xdut.xcore.gn) - v(vss)
let vpap = v(vpa_p)
let vpan = v(vpa_n)
let ipap = i(vspa_p)
let ipan = i(vspa_n)
wrdata macro.txt vout vdp vdn gp gn vpap vpan ipap ipan
.endc
.end
