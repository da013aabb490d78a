* power cell, driver and segmented stage
.subckt power vin vss lx vlogic pwm en stagger nbias vref dis hs1 hs2 hs3 hs4 hs5 ls1 ls2 ls3 ls4 ls5 gp1 gp5 gn1 gn5

* shift enable to vin
* The shifter is ratioed, not a latch, so it holds no state. The series device
* gated by vlogic forces the disabled state whenever vlogic is absent, and the
* cap to vin pulls en_x up with vin during a supply ramp, before the slow
* pull-up can.
xen_in en_x en en_mid vss sg13_hv_nmos w=2u l=0.45u
xen_rail en_mid vlogic vss vss sg13_hv_nmos w=2u l=0.45u
xen_load1 en_x vss en_load vin sg13_hv_pmos w=0.3u l=3u
xen_load2 en_load vss vin vin sg13_hv_pmos w=0.3u l=3u
xen_cap vin en_x cap_cmim w=4u l=4u
xen_inv en_x en_v vin vss driver_inv wn=2u wp=4u
xen_dis en_v dis vin vss driver_inv wn=2u wp=4u
* dis runs along the whole row to ten output NORs

* shift stagger to vin
xst_in st_x stagger st_mid vss sg13_hv_nmos w=2u l=0.45u
xst_rail st_mid vlogic vss vss sg13_hv_nmos w=2u l=0.45u
xst_load1 st_x vss st_load vin sg13_hv_pmos w=0.3u l=3u
xst_load2 st_load vss vin vin sg13_hv_pmos w=0.3u l=3u
xst_cap vin st_x cap_cmim w=4u l=4u
xst_inv st_x st_v vin vss driver_inv wn=2u wp=4u

* retime stagger while both chains are idle
* Every mux input is at its off level then, so a select change can't glitch a
* segment. The select reaches the muxes at least three gates after the idle
* detectors fall, later than the single-mode lines return to their off level.
xboth hs_some ls_some both_off vin vss driver_nor2 wn=1.8u wp=7.2u
xboth_inv both_off both_on vin vss driver_inv wn=2u wp=4u
xst_pass st_v st_n both_off both_on vin vss driver_tg wn=0.6u wp=1.2u
xst_hold sel st_n both_on both_off vin vss driver_tg wn=0.6u wp=1.2u
xst_selb st_n selb vin vss driver_inv wn=2u wp=4u
xst_sel selb sel vin vss driver_inv wn=2u wp=4u
* sel and selb run along the whole row to ten muxes

* buffer pwm
xpwm_b pwm pwm_b vin vss driver_inv wn=2u wp=4u
xpwm_v pwm_b pwm_v vin vss driver_inv wn=4u wp=8u

* sense last low-side gate
* A strong NMOS against a weak PMOS trips just above the NMOS threshold, so
* gn5_off rises only once the switch is off.
xsn_n gn5_off gn5 vss vss sg13_hv_nmos w=24u l=0.45u ng=3
xsn_p gn5_off gn5 vin vin sg13_hv_pmos w=3.6u l=0.8u

* sense last high-side gate
* Mirror of the above, so hs5_on falls only once gp5 is within a PMOS threshold
* of vin, above the turn-off clamp level.
xsp_p hs5_on gp5 vin vin sg13_hv_pmos w=30u l=0.4u ng=3
xsp_n hs5_on gp5 vss vss sg13_hv_nmos w=1.2u l=0.8u

* arm low side after the first high-side pulse
xarm armed_b dis armed vin vss driver_nor2 wn=1.8u wp=7.2u
xarm_b armed h_b0 armed_b vin vss driver_nor2 wn=1.8u wp=7.2u

