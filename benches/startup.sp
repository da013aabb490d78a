* bias and sawtooth start-up
* supply the logic and the reference from t = 0
vlogic vlogic 0 {vlogic}
vref ref 0 0.6

* ramp avin in 1 us in the first run and in 100 us in the second
* The control block sets tramp and resets the circuit between the runs.
.param tramp = 1u
vavin avin 0 pwl(0 0 {tramp} {vdd})

* bias and sawtooth, kit-cell load on saw_clk
rref ref vref 1k
cref vref 0 1p
xbias avin 0 nbias pbias bias
* set trim code 16 from kit cells, with a wire load on each bit
xtrim0 t0 0 vlogic 0 sg13g2_buf_1
xtrim4 t4 vlogic vlogic 0 sg13g2_buf_1
ct0 t0 0 10f
ct4 t4 0 10f
xsaw avin 0 vlogic vref t0 t0 t0 t0 t4 vsaw clk nbias pbias sawtooth
xclk clkout clk vlogic 0 sg13g2_buf_1

* PWM comparator on vsaw and the bias lines, with the top level's wire loads
* verr sits inside the ramp at every corner, so the comparator fires in every period
* and kicks vsaw and pbias as it does in regulation.
verr verr 0 0.6
xpwm avin 0 verr vsaw pwm nbias pbias pwm_comparator
xw_vsaw vsaw 0 cparasitic c=20f
xw_pwm pwm 0 cparasitic c=20f
* the driver's pwm input inverter
xdrv_n pwm_b pwm 0 0 sg13_hv_nmos w=0.6u l=0.45u
xdrv_p pwm_b pwm avin avin sg13_hv_pmos w=1.2u l=0.4u

* gates of the other blocks on the bias lines, same sizes
* Drain and source sit on the gate's reference rail, so each channel is on and loads
* its line with the whole gate area, at least what the biased device presents.
xea_tail avin pbias avin avin sg13_hv_pmos w=32u l=1u ng=8
* error amplifier tail
xea_gain avin pbias avin avin sg13_hv_pmos w=120u l=1u ng=12
* error amplifier gain stage
xref_tail 0 nbias 0 0 sg13_hv_nmos w=4u l=1u ng=2
* clamp reference tail in the stage

* probe one bias unit of each polarity
xpp pd pbias avin avin sg13_hv_pmos w=4u l=1u
vpp pd 0 0
xnp nd nbias 0 0 sg13_hv_nmos w=2u l=1u
vnp avin nd 0

* keep the runs lean
.save v(clk) v(vsaw) i(vpp) i(vnp) v(pbias) v(xbias.startup)
* Damp the trapezoidal rule slightly. Pure trapezoidal integration leaves an undamped
* point-to-point ringing on the sawtooth latch while it toggles at a low supply.
.option xmu=0.45

* settling, ramp and start-up branch are taken by measure.startup from the last 6.5 us of each run
* The start-up branch current is the drop across its 5 kohm resistor.
* Cap the step at 0.25 ns. The sawtooth runs for about 80 us of the slow ramp, and Newton runs
* away at one of its reset events at other caps: the ff_hot run stopped at 0.2 and 0.3 ns
* (doc/notes/startup-bench-cost.md, doc/notes/time-step-collapse.md).
.control
set wr_singlescale
set wr_vecnames

* fast ramp, ends at 1 us
tran 1n 7.5u 0 0.25n
let startup = (v(pbias) - v(xbias.startup))/5e3
wrdata startup_fast.txt v(clk) v(vsaw) i(vpp) i(vnp) startup
destroy all

* slow ramp, ends at 100 us
alterparam tramp = 100u
reset
tran 1n 106.5u 98u 0.25n
let startup = (v(pbias) - v(xbias.startup))/5e3
wrdata startup_slow.txt v(clk) v(vsaw) i(vpp) i(vnp) startup
.endc
.end
