* SEQUENCER
.subckt seq en rst_n drv_on vdd vss vdrv rx_en rx_ok

* RUN AND ON
xa1 run_b en na1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa2 na1 rst_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xa3 run_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa4 run_b rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa5 run run_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa6 run run_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb1 on_b run nb1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xb2 nb1 drv_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xb3 on_b run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb4 on_b drv_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb5 on on_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xb6 on on_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* HEADER
xhdr vdrv hdr_g vdd vdd sg13_hv_pmos w=4000u l=0.45u ng=400   $ 25 mV drop at 4 mA, ss_cold
xcm hdr_g vdrv cap_cmim w=30u l=30u                          $ Miller capacitor: ramp slope = sink current / (Cm + Cgd)
xoff hdr_g on vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2

* SLOPE REFERENCE
xref rx_en rx_en_b ref_g ref_g ref_p ref_n vdd vss seq_ref

* RAMP UP
xsink sink ref_n vss vss sg13_lv_nmos w=24u l=0.5u ng=4      $ 120 uA into Cm and Cgd
xsink_on hdr_g on sink vss sg13_lv_nmos w=10u l=0.13u ng=2

* GATE PRECHARGE
* The header gate holds 10 pF, so it is first pulled hard until a replica shows
* the header conducting about 0.5 mA; the Miller ramp takes over from there.
xrep rep_d hdr_g vdd vdd sg13_hv_pmos w=20u l=0.45u ng=2       $ 1/200 of the header
xrep_sw rep_n fast_b rep_d vdd sg13_lv_pmos w=2u l=0.13u ng=1
xrep_n1 rep_n rep_n vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xrep_n2 cmp rep_n vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xrep_p cmp ref_p vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1       $ 10 uA against 4x the replica current
xrep_pu cmp rx_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xtrip_n trip cmp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtrip_p trip cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdone_n1 done_b on nd1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xdone_n2 nd1 trip vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdone_n3 nd1 done vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdone_p1 done_b on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdone_p2 done_b trip nd2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdone_p3 nd2 done vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdone_n4 done done_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdone_p4 done done_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xfast_n1 fast on_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xfast_n2 fast done vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xfast_p1 nf1 on_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xfast_p2 fast done nf1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xfast_n3 fast_b fast vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xfast_p3 fast_b fast vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpre hdr_g fast vss vss sg13_lv_nmos w=4u l=0.13u ng=1        $ a stronger pull overshoots the plateau at ff_hot

* RAMP DOWN AND SLEEP
* While rx_en is up and on is down, pd_g is biased for a 2.5 mA sink, which with the
* drivers' own current sets the soft stop. Once rx_en falls pd_g goes to vdd and
* vdrv is held at vss, with or without a clock.
xpd vdrv pd_g vss vss sg13_lv_nmos w=60u l=0.13u ng=12        $ 2.5 mA at the bias, holds vdrv at vss in sleep
xpd_off pd_g on vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpd_en pd_s on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpd_src pd_g ref_p pd_s vdd sg13_lv_pmos w=40u l=0.5u ng=4   $ 100 uA into the 1:25 diode
xpd_dsw pd_g rx_en pd_d vss sg13_lv_nmos w=2u l=0.13u ng=1
xpd_dio pd_d pd_g vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
xpd_slp pd_g rx_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* RX_OK TIMER
* Same rppd and cmim as the receiver's Rf and Cc, so rx_ok tracks its start.
xchg_n1 chg_b run nc1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xchg_n2 nc1 rx_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xchg_p1 chg_b run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xchg_p2 chg_b rx_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtmr_p tmr_up chg_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtmr_ru tmr_up tmr vss rppd w=0.5u l=260u                   $ 135 kohm: rx_ok 42 ns after en at tt
xtmr_n tmr_dn chg_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xtmr_rd tmr tmr_dn vss rppd w=0.5u l=120u                   $ 62 kohm: rx_ok falls 29 ns after en, after vdrv is down
xtmr_c tmr vss cap_cmim w=18u l=18u
xtmr_clr tmr rx_en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1   $ empties the timer whenever rx_en is low
* Hold tmr at vdd once rx_ok is up, so the fall delay is the same for any burst length.
xhold_n1 hold_b run nh1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xhold_n2 nh1 rx_ok vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xhold_p1 hold_b run vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xhold_p2 hold_b rx_ok vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xhold tmr hold_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xok_n1 tmr_b tmr vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1      $ long channel: small crowbar on the slow ramp
xok_p1 tmr_b tmr vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xok_n2 rx_ok tmr_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xok_p2 rx_ok tmr_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* MINIMUM LOW TIME
xlow_p low_up rx_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xlow_r low_up low_t vss rppd w=0.5u l=90u                    $ about 7 ns at tt: timer emptied and receivers parked
xlow_n low_t rx_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xlow_c low_t vss cap_cmim w=10u l=10u
xlow_n1 low_b low_t vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlow_p1 low_b low_t vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlow_n2 low_ok low_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlow_p2 low_ok low_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* RX_EN LATCH
* rx_en = run & low_ok | rx_en & (run | rx_ok)
xen_n1 rx_en_b run ne1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xen_n2 ne1 low_ok vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xen_n3 rx_en_b rx_en ne2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xen_n4 ne2 run vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xen_n5 ne2 rx_ok vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xen_p1 ne3 run vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xen_p2 ne3 low_ok vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xen_p3 rx_en_b rx_en ne3 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xen_p4 ne4 run ne3 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xen_p5 rx_en_b rx_ok ne4 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xen_n6 rx_en rx_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xen_p6 rx_en rx_en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends seq

* SLOPE REFERENCE
* The loop runs g -> m1 -> h -> m2 -> g. The sequencer ties g to m1's gate gm;
* the reference bench opens the loop there, where a low impedance drives a gate.
.subckt seq_ref en en_b g gm p n vdd vss
* The current is Vgs/R of m1, so it follows R and Vth the way the ramps need:
* they stay within 11-17 ns over the corners, where (vdd - Vgs)/R spread them 2.3x.
xen r en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrh r h vss rppd w=0.5u l=300u                           $ start-up current, no zero-current state
xhc h en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm1 h gm vss vss sg13_lv_nmos w=2u l=1u ng=1
xm2 p h g vss sg13_lv_nmos w=4u l=0.5u ng=1
xrg g vss vss rppd w=0.5u l=60u                          $ 10 uA
xp1 p p vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xpo p en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xcp vdd p cap_cmim w=10u l=10u                           $ holds the mirror gate against switching kicks
xp2 n p vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xn1 n n vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xnc n en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn n vss cap_cmim w=10u l=10u
.ends seq_ref
