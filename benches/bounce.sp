* Kolpa ground bounce, five-segment against single-segment mode
.include benches/board.sp
.param iout=50m

* supplies, up in 100 ns, PWM from 0.53 us once the clamp reference has settled
* The operating point is taken at zero supply, where it converges with the default solver.
.param tstart=0.53u
.param ripple={(vdd - 1.2)*(1.2/vdd)*100n/2.2u}
vbat vbat 0 pwl(0 0 100n {vdd})
xwires vbat vin vss bond_wires
vabat vabat 0 pwl(0 0 100n {vdd})
xawire vabat avin supply_wire
vlog vlogic 0 {vlogic}
vref vref_src 0 0.6
rref vref_src vref 1k
cref vref vss 1p

* bias
xbias avin vss nbias pbias bias

* power path
xdrv vin vss vlogic pwm en stagger hs1 hs2 hs3 hs4 hs5 ls1 ls2 ls3 ls4 ls5 gp5 gn5 dis driver
xstage vin vss lx hs1 hs2 hs3 hs4 hs5 ls1 ls2 ls3 ls4 ls5 gp5 gn5 nbias vref stage
xdecap vin vss decap

* PWM at 10 MHz from the comparator's output impedance, open loop near the buck duty
* dw widens the pulse so that the inductor holds its mean current, as the loop would.
.param dw=0
vpwm pwm_src vss pulse(0 {vdd} {tstart} 1n 1n {100n*1.2/vdd - 1n + dw} 100n)
rpwm pwm_src pwm 500
cpwm pwm vss 20f

* enable and mode from the logic rail
venin en_in 0 {vlogic}
xben en en_in vlogic vss sg13g2_buf_1
.param staggered=1
vstin stagger_in 0 {vlogic*staggered}
xbst stagger stagger_in vlogic vss sg13g2_buf_1

* output filter and load
* Until the first edge the load matches the inductor's valley current, so the output holds still.
xf li vout output_filter
iload vout 0 pwl(0 {iout - ripple/2} {tstart} {iout - ripple/2} {tstart + 1n} {iout})

* precharge
* Bench only: holds the inductor end at 1.2 V plus the DCR drop until the first edge, so the
* inductor starts at its valley current, then fades out in 10 ps.
bpre li lx v = (1.2 + 0.15*(iout - ripple/2) - v(lx))*max(0, min(1, (tstart - time)/10p))

.save v(vss) v(pwm) v(vlogic) v(vbat) i(bpre)

* Each case searches the pulse width by the secant rule, in up to four runs of four periods, until
* the mean inductor current over the fourth period is within 1.5 mA of the load, as the loop would
* hold it. The bounce is read in that fourth period, once the ring of the first edges has died.
* The step is capped at 0.2 ns as in the other converter benches (doc/notes/time-step-collapse.md).
.control
set wr_singlescale
set wr_vecnames

* five-segment mode at 50 mA
alterparam iout = 50m
alterparam staggered = 1
alterparam dw = 0
reset
tran 20p 0.93u 0 0.2n
meas tran mean0 avg i(bpre) from=0.83u to=0.93u
let error0 = -mean0 - 0.05
let width1 = -error0/2e6
set width1 = $&width1
set error0 = $&error0
alterparam dw = $width1
reset
tran 20p 0.93u 0 0.2n
meas tran mean1 avg i(bpre) from=0.83u to=0.93u
let error1 = -mean1 - 0.05
let width2 = $width1 - error1*($width1)/(error1 - $error0)
set width2 = $&width2
set error1 = $&error1
alterparam dw = $width2
reset
tran 20p 0.93u 0 0.2n
meas tran mean2 avg i(bpre) from=0.83u to=0.93u
let error2 = -mean2 - 0.05
if abs(error2) > 1.5e-3
  let width3 = $width2 - error2*($width2 - $width1)/(error2 - $error1)
  set width2 = $&width3
  alterparam dw = $width2
  reset
  tran 20p 0.93u 0 0.2n
end
meas tran mean3 avg i(bpre) from=0.83u to=0.93u
let mean_ma = -1000*mean3
let width_ns = 1e9*($width2)
echo bounce_five_load_inductor_ma = $&mean_ma
echo bounce_five_load_widening_ns = $&width_ns
wrdata bounce_five_load.txt v(vss) v(pwm)