* detect active taps
* Each input is a tap's own buffered copy, so the long lines from the slices
* load no tap. The gates of the middle block are three times the driver's,
* because each of their outputs carries 100 to 200 fF of wiring in the drawn cell.
xh_some h_t1 h_t2 h_t3 h_t4 h_t5 hs_some vin vss driver_nand5 wn=3.6u wp=1.8u
xl_some l_t1 l_t2 l_t3 l_t4 l_t5 ls_some vin vss driver_nand5 wn=3.6u wp=1.8u
xl_none ls_some ls_none vin vss driver_inv wn=2u wp=4u

* start high side once the low side is off
xh_go pwm_v gn5_off ls_none en_v h_go_b vin vss driver_nand4 wn=9.6u wp=3.6u

* delay high side turn-on
* Only the rising edge is delayed, so turn-off is immediate and a pulse
* shorter than the delay is swallowed. The rppd is a quarter of the driver's
* 8 um, because the chain reaches the first slice through two more inverters
* and a long wire.
xh_dr h_go_b h_dly vss rppd w=0.5u l=2u
xh_dc h_dly vss cap_cmim w=5u l=5u
xh_dead h_go_b h_dly h_on vin vss driver_nor2 wn=2.4u wp=19.2u
xh_a0 h_on h_a0 vin vss driver_inv wn=6u wp=14u
xh_b0 h_a0 h_b0 vin vss driver_inv wn=16u wp=32u
* drives the first slice's tap cmim at the far end of the row

* merge high-side taps for single-segment mode
* The line is active while any tap is, so every segment turns on at tap 1 and
* off at tap 5.
xh_all h_t1 h_t2 h_t3 h_t4 h_t5 h_all vin vss driver_nand5 wn=3.6u wp=7.2u
xh_single h_all h_s vin vss driver_inv wn=4u wp=8u
* drives five muxes along half the row

* start low side once the high side is off
xl_go pwm_v hs5_on hs_some armed_b l_go vin vss driver_nor4 wn=1.8u wp=28.8u

* delay low side turn-on
xl_dr l_go l_dly vss rppd w=0.5u l=2u
xl_dc l_dly vss cap_cmim w=5u l=5u
xl_dead l_go l_dly l_a0 vin vss driver_nand2 wn=12u wp=6u
xl_b0 l_a0 l_b0 vin vss driver_inv wn=16u wp=32u

* merge low-side taps for single-segment mode
xl_all l_t1 l_t2 l_t3 l_t4 l_t5 l_all vin vss driver_nand5 wn=3.6u wp=7.2u
xl_single l_all l_s vin vss driver_inv wn=4u wp=8u

* high-side slices, chain from the far end towards the middle
* Every slice has its own first-tap buffer, so the five segment inputs carry
* equal loads; only the first slice's output drives the clamps.
xhs1 vin vss lx h_b0 h_c1 h_t1 hs1 h_s sel selb dis first first gp1 vbn high_slice
xhs2 vin vss lx h_c1 h_c2 h_t2 hs2 h_s sel selb dis first first_2 gp2 vbn high_slice
xhs3 vin vss lx h_c2 h_c3 h_t3 hs3 h_s sel selb dis first first_3 gp3 vbn high_slice
xhs4 vin vss lx h_c3 h_c4 h_t4 hs4 h_s sel selb dis first first_4 gp4 vbn high_slice
xhs5 vin vss lx h_c4 h_c5 h_t5 hs5 h_s sel selb dis first first_5 gp5 vbn high_slice

* low-side slices
xls1 vin vss lx l_b0 l_c1 l_t1 ls1 l_s sel selb dis gn1 low_slice
xls2 vin vss lx l_c1 l_c2 l_t2 ls2 l_s sel selb dis gn2 low_slice
xls3 vin vss lx l_c2 l_c3 l_t3 ls3 l_s sel selb dis gn3 low_slice
xls4 vin vss lx l_c3 l_c4 l_t4 ls4 l_s sel selb dis gn4 low_slice
xls5 vin vss lx l_c4 l_c5 l_t5 ls5 l_s sel selb dis gn5 low_slice

* clamp sink bias
xref vin vss nbias vref vbn clamp_reference
.ends power


