supply sequencing bench
.include benches/board.sp

* board supply and die
* The die vin and vss sit behind the bond wires, with the decoupling on die.
vbat vbat 0 pwl(0 0 100n 0 300n {vdd} 3200n {vdd} 3300n 0 3400n 0 3500n {vdd} 4000n {vdd} 4100n 0 4200n 0 4300n {vdd})
xbond vbat vin vss bond_wires
xdecap vin vss decap
vavin avin 0 pwl(0 0 100n 0 300n {vdd})
xbias avin vss nbias pbias bias
vref vref_src 0 0.6
rref vref_src vref 1k
cref vref vss 1p

* logic rail
* Absent until 2.5 us (vin first, vlogic late), present across the vin cycle at
* 3.2 us (vlogic first), and removed for good at 3.8 us, 20 ns before a pwm
* pulse and ahead of a last vin cycle.
vlogic vlogic 0 pwl(0 0 2500n 0 2550n {vlogic} 3780n {vlogic} 3800n 0)

* pwm at 10 MHz from a source that follows vin
* The width is 1.2 V / vdd of the period, so the output stays near 1.2 V.
vpwm_unit pwm_unit 0 pulse(0 1 20n 1n 1n {120n/vdd-1n} 100n)
bpwm pwm_src 0 v=v(vbat)*v(pwm_unit)
rpwm pwm_src pwm 200

* enable and stagger requests through logic buffers
* Both requests are high whenever the logic would drive them, so only the
* shifters keep the stage off without vlogic.
ven en_req 0 pwl(0 {vlogic} 2945n {vlogic} 2946n 0 2990n 0 2991n {vlogic})
xen_buf en en_req vlogic 0 sg13g2_buf_1
vstagger st_req 0 pwl(0 {vlogic} 2663n {vlogic} 2664n 0 2723n 0 2724n {vlogic} 2861n {vlogic} 2862n 0 3155n 0 3156n {vlogic} 3621n {vlogic} 3622n 0)
xst_buf stagger st_req vlogic 0 sg13g2_buf_1

* driver and stage
xdriver vin vss vlogic pwm en stagger hs1 hs2 hs3 hs4 hs5 ls1 ls2 ls3 ls4 ls5 gp5 gn5 dis driver
xstage vin vss lx hs1 hs2 hs3 hs4 hs5 ls1 ls2 ls3 ls4 ls5 gp5 gn5 nbias vref stage
cdis dis 0 10f

* output filter, pre-biased at 1.2 V, 10 mA load
xfilter lx vout output_filter
rload vout 0 120
.ic v(vout)=1.2 v(xfilter.nc)=0

* count switch turn-ons
* Pulses are counted at the power gates, not at lx, because the filter rings
* at lx through vin/2 whenever both switches are off. Each gate crossing adds
* one to the integral of the rising slope of a smooth step.
bhigh high_on 0 v=0.5*(1+tanh((v(vin)-0.6-min(min(min(v(xstage.gp1),v(xstage.gp2)),min(v(xstage.gp3),v(xstage.gp4))),v(gp5)))/0.05))
bhigh_rise high_rise 0 v=max(0,ddt(v(high_on)))
blow low_on 0 v=0.5*(1+tanh((max(max(max(v(xstage.gn1),v(xstage.gn2)),max(v(xstage.gn3),v(xstage.gn4))),v(gn5))-0.6)/0.05))
blow_rise low_rise 0 v=max(0,ddt(v(low_on)))

.save v(high_rise) v(low_rise) v(vin)
.save v(xstage.gp1) v(xstage.gp2) v(xstage.gp3) v(xstage.gp4) v(gp5)
.save v(xstage.gn1) v(xstage.gn2) v(xstage.gn3) v(xstage.gn4) v(gn5)
* Cap the step at 0.25 ns. The kit's MOS model carries no voltage limiting, so Newton runs away
* at the enable edge with 5 ns steps and in the clamp sinks' stacks with 0.5 ns steps
* (doc/notes/time-step-collapse.md).
.tran 5n 4600n 0 0.25n uic

