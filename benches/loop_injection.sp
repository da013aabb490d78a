* Kolpa converter loop gain by series injection
.include cells/kolpa.sp
.include benches/board.sp
.param finj=1e6
.param ainj=2m
.param tinj=0.4u
.param iout=30m

* board with the sense line brought out
* As converter_board, except that fb reaches the output through the top-level injection source.
.subckt injected_board vbat vabat vlogic vlogic_bench li vout sense lx vref vref_ss code0 code1 code2 code3 code4 en_in stagger_in vss
xwires vbat vin vss bond_wires
xawire vabat avin supply_wire
bt0 t0 vss v = v(vlogic_bench)*v(code0)
bt1 t1 vss v = v(vlogic_bench)*v(code1)
bt2 t2 vss v = v(vlogic_bench)*v(code2)
bt3 t3 vss v = v(vlogic_bench)*v(code3)
bt4 t4 vss v = v(vlogic_bench)*v(code4)
ben e0 vss v = v(vlogic_bench)*v(en_in)
bst s0 vss v = v(vlogic_bench)*v(stagger_in)
xbt0 trim0 t0 vlogic_bench vss sg13g2_buf_1
xbt1 trim1 t1 vlogic_bench vss sg13g2_buf_1
xbt2 trim2 t2 vlogic_bench vss sg13g2_buf_1
xbt3 trim3 t3 vlogic_bench vss sg13g2_buf_1
xbt4 trim4 t4 vlogic_bench vss sg13g2_buf_1
xben en e0 vlogic_bench vss sg13g2_buf_1
xbst stagger s0 vlogic_bench vss sg13g2_buf_1
xclk clk_load saw_clk vlogic_bench vss sg13g2_buf_1
xk vin avin vlogic vss lx sense vref vref_ss trim0 trim1 trim2 trim3 trim4 en stagger saw_clk kolpa
xf li vout output_filter
.ends injected_board

* supplies, up in 100 ns, references decoupled at their pins
vbat vbat 0 pwl(0 0 100n {vdd})
vabat vabat 0 pwl(0 0 100n {vdd})
vlog vlogic 0 {vlogic}
vlogb vlogic_bench 0 {vlogic}
vref vref_src 0 0.6
rref vref_src vref 1k
cref vref 0 100p
vrefss vrefss_src 0 0.6
rrefss vrefss_src vref_ss 1k
crefss vref_ss vss 1p

* code 16, enabled, five-segment mode
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 1
ven en_in 0 1
vst stagger_in 0 1
xb vbat vabat vlogic vlogic_bench li vout sense lx vref vref_ss code0 code1 code2 code3 code4 en_in stagger_in vss injected_board

* inject in series with the sense line
* The divider and C3 load sense with kilohms at 1 MHz against milliohms at vout, so the voltage
* ratio alone gives the loop gain, T = -v(vout)/v(sense).
vinj sense vout sin(0 {ainj} {finj} {tinj})

* load, output precharged
* Bench only: bpre holds the inductor end at 1.2 V plus the DCR drop until the supplies and the
* bias are up, then fades out in 10 ps, as in the steady bench.
iload vout 0 {iout}
bpre li lx v = (1.2 + 0.15*{iout} - v(lx))*max(0, min(1, (300n - time)/10p))
.ic v(xb.xk.verr)={0.45 + 0.3*1.2/vdd}

.save v(vout) v(sense) v(lx) v(xb.xk.verr)
* Cap the step at 0.15 ns. Two runs at 0.2 ns stopped with a time step too small near 4.4 and
* 5.3 us (doc/notes/time-step-collapse.md).
.tran 0.15n 6u

* tone, over whole injection periods, taken by measure.loop_injection
.control
run
set wr_singlescale
set wr_vecnames
wrdata injection.txt v(vout) v(sense) v(lx) v(xb.xk.verr)
.endc
.end
