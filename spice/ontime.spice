* ON-TIME LIMIT
* lim_p or lim_n falls, ending that side's gate pulse, a fixed fraction of the clock period after
* its receiver output rises. The period is read off the running clock by a switched capacitor, so
* the limit follows the period and not an absolute RC.
.subckt ontime inp inn en drv_on bias lim_p lim_n vdd vss

* ENABLE
xen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xen_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* BIAS
* The sequencer's Vgs/R reference, 30 uA into a diode of four units. Its value cancels in the limit;
* it sets vdd - r, about 0.28 V at every corner, so that r stays high enough at 1.08 V for the pmos
* switches that reach it. The current is set by how fast the mirror gates must charge after rx_en.
xbm vbn bias vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3
xbd vbn vbn vss vss sg13_lv_nmos w=8u l=2u ng=4
xbo vbn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1          $ mirrors off in sleep
xbc vbn vss cap_cmim w=8u l=8u                                  $ 0.1 pF

* PERIOD TO VOLTAGE
* Each period csc moves csc (vdd - r) into r and one unit sink takes I*T out, so vdd - r
* settles at I*T/csc. cf is 20 csc, so a transfer missed after a clock stop moves r by 5% only.
xrs r vbn rsw vss sg13_lv_nmos w=2u l=2u ng=1                   $ one unit, I
xrsw rsw en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1            $ the timers' switch drop, per unit
xcf r vdd cap_cmim w=28.25u l=28.25u                            $ 1.2 pF
xrh r en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1               $ r held at vdd in sleep
xcsc top vdd cap_cmim w=6.28u l=6.28u                           $ 60 fF
xs1 top ph1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs2 top ph2_b r vdd sg13_lv_pmos w=4u l=0.13u ng=2              $ body effect near r

* NON-OVERLAPPING PHASES
* ph1_b low (top to vdd) with inp low, ph2_b low (top to r) with inp high, never both
xphp inp inb ph1_b ph2_b ph1 vdd vss ontime_phases

* FAST MODE
* Until drv_on the bank and its sink scale csc and I by 16, so r keeps its level but settles in
* about nine periods. drv_on rises just after a rising edge of inp, in the middle of a transfer,
* so it is latched while inp is high: the mode changes at the end of that transfer, when r
* stands at its settled level. The bank's phases pass the same NOR and inverter, so they stay apart.
xla_p1 la1 drv_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xla_p2 q la1 inp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xla_n2 q inb la2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xla_n1 la2 drv_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xlk_n slow q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xlk_p slow q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlf_p1 lf1 slow vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1          $ weak keeper
xlf_p2 q inb lf1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xlf_n2 q inp lf2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlf_n1 lf2 slow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlr q en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1               $ fast from every wake
xfs_n fast slow vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xfs_p fast slow vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

xcscf topf vdd cap_cmim w=24.44u l=24.44u                       $ 900 fF, 15 csc
xs1f topf f1_b vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16          $ the bank back to vdd within a tenth of a phase
xs2f topf f2_b r vdd sg13_lv_pmos w=24u l=0.13u ng=12
xg1a f1 ph1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg1b f1 slow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg1c f1 ph1_b g1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xg1d g1 slow vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xg1e f1_b f1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xg1f f1_b f1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xg2a f2 ph2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg2b f2 slow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg2c f2 ph2_b g2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xg2d g2 slow vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xg2e f2_b f2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xg2f f2_b f2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
* The switch sits on r's side: below it the sink's large gate would hold the source node, and
* r would drain through it for a period after the hand-over.
xrsfw r fast nf vss sg13_lv_nmos w=7u l=0.13u ng=14
xrsf nf vbn vss vss sg13_lv_nmos w=28u l=2u ng=14                 $ 14 units: r droops during the bank's transfer and ends it at its slow level

* WIRE LOADS
* Estimates until the block is drawn: top and x set the ratio with csc and ct.
xwtop top vss cparasitic c=3f
xwtopf topf vss cparasitic c=10f
xwr r vss cparasitic c=15f

* TIMERS
xtp inp ph1_b ph2_b ph1 vdd vss vbn r fast lim_p ontime_side
xphn inn innb nh1_b nh2_b nh1 vdd vss ontime_phases
xtn inn nh1_b nh2_b nh1 vdd vss vbn r fast lim_n ontime_side
.ends ontime

* PHASES
* Two NANDs with two inverters of delay between them keep the phases apart.
.subckt ontime_phases in inb ph1_b ph2_b ph1 vdd vss
xck_n inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xck_p inb in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn1a ph1_b inb n1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xn1b n1 d2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp1a ph1_b inb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp1b ph1_b d2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn2a ph2_b in n2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xn2b n2 d1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp2a ph2_b in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp2b ph2_b d1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xd1a_n ph1 ph1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd1a_p ph1 ph1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xd1b_n d1 ph1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd1b_p d1 ph1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xd2a_n e2 ph2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd2a_p e2 ph2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xd2b_n d2 e2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd2b_p d2 e2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends ontime_phases

* ONE SIDE
* x is precharged to vdd while the clock is low and discharged by 8 I while it is high; lim falls
* when x passes r, after ct (vdd - r) / (8 I) = (ct / 8 csc) T, about half a period.
.subckt ontime_side in ph1_b ph2_b ph1 vdd vss vbn r fast lim
* Each side's sink takes vbn through its own filter, so the kick of one side's rising edge does
* not reach the other side's ramp.
xrb vbn vbs vss rppd w=0.5u l=100u                               $ 50 kohm
xcb vbs vss cap_cmim w=13u l=13u                                $ 0.25 pF, against the side's own kick at each rising edge
xrbs vbn fast vbs vss sg13_lv_nmos w=1u l=0.13u ng=1              $ filter bypassed until drv_on
* The precharge waits for ph1, after a has left x, so a carries only the ramp's end back to r.
xpre x ph1_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xsw x in m vss sg13_lv_nmos w=4u l=0.13u ng=8                   $ on the drain side of the sink
xsink m vbs vss vss sg13_lv_nmos w=16u l=2u ng=8                $ eight units
xmk m ph1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1              $ m held while the clock is low
xcl vdd r x vss sg13_lv_nmos w=1u l=0.13u ng=1                   $ holds x above r - Vt, so the sink never leaves saturation
xct x vdd cap_cmim w=15.22u l=15.22u                            $ 350 fF
xwx x vss cparasitic c=10f

* COMPARATOR
* An inverter zeroed at its own threshold against r while the clock is low, then switched to x:
* it turns exactly where x passes r, at an inverter's speed, and draws current only while zeroed.
* a carries its charge from x back to r once a period, so cc is kept small against csc.
xsr a ph1_b r vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsx a ph2_b x vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcc a g cap_cmim w=2.5u l=2.5u                                  $ 10 fF, twice g's own
xaz g ph1 c1 vss sg13_lv_nmos w=1u l=0.13u ng=1                 $ a pair: g sits mid-rail, where one device alone is weak at 1.08 V
xazp g ph1_b c1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xv1_n c1 g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xv1_p c1 g vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xv2_n c2 c1 vss vss sg13_lv_nmos w=0.3u l=1u ng=1              $ trips high, so c2 stays up while c1 is zeroed
xv2_p c2 c1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xv3_n c3 c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xv3_p c3 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* BUFFER
xb_n lim c3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xb_p lim c3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends ontime_side
