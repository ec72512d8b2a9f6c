* The macro on its board, with clock pads, tester and pin loads; the deck adds the sources
* vckp (ckp_s), vckn (ckn_s), ven (en_s), vtm1 (tm1_s), vtm0 (tm0_s).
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

xdut clk_p clk_n en rst_n tm1 tm0 dp dn atest ready vdd vss yamtep