* stagger tap
* The cmim is large and the rppd short, and both inverters are strong, so the
* wiring of a drawn slice (tens of fF on each tap node) moves a tap by a fifth
* at most. The rppd that feeds the next slice's cmim is drawn at this slice's
* right edge, so the net that crosses the boundary is short. The last slice's
* rppd ends open.
.subckt slice_tap rc a next copy vin vss
xc rc vss cap_cmim w=10u l=10u
* 150 fF
xa rc a vin vss driver_inv wn=6u wp=14u
* PMOS sized so rising and falling taps match at ss and ff
xb a b vin vss driver_inv wn=16u wp=32u
xr b next vss rppd w=0.5u l=2.9u
* 1.5 kohm, sets 0.5 ns at typical

* copy tap for the shared gates
* A minimum inverter keeps the tap's load small, the second drives the long line.
xk1 a ka vin vss driver_inv wn=0.6u wp=1.2u
xk2 ka copy vin vss driver_inv wn=4u wp=8u
.ends slice_tap

* high-side slice, one tap, its mux and one clamped segment
.subckt high_slice vin vss lx in out copy hs single sel selb dis first first_out gate vbn
xtap in a out copy vin vss slice_tap
xout a single hs sel selb dis vin vss driver_out

* buffer the tap for the turn-off clamp
xfa fa hs vin vin sg13_hv_pmos w=2u l=0.4u
xfb fa hs vss vss sg13_hv_nmos w=1u l=0.45u
xfc first_out fa vin vin sg13_hv_pmos w=16u l=0.4u ng=2
xfd first_out fa vss vss sg13_hv_nmos w=8u l=0.45u
* drives five NAND inputs, about 0.15 pF

xseg vin vss lx hs first gate vbn high_segment
.ends high_slice

* low-side slice, one tap, its mux and one segment
.subckt low_slice vin vss lx in out copy ls single sel selb dis gate
xtap in a out copy vin vss slice_tap
xout a single ls sel selb dis vin vss driver_out
xseg vin vss lx ls gate low_segment
.ends low_slice


* segment output with mode select
* A high select takes the segment's own tap, a low one the merged taps. The
* output NOR holds the segment off on dis alone, because while vin ramps through
* 1 V the taps and the select are undefined and the stage reads a mid-level
* input as on.
.subckt driver_out own single y sel selb dis vin vss
xown own m sel selb vin vss driver_tg wn=1.2u wp=2.4u
xsingle single m selb sel vin vss driver_tg wn=1.2u wp=2.4u
xnor m dis y vin vss driver_nor2 wn=3u wp=12u
* drives the segment buffer and about 100 fF of slice wiring
.ends driver_out

* inverter
.subckt driver_inv a y vin vss wn=0.6u wp=1.2u
xn y a vss vss sg13_hv_nmos w={wn} l=0.45u
xp y a vin vin sg13_hv_pmos w={wp} l=0.4u
.ends driver_inv

* transmission gate, on while on is high
.subckt driver_tg a b on off vin vss wn=0.6u wp=1.2u
xn a on b vss sg13_hv_nmos w={wn} l=0.45u
xp a off b vin sg13_hv_pmos w={wp} l=0.4u
.ends driver_tg

* two-input NAND
.subckt driver_nand2 a b y vin vss wn=1.2u wp=1.2u
xn1 y a n1 vss sg13_hv_nmos w={wn} l=0.45u
xn2 n1 b vss vss sg13_hv_nmos w={wn} l=0.45u
xpa y a vin vin sg13_hv_pmos w={wp} l=0.4u
xpb y b vin vin sg13_hv_pmos w={wp} l=0.4u
.ends driver_nand2

