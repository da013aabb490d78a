* Plain single-switch stage, the comparison for the bounce benches
* Include it in a deck; it must not be retuned against the product stage.

* plain stage, one switch a side
* Each gate is driven about as hard as by the five segment drivers together,
* with no clamp, and each switch turns on a fixed delay after the other
* switch's gate is seen off.
.subckt plain_stage vin vss pwm lx

* power switches
xhs lx gp vin vin sg13_hv_pmos w=4200u l=0.4u ng=420
* same total width as the five high-side segments
xls lx gn vss vss sg13_hv_nmos w=1850u l=0.45u ng=185
* same total width as the five low-side segments

* buffer pwm
xpwm_b pwm pwm_b vin vss plain_inv wn=0.6u wp=1.2u
xpwm_v pwm_b pwm_v vin vss plain_inv wn=1.2u wp=2.4u
* fan-out of two gates

* sense the switch gates
xsn_n gn_off gn vss vss sg13_hv_nmos w=8u l=0.45u
xsn_p gn_off gn vin vin sg13_hv_pmos w=1.2u l=0.8u
* trips near the NMOS threshold, as in the product driver
xsp_p hs_on gp vin vin sg13_hv_pmos w=10u l=0.4u
xsp_n hs_on gp vss vss sg13_hv_nmos w=0.4u l=0.8u
* trips near vin less the PMOS threshold

* start high side once the low side is off
xh_go pwm_v gn_off h_go_b vin vss plain_nand2 wn=2.4u wp=1.2u
* wide stack, its falling edge is in the dead time

* delay high side turn-on
* Only the turn-on edge is delayed, so turn-off is immediate.
xh_dr h_go_b h_dly vss rppd w=0.5u l=14u
* 7 kohm into 75 fF, dead time about 1.5 ns at tt
xh_dc h_dly vss cap_cmim w=7u l=7u
xh_dead h_go_b h_dly h_on vin vss plain_nor2 wn=1.2u wp=4.8u
* wide series PMOS, its rising edge is in the dead time

* high-side gate driver
xh_a h_on h_a vin vss plain_inv wn=6u wp=12u
xh_b h_a h_b vin vss plain_inv wn=25u wp=50u
* taper of about four
xh_cn gp h_b vss vss sg13_hv_nmos w=100u l=0.45u ng=10
* turn-on, the five segments' 40 um series pull-downs together
xh_cp gp h_b vin vin sg13_hv_pmos w=200u l=0.4u ng=20
* turn-off, their 80 um series pull-ups together

* start low side once the high side is off
xl_go pwm_v hs_on l_go vin vss plain_nor2 wn=0.6u wp=4.8u
* wide series PMOS, its rising edge is in the dead time

* delay low side turn-on
xl_dr l_go l_dly vss rppd w=0.5u l=16u
* 8 kohm, longer than the high side's to even the two dead times
xl_dc l_dly vss cap_cmim w=7u l=7u
xl_dead l_go l_dly l_on vin vss plain_nand2 wn=2.4u wp=2.4u
* wide stack, its falling edge is in the dead time

* low-side gate driver
xl_a l_on l_a vin vss plain_inv wn=6u wp=12u
xl_b l_a l_b vin vss plain_inv wn=35u wp=70u
* taper of four to six
xl_cn gn l_b vss vss sg13_hv_nmos w=150u l=0.45u ng=15
xl_cp gn l_b vin vin sg13_hv_pmos w=300u l=0.4u ng=30
* the five low-segment gate inverters together

* wire loads, those of the five segments together
xw_lx lx vss cparasitic c=200f
xw_gp gp vss cparasitic c=250f
xw_gn gn vss cparasitic c=250f
.ends plain_stage

* inverter
.subckt plain_inv a y vin vss wn=0.6u wp=1.2u
xn y a vss vss sg13_hv_nmos w={wn} l=0.45u
xp y a vin vin sg13_hv_pmos w={wp} l=0.4u
.ends plain_inv

* two-input NAND
.subckt plain_nand2 a b y vin vss wn=1.2u wp=1.2u
xn1 y a n1 vss sg13_hv_nmos w={wn} l=0.45u
xn2 n1 b vss vss sg13_hv_nmos w={wn} l=0.45u
xpa y a vin vin sg13_hv_pmos w={wp} l=0.4u
xpb y b vin vin sg13_hv_pmos w={wp} l=0.4u
.ends plain_nand2

* two-input NOR
.subckt plain_nor2 a b y vin vss wn=0.6u wp=2.4u
xna y a vss vss sg13_hv_nmos w={wn} l=0.45u
xnb y b vss vss sg13_hv_nmos w={wn} l=0.45u
xp1 y a p1 vin sg13_hv_pmos w={wp} l=0.4u
xp2 p1 b vin vin sg13_hv_pmos w={wp} l=0.4u
.ends plain_nor2
