YAMTEP stacked switch: on-resistance, saturation current and drain capacitance of one side
.include spice/sw.spice
vg g 0 {vdd}
vc vcas 0 {vdd}
vd d 0 dc 0 ac 1
xdut g d vcas 0 sw
.control
save vd#branch
dc vd 0 1.2 0.01
let id = -i(vd)
meas dc i_small find id at=0.05
meas dc i_sat find id at=1.0
let ron_ohm = 0.05/i_small
let isat_ma = 1000*i_sat
print ron_ohm isat_ma
* drain capacitance with the switch off, the cap_cmim included
alter vg dc=0
alter vd dc=0.1
ac lin 1 403e6 403e6
let cd_low_pf = -1e12*imag(i(vd))/(2*3.14159265*403e6)
print cd_low_pf
alter vd dc=1.6
ac lin 1 403e6 403e6
let cd_high_pf = -1e12*imag(i(vd))/(2*3.14159265*403e6)
print cd_high_pf
.endc
.end
