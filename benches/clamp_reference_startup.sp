* clamp reference start-up
* hold vref from t = 0
vref ref 0 0.6

* ramp one supply in 100 ns and the other in 100 us, both ending at 100 us
* The fast ramp is the bounce bench's. Each ramp drives vin and the bias supply together.
vfast vin_f 0 pwl(0 0 99.9u 0 100u {vdd})
vslow vin_s 0 pwl(0 0 100u {vdd})

* fast ramp: bias and stage, switches held off
rref_f ref vref_f 1k
cref_f vref_f 0 1p
xbias_f vin_f 0 nbias_f pbias_f bias
xstage_f vin_f 0 lx_f 0 0 0 0 0 0 0 0 0 0 gp5_f gn5_f nbias_f vref_f stage
rlx_f lx_f 0 10k
* probe the diode current with one sink finger at the diode's own drain voltage
* The follower copies v(vbn) onto the probe drain, so the probe carries exactly the diode current.
eprobe_f probe_f 0 xstage_f.vbn 0 1
vprobe_f probe_f drain_f 0
xprobe_f drain_f xstage_f.vbn 0 0 sg13_hv_nmos w=10u l=0.45u

* slow ramp: bias and stage, switches held off
rref_s ref vref_s 1k
cref_s vref_s 0 1p
xbias_s vin_s 0 nbias_s pbias_s bias
xstage_s vin_s 0 lx_s 0 0 0 0 0 0 0 0 0 0 gp5_s gn5_s nbias_s vref_s stage
rlx_s lx_s 0 10k
* probe the diode current with one sink finger at the diode's own drain voltage
eprobe_s probe_s 0 xstage_s.vbn 0 1
vprobe_s probe_s drain_s 0
xprobe_s drain_s xstage_s.vbn 0 0 sg13_hv_nmos w=10u l=0.45u

.save i(vprobe_f) i(vprobe_s) v(xstage_f.vbn) v(xstage_s.vbn) v(xstage_f.xref.rtop) v(xstage_s.xref.rtop)
* Start at zero supply, where the operating point is trivial.
.tran 1n 103u 98u 5n uic

* settling is taken by measure.clamp_startup from the last 5 us
.control
run
set wr_singlescale
set wr_vecnames
wrdata clamp_startup.txt i(vprobe_f) i(vprobe_s) v(xstage_f.vbn) v(xstage_s.vbn) v(xstage_f.xref.rtop) v(xstage_s.xref.rtop)
.endc
.end
