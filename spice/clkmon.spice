* CLOCK MONITOR
* lost_p or lost_n rises when that receiver's output has stayed at one level for about 1.6 periods,
* and both rise while the on-time limit skips either side's pulse after a stretched low phase with
* the drivers on.
.subckt clkmon ckp ckn en drv_on skip_p skip_n lost_p lost_n vdd vss

* ENABLE
xen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xen_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* CLOCK INVERTERS
* small, so the receivers see a few fF beside the drivers' and the control's inputs
xcp_n ckp_b ckp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcp_p ckp_b ckp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xcn_n ckn_b ckn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn_p ckn_b ckn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* TIMERS
* Each charges through 43 kohm into about 100 fF while its clock holds one level and is
* emptied while it holds the other, so it trips about 4 ns after the last edge at tt. The
* longest normal half period, 1.5 ns, is under half of that at every corner.
xtph_en tph_s en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtph_r tph_s tph vss rppd w=0.5u l=83u
xtph_c tph vss cap_cmim w=8u l=8u
xtph_clr tph ckp_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1      $ ckp low

xtpl_en tpl_s en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtpl_r tpl_s tpl vss rppd w=0.5u l=83u
xtpl_c tpl vss cap_cmim w=8u l=8u
xtpl_clr tpl ckp vss vss sg13_lv_nmos w=1u l=0.13u ng=1        $ ckp high
xtpl_slp tpl en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ held empty in sleep, where ckp rests low

xtnh_en tnh_s en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtnh_r tnh_s tnh vss rppd w=0.5u l=83u
xtnh_c tnh vss cap_cmim w=8u l=8u
xtnh_clr tnh ckn_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

xtnl_en tnl_s en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtnl_r tnl_s tnl vss rppd w=0.5u l=83u
xtnl_c tnl vss cap_cmim w=8u l=8u
xtnl_clr tnl ckn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xtnl_slp tnl en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* TRIP INVERTERS
xuph_n uph tph vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xuph_p uph tph vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xupl_n upl tpl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xupl_p upl tpl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xunh_n unh tnh vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xunh_p unh tnh vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xunl_n unl tnl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xunl_p unl tnl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* EITHER TIMER OF A SIDE
xanp_n1 any_p uph nap vss sg13_lv_nmos w=1u l=0.13u ng=1
xanp_n2 nap upl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xanp_p1 any_p uph vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xanp_p2 any_p upl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xann_n1 any_n unh nan vss sg13_lv_nmos w=1u l=0.13u ng=1
xann_n2 nan unl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xann_p1 any_n unh vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xann_p2 any_n unl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* SKIPPED PULSE
* A skipped pulse on either side, with the drivers on, counts as a lost clock on both: the clock
* came back from a stretched low phase, and the pulses after the skipped one would start the tank
* from a state that no normal period leaves (design notes, clock dropout), so the control stops
* both sides and soft-stops, and the wake reruns as after any gap. Both switches are open when a
* skip rises, the skipped side's through its skip and the other side's through the limit that set
* it, so no enable falls inside a gate pulse. skip lasts the side's high phase, about 1.3 ns, which
* the control's asynchronous clear takes. With drv_on low (a wake, or the wait after a lost clock)
* no switch runs and a skip is left to the enable alone, so a clock that comes back skewed does
* not restart the wait.
xskl_b skl_b skip_p skip_n drv_on vdd vss sg13g2_o21ai_1
xskl skl skl_b vdd vss sg13g2_inv_1

* OUTPUTS
* held low in sleep
xop_n1 lost_p_b any_p nop vss sg13_lv_nmos w=1u l=0.13u ng=1
xop_n3 lost_p_b skl nop vss sg13_lv_nmos w=1u l=0.13u ng=1
xop_n2 nop en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xop_p1 lost_p_b any_p opp vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ two in series: as strong as the single 1 um one was
xop_p3 opp skl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xop_p2 lost_p_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlp_n lost_p lost_p_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xlp_p lost_p lost_p_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xon_n1 lost_n_b any_n non vss sg13_lv_nmos w=1u l=0.13u ng=1
xon_n3 lost_n_b skl non vss sg13_lv_nmos w=1u l=0.13u ng=1
xon_n2 non en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xon_p1 lost_n_b any_n onp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xon_p3 onp skl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xon_p2 lost_n_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xln_n lost_n lost_n_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xln_p lost_n lost_n_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends clkmon