* four-input NAND
.subckt driver_nand4 a b c d y vin vss wn=1.6u wp=1.2u
xn1 y a n1 vss sg13_hv_nmos w={wn} l=0.45u
xn2 n1 b n2 vss sg13_hv_nmos w={wn} l=0.45u
xn3 n2 c n3 vss sg13_hv_nmos w={wn} l=0.45u
xn4 n3 d vss vss sg13_hv_nmos w={wn} l=0.45u
xpa y a vin vin sg13_hv_pmos w={wp} l=0.4u
xpb y b vin vin sg13_hv_pmos w={wp} l=0.4u
xpc y c vin vin sg13_hv_pmos w={wp} l=0.4u
xpd y d vin vin sg13_hv_pmos w={wp} l=0.4u
.ends driver_nand4

* five-input NAND
.subckt driver_nand5 a b c d e y vin vss wn=2u wp=1.2u
xn1 y a n1 vss sg13_hv_nmos w={wn} l=0.45u
xn2 n1 b n2 vss sg13_hv_nmos w={wn} l=0.45u
xn3 n2 c n3 vss sg13_hv_nmos w={wn} l=0.45u
xn4 n3 d n4 vss sg13_hv_nmos w={wn} l=0.45u
xn5 n4 e vss vss sg13_hv_nmos w={wn} l=0.45u
xpa y a vin vin sg13_hv_pmos w={wp} l=0.4u
xpb y b vin vin sg13_hv_pmos w={wp} l=0.4u
xpc y c vin vin sg13_hv_pmos w={wp} l=0.4u
xpd y d vin vin sg13_hv_pmos w={wp} l=0.4u
xpe y e vin vin sg13_hv_pmos w={wp} l=0.4u
.ends driver_nand5

* two-input NOR
.subckt driver_nor2 a b y vin vss wn=0.6u wp=2.4u
xna y a vss vss sg13_hv_nmos w={wn} l=0.45u
xnb y b vss vss sg13_hv_nmos w={wn} l=0.45u
xp1 y a p1 vin sg13_hv_pmos w={wp} l=0.4u
xp2 p1 b vin vin sg13_hv_pmos w={wp} l=0.4u
.ends driver_nor2

* four-input NOR
.subckt driver_nor4 a b c d y vin vss wn=0.6u wp=4.8u
xna y a vss vss sg13_hv_nmos w={wn} l=0.45u
xnb y b vss vss sg13_hv_nmos w={wn} l=0.45u
xnc y c vss vss sg13_hv_nmos w={wn} l=0.45u
xnd y d vss vss sg13_hv_nmos w={wn} l=0.45u
xp1 y a p1 vin sg13_hv_pmos w={wp} l=0.4u
xp2 p1 b p2 vin sg13_hv_pmos w={wp} l=0.4u
xp3 p2 c p3 vin sg13_hv_pmos w={wp} l=0.4u
xp4 p3 d vin vin sg13_hv_pmos w={wp} l=0.4u
.ends driver_nor4


* one high-side segment and its three-level gate driver
* While clamped, the gate is a mirror of a diode-connected replica of the
* switch, and a sink from vbn sets the replica current. At turn-on each segment
* enters its clamp on its own tap. At turn-off every segment enters the clamp on
* the first tap, and each is released on its own tap after a short delay, so
* the five releases move the current one after another.
.subckt high_segment vin vss lx on first gate vbn
xsw lx gate vin vin sg13_hv_pmos w=840u l=0.4u ng=84
* a fifth of 4200 um, 1.2 ohm in all at 3.0 V

* input buffer
xia ha on vin vin sg13_hv_pmos w=4u l=0.4u
xib ha on vss vss sg13_hv_nmos w=2u l=0.45u
* about 10 fF on the driver output
xic hb ha vin vin sg13_hv_pmos w=12u l=0.4u ng=2
xid hb ha vss vss sg13_hv_nmos w=6u l=0.45u
xie hsn hb vin vin sg13_hv_pmos w=36u l=0.4u ng=4
xif hsn hb vss vss sg13_hv_nmos w=18u l=0.45u ng=2
xig hsb hsn vin vin sg13_hv_pmos w=80u l=0.4u ng=8
xih hsb hsn vss vss sg13_hv_nmos w=40u l=0.45u ng=4
* taper of about three, hsb drives about 0.6 pF

