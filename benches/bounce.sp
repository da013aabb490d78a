* Kolpa ground bounce, five-segment against single-segment mode
.include benches/board.sp
.include benches/bounce_path.sp

.save v(vss) v(pwm) i(b.xboard.bpre)

* Each mode searches the pulse widening by the secant rule, in up to four runs of four periods, until
* the mean inductor current over the fourth period is within 1.5 mA of the load, as the loop would
* hold it. The bounce is read in that fourth period, once the ring of the first edges has died.
* measure.bounce fails the run when the last run's current lies outside that window.
.control
set wr_singlescale
set wr_vecnames
echo step cap $&stepcap s

* start five-segment mode at the fitted widening, single-segment mode from its result
set dw = $&dw_first
set slope = $&slope_first
foreach staggered 1 0
  if $staggered = 1
    set mode = five
  else
    set mode = single
  end
  alterparam staggered = $staggered
  set runs = 0
  while $runs < 4
    set run_dw = $dw
    alterparam dw = $dw
    reset
    tran 20p 0.93u 0 $&stepcap
    if time[length(time) - 1] < 0.929u
      echo error: the run stopped before 0.93 us
      quit 1
    end
    meas tran mean avg i(b.xboard.bpre) from=0.83u to=0.93u
    let error = -mean - 0.05
    let count = $runs + 1
    set runs = $&count
    let error_ma = 1000*error
    let run_ns = 1e9*$run_dw
    echo {$mode}-segment run $runs: widening $&run_ns ns, inductor error $&error_ma mA
    if abs(error) <= 1.5e-3
      break
    end
    * take the secant slope once two runs differ, keeping it positive
    if $runs > 1
      let secant = (error - $last_error)/($run_dw - $last_dw)
      if secant > 0.5e6
        set slope = $&secant
      end
    end
    set last_dw = $run_dw
    set last_error = $&error
    let next = $run_dw - error/$slope
    set dw = $&next
  end
  let mean_ma = -1000*mean
  let width_ns = 1e9*$run_dw
  echo bounce_{$mode}_load_inductor_ma = $&mean_ma
  echo bounce_{$mode}_load_widening_ns = $&width_ns
  echo bounce_{$mode}_load_runs = $runs
  * single-segment mode loses less of each pulse
  let next = $run_dw + single_offset
  set dw = $&next
  wrdata bounce_{$mode}_load.txt v(vss) v(pwm) i(b.xboard.bpre)
end
.endc
.end
