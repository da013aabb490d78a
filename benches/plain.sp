* Kolpa ground bounce, five-segment mode against the plain single-switch stage
.include benches/board.sp
.include benches/bounce_path.sp
.include benches/plain_stage.sp

* plain stage on its own board, from the same battery
.param dw_plain=0
xplain p_vin p_vss p_pwm p_lx plain_stage
xpboard vbat p_vin p_vss p_pwm p_lx bounce_board dw={dw_plain}

.save v(vss) v(pwm) i(b.xboard.bpre) v(p_vss) v(p_pwm) v(vbat) v(xplain.gp) v(xplain.gn) i(b.xpboard.bpre)

* Both stages search their pulse widening by the secant rule in the same runs, up to four runs of
* four periods, until the mean inductor current of each over the fourth period is within 1.5 mA of
* the load, as the loop would hold it. The bounce is read in that fourth period.
* measure.plain fails the run when the last run's current of either lies outside that window.
.control
set wr_singlescale
set wr_vecnames
echo step cap $&stepcap s

* start both stages at the fitted widenings
alterparam staggered = 1
set dw = $&dw_first
set dw_plain = $&dw_plain_first
set slope = $&slope_first
set slope_plain = $&slope_first
set runs = 0
while $runs < 4
  set run_dw = $dw
  set run_dw_plain = $dw_plain
  alterparam dw = $dw
  alterparam dw_plain = $dw_plain
  reset
  tran 20p 0.93u 0 $&stepcap
  if time[length(time) - 1] < 0.929u
    echo error: the run stopped before 0.93 us
    quit 1
  end
  meas tran mean avg i(b.xboard.bpre) from=0.83u to=0.93u
  meas tran mean_plain avg i(b.xpboard.bpre) from=0.83u to=0.93u
  let error = -mean - 0.05
  let error_plain = -mean_plain - 0.05
  let count = $runs + 1
  set runs = $&count
  let error_ma = 1000*error
  let error_plain_ma = 1000*error_plain
  echo run $runs: inductor error $&error_ma mA five-segment, $&error_plain_ma mA plain
  if abs(error) <= 1.5e-3 & abs(error_plain) <= 1.5e-3
    break
  end
  * step each stage that is still outside the window, by its secant once two runs differ
  if abs(error) > 1.5e-3
    if $runs > 1
      if $run_dw <> $last_dw
        let secant = (error - $last_error)/($run_dw - $last_dw)
        if secant > 0.5e6
          set slope = $&secant
        end
      end
    end
    set last_dw = $run_dw
    set last_error = $&error
    let next = $run_dw - error/$slope
    set dw = $&next
  end
  if abs(error_plain) > 1.5e-3
    if $runs > 1
      if $run_dw_plain <> $last_dw_plain
        let secant = (error_plain - $last_error_plain)/($run_dw_plain - $last_dw_plain)
        if secant > 0.5e6
          set slope_plain = $&secant
        end
      end
    end
    set last_dw_plain = $run_dw_plain
    set last_error_plain = $&error_plain
    let next = $run_dw_plain - error_plain/$slope_plain
    set dw_plain = $&next
  end
end
let mean_ma = -1000*mean
let width_ns = 1e9*$run_dw
let mean_plain_ma = -1000*mean_plain
let width_plain_ns = 1e9*$run_dw_plain
echo plain_five_load_inductor_ma = $&mean_ma
echo plain_five_load_widening_ns = $&width_ns
echo plain_load_inductor_ma = $&mean_plain_ma
echo plain_load_widening_ns = $&width_plain_ns
echo plain_load_runs = $runs
wrdata plain_five_load.txt v(vss) v(pwm) i(b.xboard.bpre)
wrdata plain_load.txt v(p_vss) v(p_pwm) i(b.xpboard.bpre)

* dead time of the plain stage at the gate thresholds, first edges after 0.83 us
* The gates are read against the die ground, which moves by tens of millivolts at the edges.
let top = v(vbat)[length(v(vbat)) - 1]
let gate_off = top - 0.6
let gn_die = v(xplain.gn) - v(p_vss)
let gp_die = v(xplain.gp) - v(p_vss)
meas tran gn_off_rise when gn_die=0.6 fall=1 td=0.83u
meas tran gp_on_rise when gp_die=$&gate_off fall=1 td=0.83u
meas tran gp_off_fall when gp_die=$&gate_off rise=1 td=0.83u
meas tran gn_on_fall when gn_die=0.6 rise=1 td=0.83u
let dead_rise = 1e9*(gp_on_rise - gn_off_rise)
let dead_fall = 1e9*(gn_on_fall - gp_off_fall)
echo "plain_dead_rise_ns = $&dead_rise"
echo "plain_dead_fall_ns = $&dead_fall"
.endc
.end
