* CLOCK RECEIVER
* The feedback resistor sits in clkrx_core between a and its own port f, so the
* loop bench can open the loop at f without a second copy of the devices.
.subckt clkrx in out en vdd vss
xcore in a b b out en vdd vss clkrx_core
.ends clkrx

.subckt clkrx_core in a b f out en vdd vss

* COUPLING AND SELF-BIAS
xcc in a cap_cmim w=18u l=18u                          $ 0.49 pF, five times the inverter gate
xrf a f vss rppd w=0.5u l=96u                          $ 50 kohm: Rf*Cc of 25 ns sets the start; the seq timer uses the same devices
xcf a f cap_cmim w=3u l=3u                             $ lead zero near 240 MHz lifts the phase margin from 65 to 90 degrees

* BIAS INVERTER
xhd1 vv1 en_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xn1 b a vss vss sg13_lv_nmos w=3u l=0.5u ng=1          $ long channel: gain near 30, less current spread than at 0.13 um
xp1 b a vv1 vdd sg13_lv_pmos w=9u l=0.5u ng=3

* SCHMITT SQUARER
* With no clock, b rests at the bias point, about 0.2 V from either threshold, so the
* output holds its last level against the macro's own ground bounce. The thresholds
* are set by lv ratios and follow the bias inverter over the corners.
xhd2 vv2 en_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsp1 sp b vv2 vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ 1 um stacks: b carries about the old squarer's gate load
xsp2 s b sp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsp3 sp s vss vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ falling threshold 0.18-0.27 V under the bias point
xsn1 s b sn vss sg13_lv_nmos w=1u l=0.13u ng=1
xsn2 sn b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xsn3 sn s vv2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ rising threshold 0.18-0.26 V over the bias point

* OUTPUT BUFFER
xbn1 t s vss vss sg13_lv_nmos w=1u l=0.13u ng=1        $ light load on the Schmitt output
xbp1 t s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xbn2 out t vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xbp2 out t vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2      $ fast rise into the driver and control: the rising edge starts the on-time

* PARKING
* In sleep s is held low, so the buffer on vdd holds out low with no floating input.
xpka a en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1     $ empties Cc within the sequencer's minimum low time
xpks s en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xin en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends clkrx_core