* turn-ons while vlogic is absent
.meas tran high_late integ v(high_rise) from=0 to=2500n
.meas tran high_absent integ v(high_rise) from=3800n to=4600n
.meas tran low_late integ v(low_rise) from=0 to=2500n
.meas tran low_absent integ v(low_rise) from=3800n to=4600n
* count whole pulses, since the integral of the edge indicator leaves a residue of a few 1e-9
.meas tran lx_pulses param='floor(high_late+high_absent+0.5)'
.meas tran low_pulses param='floor(low_late+low_absent+0.5)'
.meas tran lx_pulses_running integ v(high_rise) from=2500n to=3800n

* falling edge 26
.meas tran f26_off1 when v(xstage.gp1)={vdd-0.6} rise=1 td={2620n+120n/vdd}
.meas tran f26_off2 when v(xstage.gp2)={vdd-0.6} rise=1 td={2620n+120n/vdd}
.meas tran f26_off3 when v(xstage.gp3)={vdd-0.6} rise=1 td={2620n+120n/vdd}
.meas tran f26_off4 when v(xstage.gp4)={vdd-0.6} rise=1 td={2620n+120n/vdd}
.meas tran f26_off5 when v(gp5)={vdd-0.6} rise=1 td={2620n+120n/vdd}
.meas tran f26_on1 when v(xstage.gn1)=0.6 rise=1 td={2620n+120n/vdd}
.meas tran f26_on2 when v(xstage.gn2)=0.6 rise=1 td={2620n+120n/vdd}
.meas tran f26_on3 when v(xstage.gn3)=0.6 rise=1 td={2620n+120n/vdd}
.meas tran f26_on4 when v(xstage.gn4)=0.6 rise=1 td={2620n+120n/vdd}
.meas tran f26_on5 when v(gn5)=0.6 rise=1 td={2620n+120n/vdd}
.meas tran dead_f26_ns param='1e9*(min(min(min(f26_on1,f26_on2),min(f26_on3,f26_on4)),f26_on5)-max(max(max(f26_off1,f26_off2),max(f26_off3,f26_off4)),f26_off5))'

* rising edge 27
.meas tran r27_off1 when v(xstage.gn1)=0.6 fall=1 td={2720n}
.meas tran r27_off2 when v(xstage.gn2)=0.6 fall=1 td={2720n}
.meas tran r27_off3 when v(xstage.gn3)=0.6 fall=1 td={2720n}
.meas tran r27_off4 when v(xstage.gn4)=0.6 fall=1 td={2720n}
.meas tran r27_off5 when v(gn5)=0.6 fall=1 td={2720n}
.meas tran r27_on1 when v(xstage.gp1)={vdd-0.6} fall=1 td={2720n}
.meas tran r27_on2 when v(xstage.gp2)={vdd-0.6} fall=1 td={2720n}
.meas tran r27_on3 when v(xstage.gp3)={vdd-0.6} fall=1 td={2720n}
.meas tran r27_on4 when v(xstage.gp4)={vdd-0.6} fall=1 td={2720n}
.meas tran r27_on5 when v(gp5)={vdd-0.6} fall=1 td={2720n}
.meas tran dead_r27_ns param='1e9*(min(min(min(r27_on1,r27_on2),min(r27_on3,r27_on4)),r27_on5)-max(max(max(r27_off1,r27_off2),max(r27_off3,r27_off4)),r27_off5))'

* falling edge 27
.meas tran f27_off1 when v(xstage.gp1)={vdd-0.6} rise=1 td={2720n+120n/vdd}
.meas tran f27_off2 when v(xstage.gp2)={vdd-0.6} rise=1 td={2720n+120n/vdd}
.meas tran f27_off3 when v(xstage.gp3)={vdd-0.6} rise=1 td={2720n+120n/vdd}
.meas tran f27_off4 when v(xstage.gp4)={vdd-0.6} rise=1 td={2720n+120n/vdd}
.meas tran f27_off5 when v(gp5)={vdd-0.6} rise=1 td={2720n+120n/vdd}
.meas tran f27_on1 when v(xstage.gn1)=0.6 rise=1 td={2720n+120n/vdd}
.meas tran f27_on2 when v(xstage.gn2)=0.6 rise=1 td={2720n+120n/vdd}
.meas tran f27_on3 when v(xstage.gn3)=0.6 rise=1 td={2720n+120n/vdd}
.meas tran f27_on4 when v(xstage.gn4)=0.6 rise=1 td={2720n+120n/vdd}
.meas tran f27_on5 when v(gn5)=0.6 rise=1 td={2720n+120n/vdd}
.meas tran dead_f27_ns param='1e9*(min(min(min(f27_on1,f27_on2),min(f27_on3,f27_on4)),f27_on5)-max(max(max(f27_off1,f27_off2),max(f27_off3,f27_off4)),f27_off5))'

