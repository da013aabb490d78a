* Kolpa power path on the board, for the bounce benches
* Include it after benches/board.sp. The including deck searches dw in its .control.
.param iout=50m

* step cap of every bounce transient, read in .control, and a tighter truncation error
* Halving the cap moves no bounce figure by 2 mV or more (doc/notes/bounce-bench-cost.md). With the
* default trtol of 7 the plain stage stops at its first hard turn-on at every cap from 0.04 to 0.2 ns.
.param stepcap=0.1n
.csparam stepcap={stepcap}
.option trtol=1

* supplies, up in 100 ns, PWM from 0.53 us once the clamp reference has settled
* The operating point is taken at zero supply, where it converges with the default solver.
.param tstart=0.53u
.param ripple={(vdd - 1.2)*(1.2/vdd)*100n/2.2u}
vbat vbat 0 pwl(0 0 100n {vdd})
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

* enable and mode from the logic rail
venin en_in 0 {vlogic}
xben en en_in vlogic vss sg13g2_buf_1
.param staggered=1
vstin stagger_in 0 {vlogic*staggered}
xbst stagger stagger_in vlogic vss sg13g2_buf_1

* board, PWM, filter and load
.param dw=0

* first widenings and slope of the searches in .control, fitted to the widenings found at the three corners
* They set only the number of runs a search takes, never where it ends.
.csparam dw_first={10n - 9n*(vdd - 3) + 1.7n*(vdd - 3)**2}
.csparam dw_plain_first={4.5n - 3.8n*(vdd - 3) + 2.1n*(vdd - 3)**2}
.csparam single_offset={-2.2n + 0.53n*(vdd - 3) - 3.56n*(vdd - 3)**2}
.csparam slope_first={3.5e6*vdd/3}
xboard vbat vin vss pwm lx bounce_board dw={dw}

* board, decap, PWM, output filter, load and precharge of one stage under test
* dw widens the pulse so that the inductor holds its mean current, as the loop would.
.subckt bounce_board vbat vin vss pwm lx dw=0
xwires vbat vin vss bond_wires
xdecap vin vss decap

* PWM at 10 MHz from the comparator's output impedance, open loop near the buck duty
vpwm pwm_src vss pulse(0 {vdd} {tstart} 1n 1n {100n*1.2/vdd - 1n + dw} 100n)
rpwm pwm_src pwm 500
cpwm pwm vss 20f

* output filter and load
* Until the first edge the load matches the inductor's valley current, so the output holds still.
xf li vout output_filter
iload vout 0 pwl(0 {iout - ripple/2} {tstart} {iout - ripple/2} {tstart + 1n} {iout})

* precharge
* Bench only: holds the inductor end at 1.2 V plus the DCR drop until the first edge, so the
* inductor starts at its valley current, then fades out in 10 ps. Its current is the inductor's.
bpre li lx v = (1.2 + 0.15*(iout - ripple/2) - v(lx))*max(0, min(1, (tstart - time)/10p))
.ends bounce_board
