* Stacked class-E switch, one side
.subckt sw g d vcas vss
* lv switch, 1000 um in two drawn halves: Ron about 1.5 ohm at tt, carries the 28 mA peak at ss_cold with room
xsw1 mid g vss vss sg13_lv_nmos w=500u l=0.13u ng=100
xsw2 mid g vss vss sg13_lv_nmos w=500u l=0.13u ng=100
* hv cascode, 2400 um in two drawn halves: gate on vdrv, takes the drain swing; width set by the ss_cold saturation current
xcas1 d vcas mid vss sg13_hv_nmos w=1200u l=0.45u ng=60
xcas2 d vcas mid vss sg13_hv_nmos w=1200u l=0.45u ng=60
* shunt capacitance: 4.0 pF, the class-E Cs of about 5.2 pF and 0.25 pF more that keeps the drain
* peak under 3.3 V on the VSWR 2:1 circle, less the stack's own drain charge and the 0.45 pF
* that the drawn drain fingers and spine add
xcs d vss cap_cmim w=50u l=53.33u
.ends sw