* rising edge 28
.meas tran r28_off1 when v(xstage.gn1)=0.6 fall=1 td={2820n}
.meas tran r28_off2 when v(xstage.gn2)=0.6 fall=1 td={2820n}
.meas tran r28_off3 when v(xstage.gn3)=0.6 fall=1 td={2820n}
.meas tran r28_off4 when v(xstage.gn4)=0.6 fall=1 td={2820n}
.meas tran r28_off5 when v(gn5)=0.6 fall=1 td={2820n}
.meas tran r28_on1 when v(xstage.gp1)={vdd-0.6} fall=1 td={2820n}
.meas tran r28_on2 when v(xstage.gp2)={vdd-0.6} fall=1 td={2820n}
.meas tran r28_on3 when v(xstage.gp3)={vdd-0.6} fall=1 td={2820n}
.meas tran r28_on4 when v(xstage.gp4)={vdd-0.6} fall=1 td={2820n}
.meas tran r28_on5 when v(gp5)={vdd-0.6} fall=1 td={2820n}
.meas tran dead_r28_ns param='1e9*(min(min(min(r28_on1,r28_on2),min(r28_on3,r28_on4)),r28_on5)-max(max(max(r28_off1,r28_off2),max(r28_off3,r28_off4)),r28_off5))'

* falling edge 28
.meas tran f28_off1 when v(xstage.gp1)={vdd-0.6} rise=1 td={2820n+120n/vdd}
.meas tran f28_off2 when v(xstage.gp2)={vdd-0.6} rise=1 td={2820n+120n/vdd}
.meas tran f28_off3 when v(xstage.gp3)={vdd-0.6} rise=1 td={2820n+120n/vdd}
.meas tran f28_off4 when v(xstage.gp4)={vdd-0.6} rise=1 td={2820n+120n/vdd}
.meas tran f28_off5 when v(gp5)={vdd-0.6} rise=1 td={2820n+120n/vdd}
.meas tran f28_on1 when v(xstage.gn1)=0.6 rise=1 td={2820n+120n/vdd}
.meas tran f28_on2 when v(xstage.gn2)=0.6 rise=1 td={2820n+120n/vdd}
.meas tran f28_on3 when v(xstage.gn3)=0.6 rise=1 td={2820n+120n/vdd}
.meas tran f28_on4 when v(xstage.gn4)=0.6 rise=1 td={2820n+120n/vdd}
.meas tran f28_on5 when v(gn5)=0.6 rise=1 td={2820n+120n/vdd}
.meas tran dead_f28_ns param='1e9*(min(min(min(f28_on1,f28_on2),min(f28_on3,f28_on4)),f28_on5)-max(max(max(f28_off1,f28_off2),max(f28_off3,f28_off4)),f28_off5))'

