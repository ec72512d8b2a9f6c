* ON-TIME LIMIT
* Each side's capacitor is reset to vr after every falling edge of its clock, filled by 4.1 units
* while the clock is low and emptied by about three while it is high, and lim falls once the comparator
* trips a little below vr. The sink's copy and the sink sit at higher drain voltages than their
* diodes, so the currents' ratio is below the units' 1.37, and the trip below vr makes up the
* rest of the limit.
.subckt ontime inp inn en lim_p lim_n skip_p skip_n vdd vss

* ENABLE
xen en_b en vdd vss sg13g2_inv_1

* BIAS
* I = (vdd - Vsg) / 58 kohm, about 9 uA at tt, into four pmos units of 1u/2u, so each unit
* carries about 2.25 uA. Its value cancels in the currents' ratio and sets the swing, about 0.3 V
* at tt. The pmos bias devices are drawn in fingers 2 um wide, as wide as the single 2 um devices
* they replace: a single wide finger has a lower threshold, and that shift would move the ratio.
* The nmos diode and its feed are shared by both sides' sinks, so their mismatch moves both
* limits at once, and a sink's mismatch enters the stuck pulse after a long low phase twice (design
* notes, on-time limit under mismatch). The nmos mirror is therefore 4 um long: each finger of the
* diode and each sink has four times the area of the old 2 um long devices at the same W/L and
* current density, which halves their threshold spread.
xbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=2                 $ four pmos units of 1u/2u; more current settles vbp sooner at wake
xr1 vbp rb vss rppd w=0.5u l=112.5u                             $ 58 kohm
xbs rb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1                $ no current in sleep
xbu vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1             $ mirrors off in sleep
xbnc vbn vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=4                $ eight units, 18 uA into the nmos diode
xbn vbn vbn vss vss sg13_lv_nmos w=16u l=4u ng=4                $ four fingers of 4u/4u, 4.5 uA each
xbnd vbn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* RESET LEVEL
* vr is the threshold of a replica of the comparators' inverters, so a capacitor reset to vr trips
* its comparator exactly when it comes back to vr, whatever the inverters' threshold. The replica
* is as wide as a comparator: a third of that width let vr drift while the resets drew on it at
* ss, -20 C and 1.08 V, where its current is smallest.
xrn vr vr rs vss sg13_lv_nmos w=1.5u l=0.13u ng=1               $ the comparator's nmos
xrp vr vr vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1              $ the comparator's pmos
xrs rs en vss vss sg13_lv_nmos w=4u l=0.13u ng=1                $ wide, so it barely moves the threshold
xcvr vr vss cap_cmim w=11.5u l=11.5u                            $ 0.2 pF against the resets' charge

* SIDES
xsp inp en en_b vbp vbn vr lim_n lim_p skip_p vdd vss ontime_side
xsn inn en en_b vbp vbn vr lim_p lim_n skip_n vdd vss ontime_side
.ends ontime

* ONE SIDE
.subckt ontime_side in en en_b vbp vbn vr other lim skip vdd vss

* PHASES
* The reset pulse lasts the five gate delays from in to inx, about 0.15 ns at tt; its nor is
* strong, so the pulse reaches the rail. The capacitor integrates for the rest of the low phase
* and is emptied from two gate delays after in rises.
xi1 inb in vdd vss sg13g2_inv_1
xi2 ind inb vdd vss sg13g2_inv_1
xi3 in3 ind vdd vss sg13g2_inv_1
xi4 in4 in3 vdd vss sg13g2_inv_1
xi5 inx in4 en vdd vss sg13g2_nand2_1                          $ high in sleep, so no reset
xrp1 r1 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xrp2 rst inx r1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xrn1 rst in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrn2 rst inx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrstb rst_b rst vdd vss sg13g2_inv_1
* Integration also stops once the other side's limit has fired, so a low phase longer than that
* limit (the other clock held high) cannot lengthen this side's next limit. Each limit outlasts the
* integration that set it, so after a start the two sides free each other within a few periods.
* The other side's lim reaches the nor through three inverters: a lim that falls just as its clock
* falls must not shorten this side's integration, or each side would cut the other's next pulse a
* little more every period.
xoth1 other1 other vdd vss sg13g2_inv_1
xoth2 other2 other1 vdd vss sg13g2_inv_1
xoth other_b other2 vdd vss sg13g2_inv_1
xint int in rst other_b vdd vss sg13g2_nor3_1                  $ in low, reset over, other side not stuck
xintb int_b int vdd vss sg13g2_inv_1