* turn-on clamp time, about 5 ns from entry to full drive
* The last segment enters 2 ns after the first, and lx needs up to 2 ns more.
xrd hsn dly vss rppd w=0.5u l=120u b=0
* 62 kohm
xcd dly vss cap_cmim w=5.8u l=5.8u
* 50 fF
xie2 hsdm dly vin vin sg13_hv_pmos w=4u l=0.4u
xif2 hsdm dly vss vss sg13_hv_nmos w=2u l=0.45u
xig2 hsdn hsdm vin vin sg13_hv_pmos w=24u l=0.4u ng=4
xih2 hsdn hsdm vss vss sg13_hv_nmos w=12u l=0.45u ng=2
xii2 hsdb hsdn vin vin sg13_hv_pmos w=48u l=0.4u ng=6
xij2 hsdb hsdn vss vss sg13_hv_nmos w=24u l=0.45u ng=3

* release delay at turn-off, about 2 ns
xrr hsn rly vss rppd w=0.5u l=50u b=0
* 26 kohm into the same 50 fF
xcr rly vss cap_cmim w=5.8u l=5.8u
xie3 hsrm rly vin vin sg13_hv_pmos w=4u l=0.4u
xif3 hsrm rly vss vss sg13_hv_nmos w=2u l=0.45u
xig3 hsrn hsrm vin vin sg13_hv_pmos w=24u l=0.4u ng=4
xih3 hsrn hsrm vss vss sg13_hv_nmos w=12u l=0.45u ng=2
xii3 hsrb hsrn vin vin sg13_hv_pmos w=48u l=0.4u ng=6
xij3 hsrb hsrn vss vss sg13_hv_nmos w=24u l=0.45u ng=3

* hold full drive only while the first tap is on
xna hold hsb vin vin sg13_hv_pmos w=12u l=0.4u ng=2
xnb hold first vin vin sg13_hv_pmos w=12u l=0.4u ng=2
xnc hold hsb nn vss sg13_hv_nmos w=12u l=0.45u ng=2
xnd nn first vss vss sg13_hv_nmos w=12u l=0.45u ng=2
xaa full hold vin vin sg13_hv_pmos w=60u l=0.4u ng=6
xab full hold vss vss sg13_hv_nmos w=30u l=0.45u ng=3
* drives the pull-down and the turn-off replica switch, about 0.3 pF

* full drive
xpu1 pu hsb vin vin sg13_hv_pmos w=80u l=0.4u ng=8
xpu2 gate hsrb pu vin sg13_hv_pmos w=80u l=0.4u ng=8
* off once the input and its release copy are both low, gate to vin in about 0.5 ns
xpd1 gate full pd vss sg13_hv_nmos w=40u l=0.45u ng=4
xpd2 pd hsdb vss vss sg13_hv_nmos w=40u l=0.45u ng=4
* on once the input, its delayed copy and the first tap are all high

* turn-on kick
xck hsn gate cap_cmim w=10u l=10u
* 150 fF, moves the off gate part of the way to the threshold

* turn-on clamp, replica and sink
xdo don gate vin vin sg13_hv_pmos w=280u l=0.4u ng=28
* a third of the switch, so its sink slews the gate within about the stagger
xdn1 don hsn dn1 vin sg13_hv_pmos w=200u l=0.4u ng=20
xdn2 dn1 hsdb gate vin sg13_hv_pmos w=200u l=0.4u ng=20
* wide, the replica current is about 2 mA
xsn1 gate hsb sn1 vss sg13_hv_nmos w=80u l=0.45u ng=8
xsn2 sn1 hsdn sn vss sg13_hv_nmos w=80u l=0.45u ng=8
xsn3 sn vbn vss vss sg13_hv_nmos w=170u l=0.45u ng=17
* 17 fingers of the reference diode, 1.7 mA, so the switch carries about a
* fifth of the 34 mA rising edge at tt

