YAMTEP pa bench with the drains crossed at the pads: chip dp on the board's dn side and chip dn on its dp side
* Run beside pa. The saved dp and dn are the board's nodes; gp and gn are the chip's gates.
.include spice/yamtep.spice
.include benches/board.spice

* CLOCK PATH: 50 ohm source, bond wire, pad
rckp ckp_s ckp_b 50
lckp ckp_b ckp_m {lbond}
rckpl ckp_m clk_p {w0*lbond/qind}
cckp clk_p 0 100f
rckn ckn_s ckn_b 50
lckn ckn_b ckn_m {lbond}
rcknl ckn_m clk_n {w0*lbond/qind}
cckn clk_n 0 100f

* CONTROL PINS
ren en_s en 100
vrst rst_s 0 {vdd}
rrst rst_s rst_n 100
rtm1 tm1_s tm1 100
rtm0 tm0_s tm0 100

* TESTER ON ATEST, READY LOAD
ratest atest 0 1meg
catest atest 0 20p
cready ready 0 50f

* DRAINS CROSSED
xdut clk_p clk_n en rst_n tm1 tm0 dn dp atest ready vdd vss yamtep

.param tper={1/f0} tclk_amp=0.4 ten_on=5n ten_off={93.25*tper} tstop=265n

vckp ckp_s 0 sin(0 {tclk_amp} {f0})
vckn ckn_s 0 sin(0 {-tclk_amp} {f0})
ven en_s 0 pwl(0 0 {ten_on} 0 {ten_on+200p} {vdd} {ten_off} {vdd} {ten_off+200p} 0)
vtm1 tm1_s 0 0
vtm0 tm0_s 0 0

.tran 5p {tstop} 0 5p
.control
save out vpa_p vpa_n vspa_p#branch vspa_n#branch vsdd#branch vdd_b dp dn en_s xdut.xcore.gp xdut.xcore.gn xdut.vdrv xdut.xont.vbp xdut.xont.vbn xdut.xont.vr xdut.drv_on vdd
run
rusage trantime
set wr_singlescale
set wr_vecnames
let vout = v(out)
let vpap = v(vpa_p)
let vpan = v(vpa_n)
let ipap = i(vspa_p)
let ipan = i(vspa_n)
let idd = i(vsdd)
let vddb = v(vdd_b)
let vdp = v(dp)
let vdn = v(dn)
let ven = v(en_s)
let gp = v(xdut.xcore.gp)
let gn = v(xdut.xcore.gn)
let vdrv = v(xdut.vdrv)
let ontvbp = v(xdut.xont.vbp)
let ontvbn = v(xdut.xont.vbn)
let ontvr = v(xdut.xont.vr)
let drvon = v(xdut.drv_on)
let vddc = v(vdd)
wrdata pa.txt vout vpap vpan ipap ipan idd vddb vdp vdn ven gp gn vdrv drvon vddc ontvbp ontvbn ontvr
.endc
.end
