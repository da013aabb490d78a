* clamp reference loop
* measure.clamp_loop runs this deck after the kit header, the cells and the opened copy of
* clamp_reference, in which the feedback gate of the input pair is the port sense.

* supply the reference and its real bias cell from one rail
vin vin 0 {vdd}
xbias vin 0 nbias pbias bias

* drive vref through its source resistance
vref ref 0 0.6
rref ref vref 1k
cref vref 0 1p

* break the loop between the follower output and the feedback gate
* The 0 V source keeps the operating point of the closed loop, and the gate stays on the loop side.
xref vin 0 nbias vref vbn rtop sense clamp_reference_open
vinj sense rtop dc 0 ac 1
iinj 0 sense dc 0 ac 0

* load vbn with the five segments' sinks, switches off
vlx lx 0 1.2
xh1 vin 0 lx 0 0 gp1 vbn high_segment
xh2 vin 0 lx 0 0 gp2 vbn high_segment
xh3 vin 0 lx 0 0 gp3 vbn high_segment
xh4 vin 0 lx 0 0 gp4 vbn high_segment
xh5 vin 0 lx 0 0 gp5 vbn high_segment

.control
* find the operating point
op
let rtop_dc_v = v(rtop)
let vbn_dc_v = v(vbn)
print rtop_dc_v
print vbn_dc_v

* stop unless the follower holds vref across the resistor
if abs(rtop_dc_v - 0.6) ge 0.03
  echo "error: rtop is not within 30 mV of vref, the loop is not measured"
  quit 1
end
echo "rtop at vref, measuring the loop"

* inject voltage, then current, at the break
ac dec 40 10 1g
let tv = -v(rtop)/v(sense)
set voltage_plot = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 1g

* combine both injections into the loop gain
let ti = i(vinj)/(1 - i(vinj))
let gain = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let gain_db = db(gain)
let gain_phase = 180/pi*cph(gain)

* measure the gain, the crossover and the margin
let gain_10hz_db = 1000
let unity_gain_hz = 0
let phase_at_unity = 1000
meas ac gain_10hz_db find gain_db at=10
meas ac unity_gain_hz when gain_db=0 fall=last
meas ac phase_at_unity find gain_phase when gain_db=0 fall=last
if (unity_gain_hz eq 0) or (phase_at_unity eq 1000) or (gain_10hz_db eq 1000)
  echo "error: the loop gain was not found or never crosses 0 dB"
  quit 1
end
let dc_gain_db = gain_10hz_db
let unity_gain_mhz = unity_gain_hz/1e6
let phase_margin_deg = 180 + phase_at_unity
if phase_margin_deg gt 180
  let phase_margin_deg = phase_margin_deg - 360
end
if phase_margin_deg le -180
  let phase_margin_deg = phase_margin_deg + 360
end
print dc_gain_db
print unity_gain_mhz
print phase_margin_deg

* keep the loop gain for plots
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain_db gain_phase
quit 0
.endc
.end
