* Kolpa controller current at no load, 0.2 ns step cap
.include benches/converter.sp

* supplies, up in 100 ns, and references decoupled at their pins
* The operating point is taken with the supplies at 0, because at full supply it fails to converge
* with the driver, the stage and the controller together.
vbat vbat 0 pwl(0 0 100n {vdd})
vabat vabat 0 pwl(0 0 100n {vdd})
vlog vlogic 0 {vlogic}
vlogb vlogic_bench 0 {vlogic}
vref vref_src 0 0.6
rref vref_src vref 1k
cref vref 0 100p
* The vref pin is decoupled on the board.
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
xb vbat vabat vlogic vlogic_bench li vout lx vref vref_ss code0 code1 code2 code3 code4 en_in stagger_in vss converter_board

* no load, output precharged
* Bench only: bpre holds the inductor end at 1.2 V until the supplies and the bias are up, then
* fades out in 10 ps. The operating point at zero supply sets verr and C2.
bpre li lx v = (1.2 - v(lx))*max(0, min(1, (300n - time)/10p))
.ic v(xb.xk.verr)={0.45 + 0.3*1.2/vdd}

.save v(xb.saw_clk) i(vabat) i(vlog)
* Cap the step at 0.2 ns. The idle run at ff, 3.3 V and -20 C stopped with a time step too small
* at 1.98 us with the 0.3 ns of the idle bench (doc/notes/time-step-collapse.md).
.tran 0.2n 2u

* average over whole sawtooth periods in measure.idle
.control
run
set wr_singlescale
set wr_vecnames
let controller_current = -(i(vabat) + i(vlog))
wrdata idle.txt v(xb.saw_clk) controller_current
.endc
.end