* single-segment mode at 50 mA
alterparam iout = 50m
alterparam staggered = 0
alterparam dw = 0
reset
tran 20p 0.93u 0 0.2n
meas tran mean0 avg i(bpre) from=0.83u to=0.93u
let error0 = -mean0 - 0.05
let width1 = -error0/2e6
set width1 = $&width1
set error0 = $&error0
alterparam dw = $width1
reset
tran 20p 0.93u 0 0.2n
meas tran mean1 avg i(bpre) from=0.83u to=0.93u
let error1 = -mean1 - 0.05
let width2 = $width1 - error1*($width1)/(error1 - $error0)
set width2 = $&width2
set error1 = $&error1
alterparam dw = $width2
reset
tran 20p 0.93u 0 0.2n
meas tran mean2 avg i(bpre) from=0.83u to=0.93u
let error2 = -mean2 - 0.05
if abs(error2) > 1.5e-3
  let width3 = $width2 - error2*($width2 - $width1)/(error2 - $error1)
  set width2 = $&width3
  alterparam dw = $width2
  reset
  tran 20p 0.93u 0 0.2n
end
meas tran mean3 avg i(bpre) from=0.83u to=0.93u
let mean_ma = -1000*mean3
let width_ns = 1e9*($width2)
echo bounce_single_load_inductor_ma = $&mean_ma
echo bounce_single_load_widening_ns = $&width_ns
wrdata bounce_single_load.txt v(vss) v(pwm)

* five-segment mode at no load
alterparam iout = 0
alterparam staggered = 1
alterparam dw = 0
reset
tran 20p 0.93u 0 0.2n
meas tran mean0 avg i(bpre) from=0.83u to=0.93u
let error0 = -mean0 - 0
let width1 = -error0/2e6
set width1 = $&width1
set error0 = $&error0
alterparam dw = $width1
reset
tran 20p 0.93u 0 0.2n
meas tran mean1 avg i(bpre) from=0.83u to=0.93u
let error1 = -mean1 - 0
let width2 = $width1 - error1*($width1)/(error1 - $error0)
set width2 = $&width2
set error1 = $&error1
alterparam dw = $width2
reset
tran 20p 0.93u 0 0.2n
meas tran mean2 avg i(bpre) from=0.83u to=0.93u
let error2 = -mean2 - 0
if abs(error2) > 1.5e-3
  let width3 = $width2 - error2*($width2 - $width1)/(error2 - $error1)
  set width2 = $&width3
  alterparam dw = $width2
  reset
  tran 20p 0.93u 0 0.2n
end
meas tran mean3 avg i(bpre) from=0.83u to=0.93u
let mean_ma = -1000*mean3
let width_ns = 1e9*($width2)
echo bounce_five_noload_inductor_ma = $&mean_ma
echo bounce_five_noload_widening_ns = $&width_ns
wrdata bounce_five_noload.txt v(vss) v(pwm)

* single-segment mode at no load
alterparam iout = 0
alterparam staggered = 0
alterparam dw = 0
reset
tran 20p 0.93u 0 0.2n
meas tran mean0 avg i(bpre) from=0.83u to=0.93u
let error0 = -mean0 - 0
let width1 = -error0/2e6
set width1 = $&width1
set error0 = $&error0
alterparam dw = $width1
reset
tran 20p 0.93u 0 0.2n
meas tran mean1 avg i(bpre) from=0.83u to=0.93u
let error1 = -mean1 - 0
let width2 = $width1 - error1*($width1)/(error1 - $error0)
set width2 = $&width2
set error1 = $&error1
alterparam dw = $width2
reset
tran 20p 0.93u 0 0.2n
meas tran mean2 avg i(bpre) from=0.83u to=0.93u
let error2 = -mean2 - 0
if abs(error2) > 1.5e-3
  let width3 = $width2 - error2*($width2 - $width1)/(error2 - $error1)
  set width2 = $&width3
  alterparam dw = $width2
  reset
  tran 20p 0.93u 0 0.2n
end
meas tran mean3 avg i(bpre) from=0.83u to=0.93u
let mean_ma = -1000*mean3
let width_ns = 1e9*($width2)
echo bounce_single_noload_inductor_ma = $&mean_ma
echo bounce_single_noload_widening_ns = $&width_ns
wrdata bounce_single_noload.txt v(vss) v(pwm)
.endc
.end