* rising edge 29
.meas tran r29_off1 when v(xstage.gn1)=0.6 fall=1 td={2920n}
.meas tran r29_off2 when v(xstage.gn2)=0.6 fall=1 td={2920n}
.meas tran r29_off3 when v(xstage.gn3)=0.6 fall=1 td={2920n}
.meas tran r29_off4 when v(xstage.gn4)=0.6 fall=1 td={2920n}
.meas tran r29_off5 when v(gn5)=0.6 fall=1 td={2920n}
.meas tran r29_on1 when v(xstage.gp1)={vdd-0.6} fall=1 td={2920n}
.meas tran r29_on2 when v(xstage.gp2)={vdd-0.6} fall=1 td={2920n}
.meas tran r29_on3 when v(xstage.gp3)={vdd-0.6} fall=1 td={2920n}
.meas tran r29_on4 when v(xstage.gp4)={vdd-0.6} fall=1 td={2920n}
.meas tran r29_on5 when v(gp5)={vdd-0.6} fall=1 td={2920n}
.meas tran dead_r29_ns param='1e9*(min(min(min(r29_on1,r29_on2),min(r29_on3,r29_on4)),r29_on5)-max(max(max(r29_off1,r29_off2),max(r29_off3,r29_off4)),r29_off5))'

* falling edge 30
.meas tran f30_off1 when v(xstage.gp1)={vdd-0.6} rise=1 td={3020n+120n/vdd}
.meas tran f30_off2 when v(xstage.gp2)={vdd-0.6} rise=1 td={3020n+120n/vdd}
.meas tran f30_off3 when v(xstage.gp3)={vdd-0.6} rise=1 td={3020n+120n/vdd}
.meas tran f30_off4 when v(xstage.gp4)={vdd-0.6} rise=1 td={3020n+120n/vdd}
.meas tran f30_off5 when v(gp5)={vdd-0.6} rise=1 td={3020n+120n/vdd}
.meas tran f30_on1 when v(xstage.gn1)=0.6 rise=1 td={3020n+120n/vdd}
.meas tran f30_on2 when v(xstage.gn2)=0.6 rise=1 td={3020n+120n/vdd}
.meas tran f30_on3 when v(xstage.gn3)=0.6 rise=1 td={3020n+120n/vdd}
.meas tran f30_on4 when v(xstage.gn4)=0.6 rise=1 td={3020n+120n/vdd}
.meas tran f30_on5 when v(gn5)=0.6 rise=1 td={3020n+120n/vdd}
.meas tran dead_f30_ns param='1e9*(min(min(min(f30_on1,f30_on2),min(f30_on3,f30_on4)),f30_on5)-max(max(max(f30_off1,f30_off2),max(f30_off3,f30_off4)),f30_off5))'

* rising edge 31
.meas tran r31_off1 when v(xstage.gn1)=0.6 fall=1 td={3120n}
.meas tran r31_off2 when v(xstage.gn2)=0.6 fall=1 td={3120n}
.meas tran r31_off3 when v(xstage.gn3)=0.6 fall=1 td={3120n}
.meas tran r31_off4 when v(xstage.gn4)=0.6 fall=1 td={3120n}
.meas tran r31_off5 when v(gn5)=0.6 fall=1 td={3120n}
.meas tran r31_on1 when v(xstage.gp1)={vdd-0.6} fall=1 td={3120n}
.meas tran r31_on2 when v(xstage.gp2)={vdd-0.6} fall=1 td={3120n}
.meas tran r31_on3 when v(xstage.gp3)={vdd-0.6} fall=1 td={3120n}
.meas tran r31_on4 when v(xstage.gp4)={vdd-0.6} fall=1 td={3120n}
.meas tran r31_on5 when v(gp5)={vdd-0.6} fall=1 td={3120n}
.meas tran dead_r31_ns param='1e9*(min(min(min(r31_on1,r31_on2),min(r31_on3,r31_on4)),r31_on5)-max(max(max(r31_off1,r31_off2),max(r31_off3,r31_off4)),r31_off5))'

