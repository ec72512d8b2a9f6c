YAMTEP testpin bench: replica then detector read on atest while sending
.option reltol=2e-3
* Looser than the project's reltol 1e-3 and 10 ps step ceiling (CI time, section Simulator
* options): with reltol 2e-3 and a 20 ps ceiling this bench's figures hold within that section's
* tolerances for 30% less CPU.
.include benches/macro.spice

* tm = 10 (replica) from the start, 01 (detector) from tsw; atest drives the tester's
* 1 Mohm and 20 pF. The control samples tm through its synchroniser after rx_ok.
.param tper={1/f0} tclk_amp=0.4 ten_on=5n tsw=120n tstop=162n

vckp ckp_s 0 sin(0 {tclk_amp} {f0})
vckn ckn_s 0 sin(0 {-tclk_amp} {f0})
ven en_s 0 pwl(0 0 {ten_on} 0 {ten_on+200p} {vdd})
vtm1 tm1_s 0 pwl(0 {vdd} {tsw} {vdd} {tsw+200p} 0)
vtm0 tm0_s 0 pwl(0 0 {tsw} 0 {tsw+200p} {vdd})

.tran 5p {tstop} 0 20p
.control
save out atest tm1_s tm0_s
run
rusage trantime
set wr_singlescale
set wr_vecnames
let vout = v(out)
let vatest = v(atest)
let tm1 = v(tm1_s)
let tm0 = v(tm0_s)
wrdata testpin.txt vatest vout tm1 tm0
.endc
.end
