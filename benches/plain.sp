* Kolpa ground bounce, plain single-switch stage
.include benches/board.sp
.param iout=50m

* supplies, up in 100 ns, PWM from 0.53 us as in the bounce bench
.param tstart=0.53u
.param ripple={(vdd - 1.2)*(1.2/vdd)*100n/2.2u}
vbat vbat 0 pwl(0 0 100n {vdd})
xwires vbat vin vss bond_wires

* plain stage and decap
xplain vin vss pwm lx plain_stage
xdecap vin vss decap

* PWM at 10 MHz from the comparator's output impedance, open loop near the buck duty
* dw widens the pulse so that the inductor holds its mean current, as the loop would.
.param dw=0
vpwm pwm_src vss pulse(0 {vdd} {tstart} 1n 1n {100n*1.2/vdd - 1n + dw} 100n)
rpwm pwm_src pwm 500
cpwm pwm vss 20f

* output filter and load
* Until the first edge the load matches the inductor's valley current, so the output holds still.
xf li vout output_filter
iload vout 0 pwl(0 {iout - ripple/2} {tstart} {iout - ripple/2} {tstart + 1n} {iout})

* precharge
* Bench only: holds the inductor end at 1.2 V plus the DCR drop until the first edge, so the
* inductor starts at its valley current, then fades out in 10 ps.
bpre li lx v = (1.2 + 0.15*(iout - ripple/2) - v(lx))*max(0, min(1, (tstart - time)/10p))

.save v(vss) v(pwm) v(vbat) v(xplain.gp) v(xplain.gn) i(bpre)

* limit the step to 20 ps
* At 0.1 and 0.05 ns the run stops with a time step too small as the high side
* turns on against the low side's body diode. At 0.2 ns it stopped there with
* two earlier dead-time trims, and otherwise reads the falling edge 7 mV high.
* At 10 ps the figures move by less than 0.2 mV.

* Each case searches the pulse width by the secant rule, in up to four runs of four periods, until
* the mean inductor current over the fourth period is within 1.5 mA of the load, as the loop would
* hold it. The bounce is read in that fourth period, once the ring of the first edges has died.
.control
set wr_singlescale
set wr_vecnames

* 50 mA
alterparam iout = 50m
alterparam dw = 0
reset
tran 20p 0.93u 0 0.02n
meas tran mean0 avg i(bpre) from=0.83u to=0.93u
let error0 = -mean0 - 0.05
let width1 = -error0/2e6
set width1 = $&width1
set error0 = $&error0
alterparam dw = $width1
reset
tran 20p 0.93u 0 0.02n
meas tran mean1 avg i(bpre) from=0.83u to=0.93u
let error1 = -mean1 - 0.05
let width2 = $width1 - error1*($width1)/(error1 - $error0)
set width2 = $&width2
set error1 = $&error1
alterparam dw = $width2
reset
tran 20p 0.93u 0 0.02n
meas tran mean2 avg i(bpre) from=0.83u to=0.93u
let error2 = -mean2 - 0.05
if abs(error2) > 1.5e-3
  let width3 = $width2 - error2*($width2 - $width1)/(error2 - $error1)
  set width2 = $&width3
  alterparam dw = $width2
  reset
  tran 20p 0.93u 0 0.02n
end
meas tran mean3 avg i(bpre) from=0.83u to=0.93u
let mean_ma = -1000*mean3
let width_ns = 1e9*($width2)
echo plain_load_inductor_ma = $&mean_ma
echo plain_load_widening_ns = $&width_ns
wrdata plain_load.txt v(vss) v(pwm)

* dead time at the gate thresholds, first edges after 0.83 us
* The gates are read against the die ground, which moves by tens of millivolts at the edges.
let top = v(vbat)[length(v(vbat)) - 1]
let gate_off = top - 0.6
let gn_die = v(xplain.gn) - v(vss)
let gp_die = v(xplain.gp) - v(vss)
meas tran gn_off_rise when gn_die=0.6 fall=1 td=0.83u
meas tran gp_on_rise when gp_die=$&gate_off fall=1 td=0.83u
meas tran gp_off_fall when gp_die=$&gate_off rise=1 td=0.83u
meas tran gn_on_fall when gn_die=0.6 rise=1 td=0.83u
let dead_rise = 1e9*(gp_on_rise - gn_off_rise)
let dead_fall = 1e9*(gn_on_fall - gp_off_fall)
echo "plain_dead_rise_ns = $&dead_rise"
echo "plain_dead_fall_ns = $&dead_fall"

* no load
alterparam iout = 0
alterparam dw = 0
reset
tran 20p 0.93u 0 0.02n
meas tran mean0 avg i(bpre) from=0.83u to=0.93u
let error0 = -mean0 - 0
let width1 = -error0/2e6
set width1 = $&width1
set error0 = $&error0
alterparam dw = $width1
reset
tran 20p 0.93u 0 0.02n
meas tran mean1 avg i(bpre) from=0.83u to=0.93u
let error1 = -mean1 - 0
let width2 = $width1 - error1*($width1)/(error1 - $error0)
set width2 = $&width2
set error1 = $&error1
alterparam dw = $width2
reset
tran 20p 0.93u 0 0.02n
meas tran mean2 avg i(bpre) from=0.83u to=0.93u
let error2 = -mean2 - 0
if abs(error2) > 1.5e-3
  let width3 = $width2 - error2*($width2 - $width1)/(error2 - $error1)
  set width2 = $&width3
  alterparam dw = $width2
  reset
  tran 20p 0.93u 0 0.02n
end
meas tran mean3 avg i(bpre) from=0.83u to=0.93u
let mean_ma = -1000*mean3
let width_ns = 1e9*($width2)
echo plain_noload_inductor_ma = $&mean_ma
echo plain_noload_widening_ns = $&width_ns
wrdata plain_noload.txt v(vss) v(pwm)
.endc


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

.end
