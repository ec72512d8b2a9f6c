YAMTEP switch core: drain capacitance of each side with the drivers disabled and the switches off
.include spice/core.spice
vdrv vdrv 0 {vdd}
vinp inp 0 0
vinn inn 0 0
venp drv_en_p 0 0
venn drv_en_n 0 0
vdp dp 0 dc 1.6 ac 1
vdn dn 0 dc 1.6 ac 0
xdut inp inn drv_en_p drv_en_n drv_en_p drv_en_n dp dn vdrv 0 core
.control
save vdp#branch vdn#branch
ac lin 1 403e6 403e6
let cp = -1e12*imag(i(vdp))/(2*3.14159265*403e6)
set cdp = $&cp
alter vdp ac=0
alter vdn ac=1
ac lin 1 403e6 403e6
let cdp_pf = $cdp
let cdn_pf = -1e12*imag(i(vdn))/(2*3.14159265*403e6)
let cd_mismatch_pct = 100*abs(cdp_pf - cdn_pf)/cdn_pf
print cdp_pf cdn_pf cd_mismatch_pct
.endc
.end
