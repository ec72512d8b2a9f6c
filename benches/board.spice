* Board around YAMTEP: supplies, bond wires, finite-feed RFCs, series filters, lattice balun, load
* Every inductor has its w0 L/40 in series (Q = 40 at 403 MHz); capacitors have a small ESR.

.param f0=403e6 w0={2*3.14159265*f0} qind=40
* design point: parallel-circuit class E (X_RFC about 0.72 R, R about 71 ohm a side), see the design notes
.param lrfc=20n lfil=35n cfil=5.1p lbal=33.4n cbal=4.67p rload=50
.param lbond=1n

* DRAIN SUPPLY
vvpa vpa_src 0 {vpa}
rvpa vpa_src vpa_reg 0.05
lvpa vpa_reg vpa_dec 5n
cvpa1 vpa_dec vpa_esr 1u
rvpa1 vpa_esr 0 0.02
cvpa2 vpa_dec vpa_esr2 10n
rvpa2 vpa_esr2 0 0.1
vspa_p vpa_dec vpa_p 0
vspa_n vpa_dec vpa_n 0

* RFCS
lrfcp vpa_p rfcp_m {lrfc}
rrfcp rfcp_m dpb {w0*lrfc/qind}
lrfcn vpa_n rfcn_m {lrfc}
rrfcn rfcn_m dnb {w0*lrfc/qind}

* DRAIN BOND WIRES
lbdp dpb dp_m {lbond}
rbdp dp_m dp {w0*lbond/qind}
lbdn dnb dn_m {lbond}
rbdn dn_m dn {w0*lbond/qind}

* SERIES FILTERS
lfp dpb fp_m {lfil}
rfp fp_m fp_c {w0*lfil/qind}
cfp fp_c bp {cfil}
lfn dnb fn_m {lfil}
rfn fn_m fn_c {w0*lfil/qind}
cfn fn_c bn {cfil}

* LATTICE BALUN
lb1 bp b1_m {lbal}
rb1 b1_m out {w0*lbal/qind}
cb1 bn b2_c {cbal}
rb2 b2_c out 0.05
cb3 bp b3_c {cbal}
rb3 b3_c 0 0.05
lb4 bn b4_m {lbal}
rb4 b4_m 0 {w0*lbal/qind}

* LOAD
* lpull = 1 moves the load onto the VSWR lvswr circle at the reflection phase lphase (degrees),
* as a resistor behind a series inductor or capacitor sized at f0; lpull = 0 keeps the plain rload.
* The series part is lossless, so the resistor takes all the power delivered to the load.
.param lpull=0 lphase=0 lvswr=2
.param lgamma={(lvswr - 1)/(lvswr + 1)} lrad={lphase*3.14159265358979/180}
.param lden={1 - 2*lgamma*cos(lrad) + lgamma*lgamma}
.param rpull={rload*(1 - lgamma*lgamma)/lden} xpull={rload*2*lgamma*sin(lrad)/lden}
.csparam lpull={lpull}
.csparam rres={lpull > 0 ? rpull : rload}
.if (lpull == 0)
rload out 0 {rload}
.elseif (xpull > 1e-3)
lser out lres {xpull/w0}
rload lres 0 {rpull}
.elseif (xpull < -1e-3)
cser out lres {-1/(w0*xpull)}
rload lres 0 {rpull}
.else
vser out lres 0
rload lres 0 {rpull}
.endif

* CORE SUPPLY
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_reg 0.05
lvdd vdd_reg vdd_dec 5n
cvdd1 vdd_dec vdd_esr 1u
rvdd1 vdd_esr 0 0.02
cvdd2 vdd_dec vdd_esr2 10n
rvdd2 vdd_esr2 0 0.1
vsdd vdd_dec vdd_b 0
lbvdd vdd_b vdd_m {lbond}
rbvdd vdd_m vdd {w0*lbond/qind}

* GROUND BOND WIRES (four in parallel)
lbvss1 vss vss_m1 {lbond}
rbvss1 vss_m1 0 {w0*lbond/qind}
lbvss2 vss vss_m2 {lbond}
rbvss2 vss_m2 0 {w0*lbond/qind}
lbvss3 vss vss_m3 {lbond}
rbvss3 vss_m3 0 {w0*lbond/qind}
lbvss4 vss vss_m4 {lbond}
rbvss4 vss_m4 0 {w0*lbond/qind}
