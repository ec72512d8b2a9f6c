YAMTEP model: block runs on the switch core for the on-resistance and the drain charge
* The last inverter of each driver is swept by forcing its input (s2), so the gate moves through
* the driver's own transfer curve while the drain sits at vdsense, low enough that the stack does
* not saturate, and again with the drain at vdsat, where it does. With the gates on, each drain is
* then swept to vdtop.
* Last, the drain admittance is taken at 403 MHz with the gates held off, from 0 to vcmax in
* steps of vcstep.
.param vdsense=0.01 vdtop=1.0 vdsat=1.0 vcmax=3.0 vcstep=0.05
.csparam vgmax={vdd} vdsense={vdsense} vdtop={vdtop} vdsat={vdsat} vcmax={vcmax} vcstep={vcstep}

vdrv vdrv 0 {vdd}
vinp inp 0 {vdd}
vinn inn 0 {vdd}
venp drv_en_p 0 {vdd}
venn drv_en_n 0 {vdd}
vs2 s2 0 0
vs2p s2 xcore.xdrvp.s2 0
vs2n s2 xcore.xdrvn.s2 0
vdp dp 0 dc {vdsense} ac 1
vdn dn 0 dc {vdsense} ac 1
xcore inp inn drv_en_p drv_en_n drv_en_p drv_en_n dp dn vdrv 0 core

.control
set wr_singlescale
set wr_vecnames

* GATE SWEEP
dc vs2 0 $&vgmax 0.002
let vgp = v(xcore.gp)
let vgn = v(xcore.gn)
let idp = -i(vdp)
let idn = -i(vdn)
let vd = 0*vgp + vdsense
wrdata gate.txt vgp idp vgn idn vd
destroy all

* GATE SWEEP, stack saturated
alter vdp dc=$&vdsat
alter vdn dc=$&vdsat
dc vs2 0 $&vgmax 0.002
let vgp = v(xcore.gp)
let vgn = v(xcore.gn)
let idp = -i(vdp)
let idn = -i(vdn)
let vd = 0*vgp + vdsat
wrdata gatesat.txt vgp idp vgn idn vd
destroy all

* DRAIN SWEEPS, gates on
dc vdp 0 $&vdtop 0.01
let idp = -i(vdp)
wrdata drainp.txt idp
destroy all
dc vdn 0 $&vdtop 0.01
let idn = -i(vdn)
wrdata drainn.txt idn
destroy all
alter vdp dc=$&vdsense
alter vdn dc=$&vdsense

* DRAIN CHARGE, gates off
alter vs2 dc=$&vgmax
let points = floor(vcmax/vcstep + 0.5) + 1
let vdrain = vector(points)*vcstep
let cdp = 0*vdrain
let cdn = 0*vdrain
let gdp = 0*vdrain
let gdn = 0*vdrain
let k = 0
while k < points
  alter vdp dc=vdrain[k]
  alter vdn dc=vdrain[k]
  ac lin 1 403e6 403e6
  let cdp[k] = -imag(i(vdp))/(2*pi*403e6)
  let cdn[k] = -imag(i(vdn))/(2*pi*403e6)
  let gdp[k] = -real(i(vdp))
  let gdn[k] = -real(i(vdn))
  destroy ac1
  let k = k + 1
end
setscale vdrain
wrdata charge.txt cdp cdn gdp gdn
.endc
.end