* falling edge 31
.meas tran f31_off1 when v(xstage.gp1)={vdd-0.6} rise=1 td={3120n+120n/vdd}
.meas tran f31_off2 when v(xstage.gp2)={vdd-0.6} rise=1 td={3120n+120n/vdd}
.meas tran f31_off3 when v(xstage.gp3)={vdd-0.6} rise=1 td={3120n+120n/vdd}
.meas tran f31_off4 when v(xstage.gp4)={vdd-0.6} rise=1 td={3120n+120n/vdd}
.meas tran f31_off5 when v(gp5)={vdd-0.6} rise=1 td={3120n+120n/vdd}
.meas tran f31_on1 when v(xstage.gn1)=0.6 rise=1 td={3120n+120n/vdd}
.meas tran f31_on2 when v(xstage.gn2)=0.6 rise=1 td={3120n+120n/vdd}
.meas tran f31_on3 when v(xstage.gn3)=0.6 rise=1 td={3120n+120n/vdd}
.meas tran f31_on4 when v(xstage.gn4)=0.6 rise=1 td={3120n+120n/vdd}
.meas tran f31_on5 when v(gn5)=0.6 rise=1 td={3120n+120n/vdd}
.meas tran dead_f31_ns param='1e9*(min(min(min(f31_on1,f31_on2),min(f31_on3,f31_on4)),f31_on5)-max(max(max(f31_off1,f31_off2),max(f31_off3,f31_off4)),f31_off5))'

* falling edge 35
.meas tran f35_off1 when v(xstage.gp1)={vdd-0.6} rise=1 td={3520n+120n/vdd}
.meas tran f35_off2 when v(xstage.gp2)={vdd-0.6} rise=1 td={3520n+120n/vdd}
.meas tran f35_off3 when v(xstage.gp3)={vdd-0.6} rise=1 td={3520n+120n/vdd}
.meas tran f35_off4 when v(xstage.gp4)={vdd-0.6} rise=1 td={3520n+120n/vdd}
.meas tran f35_off5 when v(gp5)={vdd-0.6} rise=1 td={3520n+120n/vdd}
.meas tran f35_on1 when v(xstage.gn1)=0.6 rise=1 td={3520n+120n/vdd}
.meas tran f35_on2 when v(xstage.gn2)=0.6 rise=1 td={3520n+120n/vdd}
.meas tran f35_on3 when v(xstage.gn3)=0.6 rise=1 td={3520n+120n/vdd}
.meas tran f35_on4 when v(xstage.gn4)=0.6 rise=1 td={3520n+120n/vdd}
.meas tran f35_on5 when v(gn5)=0.6 rise=1 td={3520n+120n/vdd}
.meas tran dead_f35_ns param='1e9*(min(min(min(f35_on1,f35_on2),min(f35_on3,f35_on4)),f35_on5)-max(max(max(f35_off1,f35_off2),max(f35_off3,f35_off4)),f35_off5))'

* rising edge 36
.meas tran r36_off1 when v(xstage.gn1)=0.6 fall=1 td={3620n}
.meas tran r36_off2 when v(xstage.gn2)=0.6 fall=1 td={3620n}
.meas tran r36_off3 when v(xstage.gn3)=0.6 fall=1 td={3620n}
.meas tran r36_off4 when v(xstage.gn4)=0.6 fall=1 td={3620n}
.meas tran r36_off5 when v(gn5)=0.6 fall=1 td={3620n}
.meas tran r36_on1 when v(xstage.gp1)={vdd-0.6} fall=1 td={3620n}
.meas tran r36_on2 when v(xstage.gp2)={vdd-0.6} fall=1 td={3620n}
.meas tran r36_on3 when v(xstage.gp3)={vdd-0.6} fall=1 td={3620n}
.meas tran r36_on4 when v(xstage.gp4)={vdd-0.6} fall=1 td={3620n}
.meas tran r36_on5 when v(gp5)={vdd-0.6} fall=1 td={3620n}
.meas tran dead_r36_ns param='1e9*(min(min(min(r36_on1,r36_on2),min(r36_on3,r36_on4)),r36_on5)-max(max(max(r36_off1,r36_off2),max(r36_off3,r36_off4)),r36_off5))'

