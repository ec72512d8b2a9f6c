* ON-TIME LIMIT
* lim_p or lim_n falls, ending that side's gate pulse, when the clock has stayed high alpha = 4/3
* times as long as it stayed high in the pulse before. Each side keeps two capacitors that take
* turns: one integrates a unit current over this high phase, the other, which integrated the
* high phase before, is emptied by 3/4 of that current and trips a comparator when it is back at
* its starting level. The limit is a ratio of two mirror currents on one capacitor, so it
* follows the pulse itself at every corner, and it is ready one period after the clock starts.
.subckt ontime inp inn en lim_p lim_n vdd vss

* ENABLE
xen en_b en vdd vss sg13g2_inv_1

* BIAS
* I = (vdd - Vsg) / 117 kohm, about 6 uA at tt. Its value cancels in the limit; it sets the
* swing (about 0.35 V at tt) and, through xr2, vr, the level every capacitor starts from.
xbp vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1                 $ two pmos units of 1u/2u, 3 uA each
xr1 vbp vr vss rppd w=0.5u l=167u                               $ 87 kohm
xr2 vr rb vss rppd w=0.5u l=58u                                 $ 30 kohm: vr about 0.25 V, the sinks' headroom
xbs rb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1                $ no current in sleep
xbu vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1             $ mirrors off in sleep
xcvr vr vss cap_cmim w=8u l=8u                                  $ 0.1 pF against the resets' charge
xbnc vbn vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1                $ two units into the nmos diode
xbn vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1                 $ two nmos units of 1u/2u
xbnd vbn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* SIDES
xsp inp en en_b vbp vbn vr lim_p vdd vss ontime_side
xsn inn en en_b vbp vbn vr lim_n vdd vss ontime_side
.ends ontime

* ONE SIDE
* t toggles at each falling edge of in. While in is high, the capacitor a of the side t = 0
* points at integrates and b times, and the other way round. A capacitor is reset to vr in the
* low phase after it has timed, while its comparator is zeroed against it.
.subckt ontime_side in en en_b vbp vbn vr lim vdd vss

* PHASES
xib inb in vdd vss sg13g2_inv_1
* ind is in delayed by eight gates, twice the four from in's fall to tb's, so that no reset
* starts before t has toggled; it is high in sleep.
xd1 d1 in vdd vss sg13g2_inv_1
xd2 d2 d1 vdd vss sg13g2_inv_1
xd3 d3 d2 vdd vss sg13g2_inv_1
xd4 d4 d3 vdd vss sg13g2_inv_1
xd5 d5 d4 vdd vss sg13g2_inv_1
xd6 d6 d5 vdd vss sg13g2_inv_1
xd7 d7 d6 vdd vss sg13g2_inv_1
xd8 ind d7 en vdd vss sg13g2_nand2_1
xff inb en t tb vdd vss ontime_tff

* STEERING
* The integrating source and the timing sink run all the time and are steered, into a capacitor
* while in is high and into vr while it is low, so they stay in saturation, their gates see no
* kick, and their drains move only by about the swing. nmos switches: every node they pass is
* under 0.7 V. While in is high, a integrates and b times when t = 0, and the other way round.
* l = 2 um: the source's and the sink's currents barely move with their drains, which sweep the
* swing while their diodes' stay put. Small units, so the mirrors settle within ten periods.
xsrc mp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=2                 $ four units, alpha's numerator
xsnk mn vbn vss vss sg13_lv_nmos w=3u l=2u ng=1                 $ three units, alpha's denominator
xspa mp g0 a vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xspb mp g1 b vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xspd mp inb vr vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsna a g1 mn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsnb b g0 mn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsnd vr inb mn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xg0 g0 t inb vdd vss sg13g2_nor2_1                             $ t = 0 and in high
xg1 g1 tb inb vdd vss sg13g2_nor2_1                            $ t = 1 and in high
xgra ra t in ind vdd vss sg13g2_nor3_1                         $ a resets: t = 0 after the fall
xgrb rb2 tb in ind vdd vss sg13g2_nor3_1

* CAPACITORS
* With the switches, the comparator's coupling and the wiring each node holds about 30 fF, so
* 12 uA over a 1.24 ns high phase gives 0.5 V: the steeper the ramp, the sooner the comparator
* decides. At ff with 1.32 V the top of the swing still leaves the source 0.35 V.
xca a vss cap_cmim w=3.6u l=3.6u                                $ 20 fF
xcb b vss cap_cmim w=3.6u l=3.6u
xas a en_b vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1            $ held low in sleep
xbs b en_b vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1
xra a ra vr vss sg13_lv_nmos w=1u l=0.13u ng=1
xrb b rb2 vr vss sg13_lv_nmos w=1u l=0.13u ng=1

* COMPARATORS
xka a ra en_b ca vdd vss ontime_cmp
xkb b rb2 en_b cb vdd vss ontime_cmp

* LIMIT
* lim falls when the comparator of the capacitor that times rises. Its window opens four gates
* after in rises, once that comparator has left the level it was zeroed at.
xwa wa tb d3 vdd vss sg13g2_nor2_1                             $ t = 1 and in high
xwb wb t d3 vdd vss sg13g2_nor2_1
xlim lim ca wa cb wb vdd vss sg13g2_a22oi_1
.ends ontime_side

* COMPARATOR
* An inverter coupled to the capacitor through cc and zeroed at its own threshold while the
* capacitor is reset, so c1 rises where the capacitor comes back to its reset level, at an
* inverter's gain and speed, whatever its threshold. It draws current only while zeroed and
* while the ramp passes it. fire rises once it has tripped, and is held low while zeroing.
.subckt ontime_cmp a z en_b fire vdd vss
xzb zb z vdd vss sg13g2_inv_1
xcc a g cap_cmim w=3.6u l=3.6u                                  $ 20 fF, three times g's own
xi1n c1 g vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1              $ about 12 uA while zeroed at tt
xi1p c1 g vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* zeroing switch: g sits near vdd / 2, where one device alone is weak at 1.08 V, so a pair
xzn g z c1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1                $ small: its charge moves g's zero
xzp g zb c1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xgo g en_b vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1            $ g low in sleep, so no current
* c2 = nand(c1, zb): a second gain stage that trips low on c1's rise, with its nmos stack open
* while zeroing, so c1's mid level draws nothing
xc2p1 c2 c1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xc2p2 c2 zb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xc2n1 c2 c1 c2m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xc2n2 c2m zb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xc3 fire c2 vdd vss sg13g2_inv_1
.ends ontime_cmp

* TOGGLE
* A master-slave flip-flop of transmission gates clocked by ck = inb, so t changes at each
* falling edge of in, two gate delays after it; t = 0 in sleep.
.subckt ontime_tff ck en t tb vdd vss
xck ckb ck vdd vss sg13g2_inv_1
* master, open while ck is low
xm1n m1 ckb tb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm1p m1 ck tb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm2 m2 m1 en vdd vss sg13g2_nand2_1
xm3 m3 m2 vdd vss sg13g2_inv_1
xm4n m1 ck m3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm4p m1 ckb m3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* slave, open while ck is high
xs1n s1 ck m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1p s1 ckb m2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xs2 t s1 en_b vdd vss sg13g2_nor2_1
xs3 s3 t vdd vss sg13g2_inv_1
xs4n s1 ckb s3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs4p s1 ck s3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xs5 tb t vdd vss sg13g2_inv_1
xenb en_b en vdd vss sg13g2_inv_1
.ends ontime_tff