* STEERING
* The source and the sink run all the time and are steered into the capacitor or to a rail, so
* they stay in saturation and their gates see no kick. The source is 2 um long and the sink 4 um:
* their currents barely move with their drains, which sweep the swing while their diodes' stay put.
* The sink is 3.03 units of 2u/4u, trimmed so that the limit sits between a normal pulse at ff,
* -20 C and the stuck pulse after a long low phase at ss, -20 C (design notes, on-time limit).
xsrc mp vbp vdd vdd sg13_lv_pmos w=4.1u l=2u ng=1               $ 4.1 units, the ratio's numerator
xspa c int_b mp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xspd vss int mp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1                $ dumped to vss: vr must carry no current
xsnk mn vbn vss vss sg13_lv_nmos w=6.06u l=4u ng=1              $ 6.8 uA, the ratio's denominator
xsna c ind mn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsnd vdd inb mn vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* CAPACITOR
* With the switches, the comparator's gate and the wiring the node holds about 30 fF, so 9 uA
* over the 1.05 ns of integration gives 0.3 V at tt.
xc c vss cap_cmim w=3.2u l=3.2u                                 $ 15 fF
xrn c rst vr vss sg13_lv_nmos w=2u l=0.13u ng=1                 $ wide: c sits near mid-rail, where both halves are weak at ss
xrp c rst_b vr vdd sg13_lv_pmos w=2u l=0.13u ng=1
xco c en_b vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1            $ held low in sleep
xwc c vss cparasitic c=3f

* COMPARATOR
* The replica's inverter; lim falls when it rises with in high
xcn cmp c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1               $ wide: at its threshold it has only its own current to switch with
xcp cmp c vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
xlim lim cmp ind vdd vss sg13g2_nand2_2

* SKIP
* A low phase that outlasts the other side's limit has been stretched, and the pulse after it would
* follow that limit rather than a normal low phase. The skip latch is open while the clock is low
* and takes the other side's lim through five inverters; over the next high phase skip holds the
* side's enable low in the control's buffer. lim is left alone, so a skipped pulse does not stop the
* other side's integration. The five inverters keep a lim that trims a normal pulse at ff, -20 C
* (it falls about 30 ps before this side's clock rises) out of the latch.
* The latch is a pair of inverters with strong nmos and weak pmos, set and cleared by nmos stacks
* that in_l opens while the clock is low. Its set node skx falls through the strong stack and feeds
* the output inverter straight, and skip leaves the block through an inverter of its own, so a set
* reaches the control's buffer in two gate delays and cannot start once in_l has fallen, one gate
* after the clock's edge: the enable falls before the driver's gate moves or not at all (design
* notes, clock dropout).
xskin in_l in vdd vss sg13g2_inv_1                              $ closes the latch one gate after in rises
xoth4 other3 other_b vdd vss sg13g2_inv_1
xoth5 other4 other3 vdd vss sg13g2_inv_1                        $ the fifth inverter: high once the other side's limit has fired
xss1 skx in_l skn1 vss sg13_lv_nmos w=1u l=0.13u ng=1           $ set: in low and the other side's limit fired
xss2 skn1 other4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1         $ two 1 um nmos in series outdrive the 0.5 um pmos
xsr1 skxb in_l skn2 vss sg13_lv_nmos w=1u l=0.13u ng=1          $ clear: in low and the other side's limit high
xsr2 skn2 other3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xsan skxb skx vss vss sg13_lv_nmos w=1u l=0.13u ng=1            $ strong nmos, so the pair resolves quickly
xsap skxb skx vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1          $ weak pmos, so the stacks can flip it
xsbn skx skxb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xsbp skx skxb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsko skip skx vdd vss sg13g2_inv_2                              $ drives the wire and the buffer's skip leg
.ends ontime_side
