* driver pulse-width sweep
* supplies ramp from zero, as in the driver bench
vstage vin 0 pwl(0 0 10n {vdd})
vdrive vdrv 0 pwl(0 0 10n {vdd})
vlogic vlogic 0 pwl(0 0 10n {vlogic})

* bias and clamp reference
vavin avin 0 {vdd}
xbias avin 0 nbias pbias bias
vref vref_src 0 0.6
rref vref_src vref 1k
cref vref 0 1p

* pwm widths from 0.5 ns to T - 0.5 ns
* One 40 ns pulse at 120 ns arms the low side, then each 100 ns period from 200 ns carries the next
* width, and a last 50 ns pulse closes the 0.5 ns gap. A width is taken at vdd/2 between 0.5 ns
* edges, so 0.5 ns is a full-swing triangle.
vpwm pwm_src 0 pwl(
+ 0 0 120n 0 120.5n {vdd} 160n {vdd}
+ 160.5n 0 200n 0 200.5n {vdd} 201n 0
+ 300n 0 300.5n {vdd} 300.75n {vdd} 301.25n 0
+ 400n 0 400.5n {vdd} 401n {vdd} 401.5n 0
+ 500n 0 500.5n {vdd} 501.5n {vdd} 502n 0
+ 600n 0 600.5n {vdd} 602n {vdd} 602.5n 0
+ 700n 0 700.5n {vdd} 703n {vdd} 703.5n 0
+ 800n 0 800.5n {vdd} 805n {vdd} 805.5n 0
+ 900n 0 900.5n {vdd} 910n {vdd} 910.5n 0
+ 1000n 0 1000.5n {vdd} 1050n {vdd} 1050.5n 0
+ 1100n 0 1100.5n {vdd} 1190n {vdd} 1190.5n 0
+ 1200n 0 1200.5n {vdd} 1295n {vdd} 1295.5n 0
+ 1300n 0 1300.5n {vdd} 1397n {vdd} 1397.5n 0
+ 1400n 0 1400.5n {vdd} 1498n {vdd} 1498.5n 0
+ 1500n 0 1500.5n {vdd} 1599n {vdd} 1599.5n 0
+ 1600n 0 1600.5n {vdd} 1699.25n {vdd} 1699.75n 0
+ 1700n 0 1700.5n {vdd} 1799.5n {vdd} 1800n 0
+ 1800.5n {vdd} 1850n {vdd} 1850.5n 0
+ )
rpwm pwm_src pwm 200

* enable at 70 ns, five-segment mode
ven en_src 0 pulse(0 {vlogic} 70n 1n 1n 3u 6u)
xen_buf en en_src vlogic 0 sg13g2_buf_1
vstagger_on st_on_src 0 {vlogic}
xst_on st_on st_on_src vlogic 0 sg13g2_buf_1

* driver and stage
xd_s vdrv 0 vlogic pwm en st_on s_hs1 s_hs2 s_hs3 s_hs4 s_hs5 s_ls1 s_ls2 s_ls3 s_ls4 s_ls5 s_gp5 s_gn5 s_dis driver
xs_s vin 0 s_lx s_hs1 s_hs2 s_hs3 s_hs4 s_hs5 s_ls1 s_ls2 s_ls3 s_ls4 s_ls5 s_gp5 s_gn5 nbias vref stage

* inductor current at the edges, 30 mA out of lx
iload_s s_lx 0 30m
cdis_s s_dis 0 10f

.save v(pwm) v(s_lx) v(xs_s.gp1) v(xs_s.gp2) v(xs_s.gp3) v(xs_s.gp4) v(s_gp5)
.save v(xs_s.gn1) v(xs_s.gn2) v(xs_s.gn3) v(xs_s.gn4) v(s_gn5)
.tran 50p 2u

* gates and lx per period, taken by measure.pulse_sweep
.control
run
set wr_singlescale
set wr_vecnames
wrdata pulse_sweep.txt v(pwm) v(s_lx) v(xs_s.gp1) v(xs_s.gp2) v(xs_s.gp3) v(xs_s.gp4) v(s_gp5) v(xs_s.gn1) v(xs_s.gn2) v(xs_s.gn3) v(xs_s.gn4) v(s_gn5)
.endc
.end
