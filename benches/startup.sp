* bias and sawtooth start-up
* supply the logic and the reference from t = 0
vlogic vlogic 0 {vlogic}
vref ref 0 0.6

* ramp one supply in 1 us and the other in 100 us, both ending at 100 us
* The fast ramp is delayed so that both settle in one window and the slow one sets the run time.
vfast avin_f 0 pwl(0 0 99u 0 100u {vdd})
vslow avin_s 0 pwl(0 0 100u {vdd})

* fast ramp: bias, sawtooth, kit-cell load on saw_clk
* The PMOS gate stands for the PWM comparator's input pair on vsaw.
rref_f ref vref_f 1k
cref_f vref_f 0 1p
xbias_f avin_f 0 nbias_f pbias_f bias
* set trim code 16 from kit cells, with a wire load on each bit
xtrim0_f t0_f 0 vlogic 0 sg13g2_buf_1
xtrim4_f t4_f vlogic vlogic 0 sg13g2_buf_1
ct0_f t0_f 0 10f
ct4_f t4_f 0 10f
xsaw_f avin_f 0 vlogic vref_f t0_f t0_f t0_f t0_f t4_f vsaw_f clk_f nbias_f pbias_f sawtooth
xload_f 0 vsaw_f avin_f avin_f sg13_hv_pmos w=20u l=0.4u ng=4
xclk_f clkout_f clk_f vlogic 0 sg13g2_buf_1
* probe one bias unit of each polarity
xpp_f pd_f pbias_f avin_f avin_f sg13_hv_pmos w=4u l=1u
vpp_f pd_f 0 0
xnp_f nd_f nbias_f 0 0 sg13_hv_nmos w=2u l=1u
vnp_f avin_f nd_f 0

* slow ramp: bias, sawtooth, kit-cell load on saw_clk
* The PMOS gate stands for the PWM comparator's input pair on vsaw.
rref_s ref vref_s 1k
cref_s vref_s 0 1p
xbias_s avin_s 0 nbias_s pbias_s bias
* set trim code 16 from kit cells, with a wire load on each bit
xtrim0_s t0_s 0 vlogic 0 sg13g2_buf_1
xtrim4_s t4_s vlogic vlogic 0 sg13g2_buf_1
ct0_s t0_s 0 10f
ct4_s t4_s 0 10f
xsaw_s avin_s 0 vlogic vref_s t0_s t0_s t0_s t0_s t4_s vsaw_s clk_s nbias_s pbias_s sawtooth
xload_s 0 vsaw_s avin_s avin_s sg13_hv_pmos w=20u l=0.4u ng=4
xclk_s clkout_s clk_s vlogic 0 sg13g2_buf_1
* probe one bias unit of each polarity
xpp_s pd_s pbias_s avin_s avin_s sg13_hv_pmos w=4u l=1u
vpp_s pd_s 0 0
xnp_s nd_s nbias_s 0 0 sg13_hv_nmos w=2u l=1u
vnp_s avin_s nd_s 0

* keep the run lean
.save v(clk_f) v(vsaw_f) i(vpp_f) i(vnp_f) v(pbias_f) v(xbias_f.startup) v(clk_s) v(vsaw_s) i(vpp_s) i(vnp_s) v(pbias_s) v(xbias_s.startup)
* Damp the trapezoidal rule slightly. Pure trapezoidal integration leaves an undamped
* point-to-point ringing on the sawtooth latch while it toggles at a low supply.
.option xmu=0.45
* Cap the step at 0.15 ns. The slow-ramp sawtooth runs for about 80 us, and with longer
* steps Newton runs away at one of its reset events (doc/notes/time-step-collapse.md).
.tran 1n 106.5u 98u 0.15n

* settling, ramp and start-up branch are taken by measure.startup from the last 8.5 us
* The start-up branch current is the drop across its 5 kohm resistor.
.control
run
let startup_f = (v(pbias_f) - v(xbias_f.startup))/5e3
let startup_s = (v(pbias_s) - v(xbias_s.startup))/5e3
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(clk_f) v(vsaw_f) i(vpp_f) i(vnp_f) startup_f v(clk_s) v(vsaw_s) i(vpp_s) i(vnp_s) startup_s
.endc
.end