* turn-off clamp, replica and sink
xdf dof gate vin vin sg13_hv_pmos w=100u l=0.4u ng=10
* 1/8.4 of the switch, fast enough from the full-on gate
xdf1 dof full df1 vin sg13_hv_pmos w=100u l=0.4u ng=10
xdf2 df1 hsrn gate vin sg13_hv_pmos w=100u l=0.4u ng=10
xsf1 gate hold sf1 vss sg13_hv_nmos w=40u l=0.45u ng=4
xsf2 sf1 hsrb sf vss sg13_hv_nmos w=40u l=0.45u ng=4
xsf3 sf vbn vss vss sg13_hv_nmos w=100u l=0.45u ng=10
* ten fingers, 1 mA, so the switch carries a little over a fifth of the 66 mA
* falling edge at tt and lx stays up until the first release

.ends high_segment


* one low-side segment and its gate driver
.subckt low_segment vin vss lx on gate
xsw lx gate vss vss sg13_hv_nmos w=370u l=0.45u ng=37
* a fifth of 1850 um, 0.8 ohm in all at 3.0 V
xia gn on vin vin sg13_hv_pmos w=8u l=0.4u
xib gn on vss vss sg13_hv_nmos w=4u l=0.45u
xic gate gn vin vin sg13_hv_pmos w=60u l=0.4u ng=6
* 0.8 pF gate in about 0.4 ns
xid gate gn vss vss sg13_hv_nmos w=30u l=0.45u ng=3
.ends low_segment


* sink reference for the high-side clamps
* The current is vref over rppd, so the reference spreads with rppd alone, about
* 10 %, where the constant-gm bias spread the clamp currents by a factor of three.
.subckt clamp_reference vin vss nbias vref vbn

* tail bias in the vin domain
xb1 pb nbias vss vss sg13_hv_nmos w=4u l=1u ng=2
* 20 uA, two bias units
xb2 pb pb vin vin sg13_hv_pmos w=8u l=1u ng=2

* filter vref
* The OTA's tail follows the vin bounce, and its input pair would couple it into
* the vref pin that the sawtooth shares.
xrf vref vrf vss rppd w=1u l=57.5u b=0
xrf2 vrf vrf2 vss rppd w=1u l=57.5u b=0
* 30 kohm, no DC current
xcf vrf2 vss cap_cmim w=37u l=37u
* 2 pF, 60 ns, settled long before the first edge

* OTA, PMOS inputs for the 0.6 V reference
xta tail pb vin vin sg13_hv_pmos w=8u l=1u ng=2
xpa na vrf2 tail tail sg13_hv_pmos w=8u l=1u
xpb amp rtop tail tail sg13_hv_pmos w=8u l=1u
* long pair, a few mV of offset is under 1 % of vref
xna na na vss vss sg13_hv_nmos w=2u l=1u
xnb amp na vss vss sg13_hv_nmos w=2u l=1u
xcc amp vss cap_cmim w=20u l=20u
* 0.6 pF, dominant pole

* follower and resistor, vref over 30 kohm
xnf dm amp rtop vss sg13_hv_nmos w=8u l=1u
xr1 rtop r1 vss rppd w=1u l=57.5u b=0
xr2 r1 vss vss rppd w=1u l=57.5u b=0
* two units of 15 kohm, 20 uA at 0.6 V

* mirror into the sink reference
xpm dm dm vin vin sg13_hv_pmos w=8u l=2u
xpc vbn dm vin vin sg13_hv_pmos w=40u l=2u ng=5
* 1:5, 100 uA, L = 2u against the drain-voltage difference
xb4 vbn vbn vss vss sg13_hv_nmos w=10u l=0.45u
* one 10 um finger, as the sinks are made of, so the ratio holds within about 1 % over corners
xcb vbn vss cap_cmim w=80u l=80u
* 10 pF holds vbn against the sinks' gate kick

.ends clamp_reference