* falling edge 36
.meas tran f36_off1 when v(xstage.gp1)={vdd-0.6} rise=1 td={3620n+120n/vdd}
.meas tran f36_off2 when v(xstage.gp2)={vdd-0.6} rise=1 td={3620n+120n/vdd}
.meas tran f36_off3 when v(xstage.gp3)={vdd-0.6} rise=1 td={3620n+120n/vdd}
.meas tran f36_off4 when v(xstage.gp4)={vdd-0.6} rise=1 td={3620n+120n/vdd}
.meas tran f36_off5 when v(gp5)={vdd-0.6} rise=1 td={3620n+120n/vdd}
.meas tran f36_on1 when v(xstage.gn1)=0.6 rise=1 td={3620n+120n/vdd}
.meas tran f36_on2 when v(xstage.gn2)=0.6 rise=1 td={3620n+120n/vdd}
.meas tran f36_on3 when v(xstage.gn3)=0.6 rise=1 td={3620n+120n/vdd}
.meas tran f36_on4 when v(xstage.gn4)=0.6 rise=1 td={3620n+120n/vdd}
.meas tran f36_on5 when v(gn5)=0.6 rise=1 td={3620n+120n/vdd}
.meas tran dead_f36_ns param='1e9*(min(min(min(f36_on1,f36_on2),min(f36_on3,f36_on4)),f36_on5)-max(max(max(f36_off1,f36_off2),max(f36_off3,f36_off4)),f36_off5))'

* rising edge 37
.meas tran r37_off1 when v(xstage.gn1)=0.6 fall=1 td={3720n}
.meas tran r37_off2 when v(xstage.gn2)=0.6 fall=1 td={3720n}
.meas tran r37_off3 when v(xstage.gn3)=0.6 fall=1 td={3720n}
.meas tran r37_off4 when v(xstage.gn4)=0.6 fall=1 td={3720n}
.meas tran r37_off5 when v(gn5)=0.6 fall=1 td={3720n}
.meas tran r37_on1 when v(xstage.gp1)={vdd-0.6} fall=1 td={3720n}
.meas tran r37_on2 when v(xstage.gp2)={vdd-0.6} fall=1 td={3720n}
.meas tran r37_on3 when v(xstage.gp3)={vdd-0.6} fall=1 td={3720n}
.meas tran r37_on4 when v(xstage.gp4)={vdd-0.6} fall=1 td={3720n}
.meas tran r37_on5 when v(gp5)={vdd-0.6} fall=1 td={3720n}
.meas tran dead_r37_ns param='1e9*(min(min(min(r37_on1,r37_on2),min(r37_on3,r37_on4)),r37_on5)-max(max(max(r37_off1,r37_off2),max(r37_off3,r37_off4)),r37_off5))'

* falling edge 37
.meas tran f37_off1 when v(xstage.gp1)={vdd-0.6} rise=1 td={3720n+120n/vdd}
.meas tran f37_off2 when v(xstage.gp2)={vdd-0.6} rise=1 td={3720n+120n/vdd}
.meas tran f37_off3 when v(xstage.gp3)={vdd-0.6} rise=1 td={3720n+120n/vdd}
.meas tran f37_off4 when v(xstage.gp4)={vdd-0.6} rise=1 td={3720n+120n/vdd}
.meas tran f37_off5 when v(gp5)={vdd-0.6} rise=1 td={3720n+120n/vdd}
.meas tran f37_on1 when v(xstage.gn1)=0.6 rise=1 td={3720n+120n/vdd}
.meas tran f37_on2 when v(xstage.gn2)=0.6 rise=1 td={3720n+120n/vdd}
.meas tran f37_on3 when v(xstage.gn3)=0.6 rise=1 td={3720n+120n/vdd}
.meas tran f37_on4 when v(xstage.gn4)=0.6 rise=1 td={3720n+120n/vdd}
.meas tran f37_on5 when v(gn5)=0.6 rise=1 td={3720n+120n/vdd}
.meas tran dead_f37_ns param='1e9*(min(min(min(f37_on1,f37_on2),min(f37_on3,f37_on4)),f37_on5)-max(max(max(f37_off1,f37_off2),max(f37_off3,f37_off4)),f37_off5))'

* shortest dead time over every edge
.meas tran min_dead_ns param='min(min(min(min(dead_f26_ns,dead_r27_ns),min(dead_f27_ns,dead_r28_ns)),min(min(dead_f28_ns,dead_r29_ns),min(dead_f30_ns,dead_r31_ns))),min(min(min(dead_f31_ns,dead_f35_ns),min(dead_r36_ns,dead_f36_ns)),min(dead_r37_ns,dead_f37_ns)))'

.end
