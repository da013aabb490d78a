* Kolpa steady state and load step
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

* load, 5 mA then a 100 ns step to 50 mA
.param iset=5m tstep=1.1u
iload vout 0 pwl(0 {iset} {tstep} {iset} {tstep + 100n} 50m)

* precharge
* Bench only: bpre holds the inductor end at vset plus the DCR drop until the supplies, the bias
* and the sawtooth have settled, so the inductor starts at the load current, then it fades out in
* 10 ps. The operating point at zero supply puts the compensation network at the same state.
.param vset=1.2 inn0=0.6 verr0={0.436 + 0.3*1.2/vdd} thold=0.5u
bpre li lx v = ({vset} + 0.15*{iset} - v(lx))*max(0, min(1, (thold - time)/10p))
.ic v(xb.xk.verr)={verr0} v(xb.xk.inn)={inn0} v(xb.xk.xnet.n2)={inn0} v(xb.xk.xnet.n3)={vset}
* Bench only: bhold and bforce hold verr and the amplifier input as well, because the amplifier's
* start-up otherwise throws verr to a rail and leaves C2 off its state.
bhold xb.xk.verr 0 i = (v(xb.xk.verr) - {verr0})*max(0, min(1, (thold - time)/10p))
bforce xb.xk.inn 0 i = (v(xb.xk.inn) - {inn0})*max(0, min(1, (thold - time)/10p))
* Bench only: once the first run has found them, bpbias and bnbias hold the bias lines at their
* running levels from the end of the supply ramp to the release. Left alone, the bias settles
* with a time constant of about 0.12 us, 9 mV of pbias still to go at the release, and moves the
* sawtooth's valley and so the verr that the loop needs. The sawtooth runs whole periods from
* about 0.34 us, so the holds last 0.5 us.
.param fbias=0 vsgp=1 vgsn=1
bpbias xb.xk.pbias 0 i = (v(xb.xk.pbias) - v(xb.avin) + {vsgp})*{fbias}*max(0, min(1, (time - 100n)/20n))*max(0, min(1, (thold - time)/10p))
bnbias xb.xk.nbias 0 i = (v(xb.xk.nbias) - {vgsn})*{fbias}*max(0, min(1, (time - 100n)/20n))*max(0, min(1, (thold - time)/10p))

.save v(vout) v(lx) v(xb.vin) v(xb.xk.verr) v(xb.xk.inn) v(xb.avin) v(xb.xk.pbias) v(xb.xk.nbias)

* Each load is read from a run that starts at its own operating point, because the 60 kHz zeros of
* the network leave a tail of several microseconds after any mismatch between the precharge and
* the sample's own balance. A first run at 5 mA, held until its sawtooth runs, finds verr, the
* amplifier input and the bias levels, which set the precharge of the second. The second steps the
* load, and its verr after the step sets the third, which runs at 50 mA alone. The output target
* is twice the amplifier input, the divider's ratio. The undershoot is read over 1.4 us after the
* step.
* The step is capped at 0.15 ns in every run: at 0.2 ns mismatch sample 2 at tt and 3.3 V stopped
* in the first run, and ss_cold at 3.3 V in the second, with a time step too small
* (doc/notes/steady-bench-cost.md).
.control
set wr_singlescale
set wr_vecnames

* find the 5 mA operating point and the start-up levels
alterparam iset = 5m
alterparam tstep = 10u
reset
tran 0.15n 1.5u 0 0.15n
meas tran verr_low avg v(xb.xk.verr) from=1.1u to=1.5u
meas tran inn_low avg v(xb.xk.inn) from=1.1u to=1.5u
let sg = v(xb.avin) - v(xb.xk.pbias)
meas tran vsgp_found avg sg from=1.1u to=1.5u
meas tran vgsn_found avg v(xb.xk.nbias) from=1.1u to=1.5u
let vset_low = 2*inn_low
set verr_low = $&verr_low
set inn_low = $&inn_low
set vset_low = $&vset_low
set vsgp_found = $&vsgp_found
set vgsn_found = $&vgsn_found

* run at 5 mA from it, then step the load
alterparam fbias = 1
alterparam vsgp = $vsgp_found
alterparam vgsn = $vgsn_found
alterparam verr0 = $verr_low
alterparam inn0 = $inn_low
alterparam vset = $vset_low
alterparam tstep = 1.1u
reset
tran 0.15n 2.5u 0 0.15n
wrdata steady_step.txt v(vout) v(lx) v(xb.vin)
meas tran verr_high avg v(xb.xk.verr) from=1.9u to=2.5u
meas tran inn_high avg v(xb.xk.inn) from=1.9u to=2.5u
let vset_high = 2*inn_high
set verr_high = $&verr_high
set inn_high = $&inn_high
set vset_high = $&vset_high

* run at 50 mA from its own operating point
alterparam iset = 50m
alterparam tstep = 10u
alterparam verr0 = $verr_high
alterparam inn0 = $inn_high
alterparam vset = $vset_high
reset
tran 0.15n 1.1u 0 0.15n
wrdata steady_high.txt v(vout) v(lx) v(xb.vin)
echo steady_verr_low_v = $verr_low
echo steady_verr_high_v = $verr_high
.endc
.end
