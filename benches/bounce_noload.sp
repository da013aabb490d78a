* Kolpa ground bounce at no load, five- and single-segment mode and the plain stage
.include benches/board.sp
.include benches/bounce_path.sp
.include benches/plain_stage.sp

* plain stage on its own board, from the same battery
.param dw_plain=0
xplain p_vin p_vss p_pwm p_lx plain_stage
xpboard vbat p_vin p_vss p_pwm p_lx bounce_board dw={dw_plain}

.save v(vss) v(pwm) i(b.xboard.bpre) v(p_vss) v(p_pwm) i(b.xpboard.bpre)

* No row reads these cases, so signoff run leaves them out; make bounce-noload runs them.
* Each mode searches its pulse widening as in the bounce bench, the plain stage in the same runs
* as five-segment mode, until each mean inductor current over the fourth period is within 1.5 mA
* of zero. measure.bounce fails the run when the last run's current lies outside that window.
.control
set wr_singlescale
set wr_vecnames
echo step cap $&stepcap s
alterparam iout = 0

* start near the widenings found at the three corners, single-segment mode 0.7 ns below five-segment mode's
set dw = -2.45e-9
set dw_plain = -0.2e-9
set slope = $&slope_first
set slope_plain = $&slope_first
foreach staggered 1 0
  alterparam staggered = $staggered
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
    let error = -mean
    let error_plain = -mean_plain
    let count = $runs + 1
    set runs = $&count
    let error_ma = 1000*error
    let error_plain_ma = 1000*error_plain
    echo stagger $staggered run $runs: inductor error $&error_ma mA, plain stage $&error_plain_ma mA
    * the plain stage is searched with five-segment mode only
    set held = 0
    if abs(error) <= 1.5e-3
      set held = 1
      if $staggered = 1
        if abs(error_plain) > 1.5e-3
          set held = 0
        end
      end
    end
    if $held = 1
      break
    end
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
    set step_plain = 0
    if $staggered = 1
      if abs(error_plain) > 1.5e-3
        set step_plain = 1
      end
    end
    if $step_plain = 1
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
  if $staggered = 1
    set mode = five
    let mean_plain_ma = -1000*mean_plain
    let width_plain_ns = 1e9*$run_dw_plain
    echo plain_noload_inductor_ma = $&mean_plain_ma
    echo plain_noload_widening_ns = $&width_plain_ns
    wrdata plain_noload.txt v(p_vss) v(p_pwm) i(b.xpboard.bpre)
  else
    set mode = single
  end
  let mean_ma = -1000*mean
  let width_ns = 1e9*$run_dw
  echo bounce_{$mode}_noload_inductor_ma = $&mean_ma
  echo bounce_{$mode}_noload_widening_ns = $&width_ns
  echo bounce_{$mode}_noload_runs = $runs
  let next = $run_dw - 0.7e-9
  set dw = $&next
  set dw_plain = $run_dw_plain
  wrdata bounce_{$mode}_noload.txt v(vss) v(pwm) i(b.xboard.bpre)
end
.endc
.end
