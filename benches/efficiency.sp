* Kolpa efficiency at 30 mA, at the code calibration would choose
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

* trim code 16 while the untrimmed frequency is taken, disabled
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 1
ven en_in 0 0
vst stagger_in 0 1
xb vbat vabat vlogic vlogic_bench li vout lx vref vref_ss code0 code1 code2 code3 code4 en_in stagger_in vss converter_board

* load and precharge
* Bench only: bpre holds the inductor end at vset plus the DCR drop until the supplies and the
* bias are up and the sawtooth runs whole periods (from about 0.34 us), then fades out in 10 ps. The operating point at zero supply puts the compensation
* network at the same state.
iload vout 0 30m
.param vset=1.2 inn0=0.6 verr0={0.45 + 0.3*1.2/vdd} thold=0.5u
bpre li lx v = ({vset} + 0.0045 - v(lx))*max(0, min(1, (thold - time)/10p))
.ic v(xb.xk.verr)={verr0} v(xb.xk.inn)={inn0} v(xb.xk.xnet.n2)={inn0} v(xb.xk.xnet.n3)={vset}
* Bench only: bhold and bforce hold verr and the amplifier input as well, because the amplifier's
* start-up otherwise throws verr to a rail and leaves C2 off its state.
bhold xb.xk.verr 0 i = (v(xb.xk.verr) - {verr0})*max(0, min(1, (thold - time)/10p))
bforce xb.xk.inn 0 i = (v(xb.xk.inn) - {inn0})*max(0, min(1, (thold - time)/10p))
* Bench only: once the first enabled run has found them, bpbias and bnbias hold the bias lines at
* their running levels from the end of the supply ramp to the release, because the bias settles
* with a time constant of about 0.12 us and would move the sawtooth's valley after the release.
.param fbias=0 vsgp=1 vgsn=1
bpbias xb.xk.pbias 0 i = (v(xb.xk.pbias) - v(xb.avin) + {vsgp})*{fbias}*max(0, min(1, (time - 100n)/20n))*max(0, min(1, (thold - time)/10p))
bnbias xb.xk.nbias 0 i = (v(xb.xk.nbias) - {vgsn})*{fbias}*max(0, min(1, (time - 100n)/20n))*max(0, min(1, (thold - time)/10p))

.save v(xb.avin) v(xb.xk.pbias) v(xb.xk.nbias) v(vout) v(lx) v(xb.vin) v(xb.xk.verr) v(xb.xk.inn) v(xb.xf.nc) v(xb.saw_clk) v(vbat) v(vabat) v(vlogic) i(bpre) i(vbat) i(vabat) i(vlog)

.control
set wr_singlescale
set wr_vecnames

* untrimmed frequency with the stage off, ending after the eighth rising edge at every corner
tran 0.2n 1.3u
let half = v(vlogic)[0]/2
meas tran clk_first when v(xb.saw_clk)=$&half rise=2
meas tran clk_last when v(xb.saw_clk)=$&half rise=8
let untrimmed = 6/(clk_last - clk_first)
let untrimmed_mhz = untrimmed/1e6
echo "fsw_untrimmed_mhz = $&untrimmed_mhz"

* apply the controller's search to the DAC law, 0.76 + 0.015 code
* A bit is kept when 8 us of the 1 MHz reference would count 80 periods or fewer. Each code's
* frequency is taken from the untrimmed one and the DAC law, not simulated, to keep the bench short.
let code = 0
let bit = 16
while bit >= 1
  let trial = code + bit
  let count = floor(untrimmed*(0.76 + 0.015*trial)/(0.76 + 0.015*16)*8e-6)
  if count <= 80
    let code = trial
  end
  let bit = floor(bit/2)
end
set code = $&code
echo "trim_code = $code"

* find the operating point at 30 mA, enabled at that code
* The run is read from its own operating point, because the 60 kHz zeros of the network leave a
* tail of several microseconds after any mismatch between the precharge and that point. Cap the
* step at 0.15 ns, as in the start-up bench. At 0.3 ns Newton ran away at the sawtooth's reset
* latch, and at 0.2 ns the tt run stopped at 1.86 us of its last pass once the clamp reference had
* its headroom fix (doc/notes/time-step-collapse.md).
alter vc0 dc = $code % 2
alter vc1 dc = floor($code/2) % 2
alter vc2 dc = floor($code/4) % 2
alter vc3 dc = floor($code/8) % 2
alter vc4 dc = floor($code/16) % 2
alter ven dc = 1
tran 0.15n 1.4u 0 0.15n
meas tran verr_found avg v(xb.xk.verr) from=1.0u to=1.4u
meas tran inn_found avg v(xb.xk.inn) from=1.0u to=1.4u
let sg = v(xb.avin) - v(xb.xk.pbias)
meas tran vsgp_found avg sg from=1.0u to=1.4u
meas tran vgsn_found avg v(xb.xk.nbias) from=1.0u to=1.4u
let vset_found = 2*inn_found
set verr_found = $&verr_found
set inn_found = $&inn_found
set vset_found = $&vset_found
set vsgp_found = $&vsgp_found
set vgsn_found = $&vgsn_found

* efficiency run from it
alterparam verr0 = $verr_found
alterparam inn0 = $inn_found
alterparam vset = $vset_found
alterparam fbias = 1
alterparam vsgp = $vsgp_found
alterparam vgsn = $vgsn_found
reset
alter vc0 dc = $code % 2
alter vc1 dc = floor($code/2) % 2
alter vc2 dc = floor($code/4) % 2
alter vc3 dc = floor($code/8) % 2
alter vc4 dc = floor($code/16) % 2
alter ven dc = 1
tran 0.15n 1.3u 0 0.15n
let vcap = v(vout) - v(xb.xf.nc)
let iind = -i(bpre)
let iload = 0*time + 30m
let pin = -(v(vbat)*i(vbat) + v(vabat)*i(vabat) + v(vlogic)*i(vlog))
wrdata efficiency.txt v(vout) v(lx) v(xb.vin) vcap iind iload pin
.endc
.end
