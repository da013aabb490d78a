* sequencing with the clamp reference absent
.include benches/board.sp
.param vref_on=1
.param avin_on=1

* board supply and die, up in 100 ns
vbat vbat 0 pwl(0 0 100n {vdd})
xbond vbat vin vss bond_wires
xdecap vin vss decap
vavin avin 0 pwl(0 0 100n {vdd*avin_on})
xbias avin vss nbias pbias bias
vref vref_src 0 {0.6*vref_on}
rref vref_src vref 1k
cref vref vss 1p

* logic rail, enable and stagger up with the supply
vlogic vlogic 0 pwl(0 0 100n {vlogic})
xen_buf en vlogic vlogic 0 sg13g2_buf_1
xst_buf stagger vlogic vlogic 0 sg13g2_buf_1

* pwm at 10 MHz from 0.5 us, from a source that follows vin
* The width is 1.2 V / vdd of the period, so the output stays near 1.2 V.
* With vref or avin at 0 the sinks carry no current, and each high-side segment turns on
* through its full drive at the end of the turn-on clamp time, so every PWM pulse still switches.
vpwm_unit pwm_unit 0 pulse(0 1 500n 1n 1n {120n/vdd-1n} 100n)
bpwm pwm_src 0 v=v(vbat)*v(pwm_unit)
rpwm pwm_src pwm 200

* driver and stage, the stage's supply current sensed at its pin
xdriver vin vss vlogic pwm en stagger hs1 hs2 hs3 hs4 hs5 ls1 ls2 ls3 ls4 ls5 gp5 gn5 dis driver
vsense vin vin_stage 0
xstage vin_stage vss lx hs1 hs2 hs3 hs4 hs5 ls1 ls2 ls3 ls4 ls5 gp5 gn5 nbias vref stage
cdis dis 0 10f

* output filter, pre-biased at 1.2 V, 10 mA load
xfilter lx vout output_filter
rload vout 0 120
.ic v(vout)=1.2 v(xfilter.nc)=0

.save v(xstage.gp1) v(xstage.gp2) v(xstage.gp3) v(xstage.gp4) v(gp5)
.save v(xstage.gn1) v(xstage.gn2) v(xstage.gn3) v(xstage.gn4) v(gn5)
.save i(vsense) v(xstage.vbn) v(lx)

* run the reference case, then vref at 0, then avin at 0
* Cap the step at 0.25 ns, as in the sequencing bench (doc/notes/time-step-collapse.md).
.control
set wr_singlescale
set wr_vecnames
alterparam vref_on = 1
alterparam avin_on = 1
reset
tran 0.1n 1u 0 0.25n uic
wrdata sequencing_normal.txt v(xstage.gp1) v(xstage.gp2) v(xstage.gp3) v(xstage.gp4) v(gp5) v(xstage.gn1) v(xstage.gn2) v(xstage.gn3) v(xstage.gn4) v(gn5) i(vsense) v(xstage.vbn) v(lx)
destroy all

alterparam vref_on = 0
alterparam avin_on = 1
reset
tran 0.1n 1u 0 0.25n uic
wrdata sequencing_vref.txt v(xstage.gp1) v(xstage.gp2) v(xstage.gp3) v(xstage.gp4) v(gp5) v(xstage.gn1) v(xstage.gn2) v(xstage.gn3) v(xstage.gn4) v(gn5) i(vsense) v(xstage.vbn) v(lx)
destroy all

alterparam vref_on = 1
alterparam avin_on = 0
reset
tran 0.1n 1u 0 0.25n uic
wrdata sequencing_avin.txt v(xstage.gp1) v(xstage.gp2) v(xstage.gp3) v(xstage.gp4) v(gp5) v(xstage.gn1) v(xstage.gn2) v(xstage.gn3) v(xstage.gn4) v(gn5) i(vsense) v(xstage.vbn) v(lx)
.endc
.end
