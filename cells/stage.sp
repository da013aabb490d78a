* segmented power stage
.subckt stage vin vss lx hs1 hs2 hs3 hs4 hs5 ls1 ls2 ls3 ls4 ls5 gp5 gn5 nbias vref

* buffer the first tap for the turn-off clamp
* A buffer of its own keeps the five segments' inputs off tap 1, so its stagger
* matches the other taps.
xfa fa hs1 vin vin sg13_hv_pmos w=2u l=0.4u
xfb fa hs1 vss vss sg13_hv_nmos w=1u l=0.45u
xfc first fa vin vin sg13_hv_pmos w=16u l=0.4u ng=2
xfd first fa vss vss sg13_hv_nmos w=8u l=0.45u
* drives five NAND inputs, about 0.15 pF

* high-side segments, each clamped while it commutes
xh1 vin vss lx hs1 first gp1 vbn high_segment
xh2 vin vss lx hs2 first gp2 vbn high_segment
xh3 vin vss lx hs3 first gp3 vbn high_segment
xh4 vin vss lx hs4 first gp4 vbn high_segment
xh5 vin vss lx hs5 first gp5 vbn high_segment

* low-side segments
xl1 vin vss lx ls1 gn1 low_segment
xl2 vin vss lx ls2 gn2 low_segment
xl3 vin vss lx ls3 gn3 low_segment
xl4 vin vss lx ls4 gn4 low_segment
xl5 vin vss lx ls5 gn5 low_segment

* clamp sink bias
xref vin vss nbias vref vbn clamp_reference

* wire loads
xw1 lx vss cparasitic c=200f
.ends stage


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
* 17 fingers of the reference diode, 1.4 mA, so the switch carries about a
* fifth of the 34 mA rising edge at tt

* turn-off clamp, replica and sink
xdf dof gate vin vin sg13_hv_pmos w=100u l=0.4u ng=10
* 1/8.4 of the switch, fast enough from the full-on gate
xdf1 dof full df1 vin sg13_hv_pmos w=100u l=0.4u ng=10
xdf2 df1 hsrn gate vin sg13_hv_pmos w=100u l=0.4u ng=10
xsf1 gate hold sf1 vss sg13_hv_nmos w=40u l=0.45u ng=4
xsf2 sf1 hsrb sf vss sg13_hv_nmos w=40u l=0.45u ng=4
xsf3 sf vbn vss vss sg13_hv_nmos w=100u l=0.45u ng=10
* ten fingers, 0.83 mA, so the switch carries a little over a fifth of the 66 mA
* falling edge at tt and lx stays up until the first release

* wire loads
xw1 gate vss cparasitic c=50f
xw2 hsb vss cparasitic c=10f
xw3 hsdb vss cparasitic c=10f
xw4 full vss cparasitic c=10f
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
xw1 gate vss cparasitic c=50f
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
xpa na vrf2 tail vin sg13_hv_pmos w=8u l=1u
xpb amp rtop tail vin sg13_hv_pmos w=8u l=1u
* long pair, a few mV of offset is under 1 % of vref
* The wells sit on vin, not on the tail. The body effect lifts the tail by about 0.4 V,
* so the output can reach the follower's gate, vref plus an NMOS threshold with body effect.
xna na na vss vss sg13_hv_nmos w=2u l=1u
xnb amp na vss vss sg13_hv_nmos w=2u l=1u
xcc amp vss cap_cmim w=20u l=20u
* 0.6 pF, dominant pole

* follower and resistor, vref over 36 kohm
xnf dm amp rtop vss sg13_hv_nmos w=40u l=1u ng=5
* wide, to keep its gate low
xr1 rtop r1 vss rppd w=1u l=69u b=0
xr2 r1 vss vss rppd w=1u l=69u b=0
* two units of 18 kohm, 16.6 uA at 0.6 V

* mirror into the sink reference
xpm dm dm vin vin sg13_hv_pmos w=8u l=2u
xpc vbn dm vin vin sg13_hv_pmos w=40u l=2u ng=5
* 1:5, 83 uA, L = 2u against the drain-voltage difference
* The sinks and the bounce figures were set with 83 uA from this reference, so the
* resistor keeps that current now that the loop holds vref across it.
xb4 vbn vbn vss vss sg13_hv_nmos w=10u l=0.45u
* one 10 um finger, as the sinks are made of, so the ratio holds within about 1 % over corners
xcb vbn vss cap_cmim w=80u l=80u
* 10 pF holds vbn against the sinks' gate kick

* wire loads
xw1 amp vss cparasitic c=5f
xw2 rtop vss cparasitic c=5f
.ends clamp_reference
